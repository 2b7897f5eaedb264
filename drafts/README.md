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
place of the library's replica and the header that `signoff sim` writes. At
code 28 it reads 11.43·V_T of threshold, 0.49 ns of loop delay, 170 edges per
window and 420 µA of supply at tt, but at fast it stops with a time step too
small after about 1 µs of oscillation at codes 28 and 44, and its schematic is
not drawn. The design notes give the causes.
