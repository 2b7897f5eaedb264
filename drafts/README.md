# Drafts

Unverified SPICE drafts that are not in the library. Each stands in `signoff/pending`.

| File | What it is |
|---|---|
| `splitter_translinear.spice` | splitter whose constant product is held by a translinear loop, with npn-only log outputs and I_q = I_o/2 |
| `expander_translinear.spice` | the matching expander, with its level reference built like the splitter's output |
| `loop_translinear.sp` | loop-gain deck for that splitter's product and common-mode loops |

With the drafted integrators at tt (code 28) this pair reaches 208.8 µVrms of output noise and -0.24 dB of gain, but 4.9% THD at 100 mVpp and a product-loop phase margin of 28°. The design notes give the cause; the library keeps the first splitter and expander until the pair meets THD and stability.

The integrator and expander drafts below add, on top of the library's follower-lifted tail loops, one local reference per cell for every source: a PMOS mirror with rppd degeneration (0.3 V at I_o) feeds the level shifts and the tail loops, and degenerated npn13G2 sinks mirrored from the same reference take the level-shift current back, so no systematic DC difference current enters the preceding capacitor node. They need a `.nodeset` on vbn, vbp and vcas to find the chain's operating point (see the design notes). With it, the chain bench reads +1.14 dB at tt and +2.45 dB at slow, because the expander's level current no longer tracks the splitter's, so the expander's reference chain must return to the splitter's bias before they enter the library.

| File | What it is |
|---|---|
| `integrator_mirrored.spice` | integrator with mirrored, degenerated level shifts and loop sources |
| `expander_mirrored.spice` | expander with the same local reference and a degenerated npn13G2 level sink |
