# Drafts

Unverified SPICE drafts that are not in the library. Each stands in `signoff/pending`.

| File | What it is |
|---|---|
| `splitter_translinear.spice` | splitter whose constant product is held by a translinear loop, with npn-only log outputs and I_q = I_o/2 |
| `expander_translinear.spice` | the matching expander, with its level reference built like the splitter's output |
| `loop_translinear.sp` | loop-gain deck for that splitter's product and common-mode loops |

With the drafted integrators at tt (code 28) this pair reaches 208.8 µVrms of output noise and -0.24 dB of gain, but 4.9% THD at 100 mVpp and a product-loop phase margin of 28°. The design notes give the cause; the library keeps the first splitter and expander until the pair meets THD and stability.
