# Prefilter

A self-calibrating receive prefilter for an automotive Ethernet PHY on IHP SG13G2.
It is a fifth-order 0.05° equiripple linear-phase low-pass with a 70 MHz cutoff,
built by instantaneous companding: an rppd resistor turns the differential input
into a current, a constant-product splitter and npn13G2 junctions compress it into
log-domain voltages, five log-domain integrators on one bias current I_o filter
them, and an exponential expander with rppd loads gives back the output voltage.
The input common mode is 1.2 V. The splitter's log npn13G2 see it as their
collector-emitter voltage, so it must stay below the specification's 1.5 V.
The output load is a 2 kΩ rppd resistor between outp and outn and 1 pF from
each output to ground. The output pole is part of the response, and the
calibration does not see it, so a larger load lowers fc.
The cutoff follows I_o/(V_T·C). At every start-up the logic `cal_ctrl` sets I_o
through a 6-bit DAC by counting the edges of a replica relaxation oscillator on
the same capacitor type against a 20 MHz reference.

```
 inp ──┐   ┌──────────┐   ┌────────┐   ┌──────────┐   ┌──────────┐   ┌──────────┐
       ├──►│ splitter ├──►│ first- ├──►│ biquad A ├──►│ biquad B ├──►│ expander ├──► outp
 inn ──┘   │ V/I, log │   │ order  │   │  Q 0.67  │   │  Q 1.32  │   │ exp, I/V ├──► outn
           └──────────┘   └────────┘   └──────────┘   └──────────┘   └──────────┘
                ▲ I_o copies to every block: vbn, vbp, vcas
 ┌──────┐   ┌───┴───┐   ┌──────┐      ┌─────────┐     ┌───────────┐
 │ ptat ├──►│  dac  ├──►│ bias ├─────►│ replica ├────►│ interface ├──► osc ──┐
 └──────┘   └───▲───┘   └──────┘      └────▲────┘     └───────────┘         │
                └── code[5:0], osc_en (1.2 V, level-shifted) ◄── cal_ctrl ◄──┘◄── clk, rst_n
```

## Results

Every analog block is a transistor-level cell in the library. The system
bench runs the whole IP from power-up through calibration by `cal_ctrl` in
d_cosim to a tone pair, then a forced sweep of the replica around the code
reached (one deck, the codes stepped by PWL with the replica running) and the
chain's `.ac`, `.noise` and 20 MHz tones at that code. At tt it reached code 26
in 232 cycles with a roll-off of -2.93 dB from 7 to 70 MHz, inside
function_tt's -3.5 to -2.5 dB. At fast its whole-IP transient stops with a time
step too small at a flip of the replica's comparator (see the design notes),
and at slow the chain's gain has collapsed, so the other system rows stand in
`signoff/pending`. The calibration fails at fast and at -40 °C with typical
transistors. The replica runs fast against the chain when cold, so the search
ends too low (at fast, at its lowest code with cal_error), and fc falls below
its band. The chain bench runs the signal path at code 28 with each
block on its own supply ammeter and prints the section fit, the noise of each
block, the weak side of the splitter and each half's lowest state current under
a 140 mVpp tone, and the range of VCE. The thd bench runs the 20 MHz tones in
10 fixed-seed mismatch samples. Every figure is on the schematic (no block is
drawn yet). The source column names the bench and the run: CI means the
`.ci/run` of this landing (green, SIGNOFF OPEN, 5 of 24 rows met), `signoff sim` a run of one bench while
designing.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| chain gain, 1 MHz, code 28 | -0.95 dB tt, -19.8 slow, -2.0 fast, -0.90 slow_cold; -17.0 at ff, 3.6 V, 125 °C | 0 ± 1 dB (designed), a row of our own | chain bench, CI and `signoff sim` (ff at 125 °C) |
| fc at code 28 | 72.1 MHz tt, 56.5 slow, 91.8 fast, 59.3 slow_cold | set by calibration | chain bench, `signoff sim` |
| section f0 ratios to the first order, A and B; Q of A and B | 1.2613, 1.7998; 0.680, 1.316 | 1.2627, 1.7979; 0.680, 1.314 | chain bench, tt, `signoff sim` |
| output pole | 233 MHz | part of the response | chain bench, tt, `signoff sim` |
| output noise, 1 to 140 MHz; shares of splitter, first order, biquad A, biquad B, expander | 633 µVrms; 44.1, 7.6, 22.4, 21.4, 4.0% | 220 µVrms | chain bench, tt, `signoff sim` (sum of the individual sources) |
| supply current at idle: splitter, first order, biquad A, biquad B, expander; ptat, dac, bias and disabled replica | 0.229, 0.122, 0.243, 0.243, 0.236; 0.730 mA | 2.7 mA in all | chain bench, tt, `signoff sim` |
| modulation index at 140 mVpp out, 20 and 70 MHz; weak side's minimum over I_q | 0.74, 1.00; 0.445, 0.271 (a constant product would give 0.504, 0.416) | | chain bench, tt, `signoff sim` |
| each half's lowest state current at 70 MHz, 140 mVpp out | 0.36 of its idle value at tt, 0.29 at slow_cold | above zero | chain bench, `signoff sim` |
| THD at 20 MHz, 100 and 140 mVpp out, mismatch samples at tt | 0.54 to 2.68% and 0.82 to 3.80% (7 of 10 samples found an operating point); 0.30 and 0.58% without mismatch | 1% | thd bench, CI |
| replica threshold, period and edges at code 28 | 5.68·V_T, 11.4 ns, 281 edges | at least 165 edges | replica bench, tt, `signoff sim` |
| replica loop delay; osc high and low time | 1.35 ns; 5.85 and 5.53 ns | 0.3 ns planned; at least 3 ns | replica bench, tt, `signoff sim` |
| replica with ptat, dac and bias, running at code 28 | 0.81 mA | 0.45 mA with the interface | replica bench, tt, `signoff sim` |
| level shifter delay up and down, worst of vdd 3.6 V with vddd 1.08 V | 0.82 and 0.32 ns | | interface bench, tt, earlier landing |
| output offset, 30 samples, 3σ | -63 to +54 mV at tt (23 of 30 samples found an operating point) | 15 mV | offset bench, CI, not met |
| largest npn13G2 VCE | 1.446 V (slow and slow_cold, -40 °C) | 1.5 V | vce bench, CI, every corner at -40 and 125 °C |
| splitter loop phase margins, worst over the input sweep: virtual ground and product, input level | 53.2°, 71.5° | 45° | loop bench, CI and `signoff sim`, every corner |
| PTAT start-up | 0.34 µs | 5 µs | startup bench, CI, every corner at -40 and 125 °C |
| calibration at tt: code, cycles, roll-off 7 to 70 MHz | 26, 232, -2.93 dB (best code 26; fc 70.19 MHz, gd 1.34%) | best code (forced sweep) within 1 LSB, 256, -3.5 to -2.5 dB | system bench, CI |
| calibration at slow_cold: code, roll-off; fc | 39, -3.16 dB; 67.8 MHz | 66.5 to 73.5 MHz | system bench, CI |
| vdd current while the search runs, tt (analog only, no logic) | 1.96 mA | 2.7 mA with the logic | system bench, CI |
| cal_ctrl: cycles to cal_done; testbench cases | 232; 47 cases, 0 failures | 256 | `make logic`, Icarus, outside signoff |
| cal_ctrl: unknown outputs after reset | 0 | 0 | `make logic` reset test |

