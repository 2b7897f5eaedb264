# Drafts

Unverified SPICE drafts that are not in the library. Each stands in `signoff/pending`.

| File | What it is |
|---|---|
| `splitter_translinear.spice` | splitter whose constant product is held by a translinear loop, with npn-only log outputs and I_q = I_o/2 |
| `expander_translinear.spice` | the matching expander, with its level reference built like the splitter's output |
| `loop_translinear.sp` | loop-gain deck for that splitter's product and common-mode loops |
| `replica_hbt.spice` | replica with HBT current-mode comparators and latch, PMOS steering of 2·I_o and thin-oxide reset switches, on the library replica's ports |

With the drafted integrators at tt (code 28) this pair reaches 208.8 µVrms of output noise and -0.24 dB of gain, but 4.9% THD at 100 mVpp and a product-loop phase margin of 28°. The design notes give the cause; the library keeps the first splitter and expander until the pair meets THD and stability.

The HBT replica was run with `benches/replica.sp` by hand, with the draft in
place of the library's replica and the header that `signoff sim` writes. At
code 28 it reads 11.43·V_T of threshold, 0.49 ns of loop delay, 170 edges per
window and 420 µA of supply at tt, but at fast it stops with a time step too
small after about 1 µs of oscillation at codes 28 and 44, and its schematic is
not drawn. The design notes give the causes.
