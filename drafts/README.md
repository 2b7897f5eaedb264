# Drafts

Unverified SPICE drafts that are not in the library. Each stands in `signoff/pending`.

| File | What it is |
|---|---|
| `splitter_translinear.spice` | second draft of the translinear splitter: per-half product stacks on each virtual ground, npn followers on degenerated sources, 40 µA sense current per half |
| `expander_translinear.spice` | the matching expander of the first draft, with its level reference built like the splitter's output |
| `loop_translinear.sp` | loop bench for the second draft: both virtual-ground loops and the common-mode loop over the DC input sweep |
| `splitter_static.spice` | third draft: sense junction at constant current on each virtual ground, static product loop of junctions referred to the sense base, inverted log outputs from the copy current |
| `loop_static.sp` | loop bench for the third draft, the same method with the sweep taken to 95 mV |
| `expander_static.spice` | scratch expander for chain runs of the third draft: the first draft's expander with two level junctions, so that its reference matches the third draft's idle log level |
| `replica_hbt.spice` | replica with HBT current-mode comparators and latch, PMOS steering of 2·I_o and thin-oxide reset switches, on the library replica's ports |

The first splitter draft reached 208.8 µVrms of output noise at tt but 4.9% THD at 100 mVpp and 28° of loop margin. The second draft removes the product's dependence on the virtual-ground swing, but at tt it still reads 6.0% THD at 114 mVpp with 37° of margin on the weak side, and fc falls to 53.6 MHz. The design notes give the causes.

With the second draft the expander's level junctions need 8 instances of Nx=4 at I_o and the level followers 4 instances of Nx=4 at I_o, which leaves its reference 8 mV above the chain's idle log level at tt (-3.5 dB). The library keeps the first splitter and expander.

The third draft keeps the product within 3.5% over a 20 MHz tone at m = 2.01 and
holds every virtual-ground loop above 45° at tt over the full sweep (43.1° at fast and 43.5° at slow_cold), but the chain's
THD is far above 1%. It was run by hand with the header that `signoff sim`
writes (corner headers built the same way), in place of the library splitter
and with the scratch expander in place of the library's.

| Figure | Value | Run |
|---|---|---|
| gain, fc at code 28 | -2.62 dB, 68.6 MHz | chain bench, tt, scratch expander |
| noise 1 to 140 MHz; splitter's share | 171.1 µVrms; 19.4% | chain bench, tt |
| THD at 100 and 140 mVpp, 20 MHz | 6.36%, 9.98% (odd harmonics) | thd bench, tt |
| m at 140 mVpp out, 20 MHz | 2.01 | splitter tone deck, tt |
| weak side's minimum over I_q, 20 MHz | 0.223 against 0.235 | splitter tone deck, tt |
| product of the junction currents over a tone | 0.967 to 1.035 at 20 MHz, 0.90 to 1.07 at 70 MHz (m = 2.6) | splitter tone deck, tt |
| splitter supply current | 0.505 mA | chain bench, tt |
| I_q, idle log level | 11.4 µA, 1.083 V (vcas - 2·VBE) | operating point, tt |

The expander must take I_q = 11.4 µA per side at tt with its reference at the
splitter's idle log level (two junctions at I_o under vcas, then four follower
units at 20 µA), and a gain G = i_out/i_side near 2.8 for 0 dB, since R_in with the source reads
about 0.94 kΩ at 20 MHz and the output load is 667 Ω.

The HBT replica was run with `benches/replica.sp` by hand, with the draft in
place of the library's replica and the header that `signoff sim` writes. Its
preamplifier input clamp is now 1/0.5 µm, which keeps the ramp-side npn off
zero current while the ramp is held. With it the 12 µs calib-level run at
fast, -40 °C, code 32 with the system bench's options ran to its end (540 s of
CPU, 225 edges per window), and the replica bench ran all three codes at every
corner except code 14 at slow_cold, where ramp A trips below 80% of the
threshold and the delay can't be measured.

| Figure (replica bench, code 28 unless named) | tt | fast | slow | slow_cold |
|---|---|---|---|---|
| threshold over V_T | 11.43 | 11.35 | 11.56 | 11.38 |
| loop delay, ns | 0.29 | 0.38 | -0.05 | 0.02 |
| loop delay at codes 14 and 44, ns | -0.58, 0.62 | -0.15, 0.57 | -2.06, 0.64 | none, 0.54 |
| frequency against I_o/(2·ln 256·V_T·C) | 0.93 | 1.02 | 0.80 | 0.88 |
| edges per window at codes 28, 14, 44 | 173, 150, 202 | 215, 184, 254 | 132, 118, 151 | 136, none, 158 |
| osc high and low, ns | 8.05, 10.45 | 6.15, 8.70 | 11.48, 12.61 | 10.05, 12.14 |
| supply, µA | 419 | 502 | 349 | 378 |

It misses the delay target (at most 0.3 ns, ±40 ps over corners and codes),
the threshold target (±0.3% of its tt ratio) and 165 edges at code 44 at slow
and slow_cold. The calib level with the osc level shifter costs
39 s of CPU per oscillating µs at tt, code 26 (a 5.3 µs run less a 2.3 µs run),
against about 35 s aimed for. Separate set pairs for the latch and a faster switch-gate
driver were tried and stopped the transient at tt. The design notes give the
causes. Its schematic is not drawn.

The integrator and expander drafts below add, on top of the follower-lifted tail loops of the lift drafts, one local reference per cell for every source: a PMOS mirror with rppd degeneration (0.3 V at I_o) feeds the level shifts and the tail loops, and degenerated npn13G2 sinks mirrored from the same reference take the level-shift current back, so no systematic DC difference current enters the preceding capacitor node. They need a `.nodeset` on vbn, vbp and vcas to find the chain's operating point (see the design notes). With it, the chain bench reads +1.14 dB at tt and +2.45 dB at slow, because the expander's level current no longer tracks the splitter's, so the expander's reference chain must return to the splitter's bias before they enter the library.

| File | What it is |
|---|---|
| `integrator_lift.spice` | integrator with an npn13G2 follower between Qref's collector and Qtail's base in each half, sink near I_o/8 |
| `expander_lift.spice` | expander with the same lifts and a w=6u shared cascode |
| `integrator_cascode.spice` | the lifted integrator with a w=10u l=0.5u hv NMOS cascode on each Qref collector, gated from a local VGS + VBE stack on vss |
| `expander_cascode.spice` | the lifted expander with the same cascodes and gate stack |
| `integrator_mirrored.spice` | integrator with mirrored, degenerated level shifts and loop sources |
| `expander_mirrored.spice` | expander with the same local reference and a degenerated npn13G2 level sink |

The lift drafts were run with biquad A's nodes at 1.854 and 0.820 pF a side and biquad B's at 0.624 and 0.950 pF (NODES of `tools/cap_arrays.py`). With them the vce bench still reads 1.81 V at slow and -40 °C, at power-up. The cascode drafts bound Qref's collector while the log nodes charge and read -0.83 dB at tt on the chain bench with the same capacitors (ratio_b 1.8041, 0.34% high), but the chain's operating point fails at -40 °C, so no corner beyond tt and no vce figure exists for them. The design notes give the causes.