The drafts of this landing (a translinear splitter, an HBT current-mode
replica, a tail-loop lift of the integrator and expander) are in `drafts/` with
their figures; none meets its targets at every corner yet, and the design notes
give the causes.

CI wall time and CPU: `.ci/run` took 5822 s of wall time on a clean clone with
an empty HOME (8 cores, shared with other simulations for most of the run) and
488 minutes of CPU, so it misses both the 30-minute aim and the 200-minute CPU
budget (the same run). The benches' CPU: system 206 minutes for tt, slow and
slow_cold (72, 64 and 70; at tt the whole-IP transient took 61 minutes, 156 s
per simulated µs, and the forced sweep 8.6 minutes, 91 s per simulated µs of
oscillation), offset 144, loop 19, thd 16, chain 7 and startup 3; the vce bench
does not print its CPU. At fast the whole-IP transient stops.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's
OSDI models and XSPICE d_cosim for Icarus, xschem, Icarus Verilog, Python 3 with
numpy and scipy, and `signoff`, the sign-off tool that judges every figure
against the specification's limits. Only `SIGNOFF PASS`, the last line of a
`signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed
is on the open list in `signoff/pending`.

Build the netlists and the logic, then run the main job, the system bench at
the typical corner:

    make all system

Run the tests, as CI does (pytest, then `signoff run` on every configuration in
`signoff/`):

    make test

`.ci/run` installs what CI needs, builds from source, runs `make test` and
prints `signoff/pending`. `make logic` runs the Icarus testbench and reset test
of `cal_ctrl`, which are not signoff benches yet. `python3 tools/cap_arrays.py`
rewrites the section levels from the capacitor values held in it.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols |
| `spice/` | hand-written SPICE levels above the leaf cells |
| `rtl/` | `cal_ctrl`, its d_cosim wrapper and Icarus testbenches |
| `benches/` | ngspice decks and command benches |
| `prefilter/` | Python measurement code (fc, group delay, THD, noise) |
| `tests/` | pytest tests, test cases and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `doc/` | design review, design notes and the noise and current plan |
| `drafts/` | SPICE drafts that are not in the library |
| `tools/` | the importer that turns SPICE drafts into schematics, and the writer of the section levels |
