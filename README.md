# Prefilter

A self-calibrating receive prefilter for an automotive Ethernet PHY on IHP SG13G2.
It is a fifth-order 0.05° equiripple linear-phase low-pass with a 70 MHz cutoff,
built by instantaneous companding: an rppd resistor turns the differential input
into a current, a constant-product splitter and npn13G2 junctions compress it into
log-domain voltages, five log-domain integrators on one bias current I_o filter
them, and an exponential expander with rppd loads gives back the output voltage.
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

The project is at its first cut. Only the bias and reference cells (ptat, dac,
bias) are schematics in the library, and only the startup row is judged by
signoff. Every other row, cell and planted fault is open in `signoff/pending`,
and the signal path and replica exist as unverified drafts in `drafts/`.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| PTAT start-up, worst of 1 µs ramp, 1 ms ramp and zero current | 0.34 µs | 5 µs | schematic, `signoff run`, startup bench, every corner at -40 and 125 °C |
| DAC current at codes 0, 28, 63 (10 µA reference) | 12.05, 20.07, 30.09 µA | 0.6, 1.0, 1.5 × 20 µA | schematic, dac_dc deck at tt, outside CI |
| DAC steps | 0.997 to 1.001 LSB, monotonic | monotonic | same run |
| PTAT drift of I/T against 27 °C | -0.14% at -40 °C, -0.22% at 125 °C | | schematic, ptat_dc deck at tt, outside CI |
| ptat, dac and bias supply current | 146 µA | 200 µA | schematic, bias_op deck at tt, outside CI |
| cal_ctrl: cycles from reset release to cal_done | 232 | 256 | Icarus testbench, 41 cases, 0 failures, outside signoff |
| cal_ctrl: unknown outputs after reset | 0 | 0 | Icarus reset test, outside signoff |

CI wall time and bench CPU times: `.ci/run` took 65 s of wall time on a clean clone with an empty HOME (8 cores). The startup bench, the only signoff bench so far, took 26 s for its eight runs (four corners at -40 and 125 °C), and the planted fault 24 s.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's
OSDI models and XSPICE d_cosim for Icarus, xschem, Icarus Verilog, Python 3 with
numpy and scipy, and `signoff`, the sign-off tool that judges every figure
against the specification's limits. Only `SIGNOFF PASS`, the last line of a
`signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed
is on the open list in `signoff/pending`.

Build the netlists and the logic, then run the main job at the typical corner.
Until the system bench is built, that job is the startup bench:

    make all startup

Run the tests, as CI does (pytest, then `signoff run` on every configuration in
`signoff/`):

    make test

`.ci/run` installs what CI needs, builds from source, runs `make test` and
prints `signoff/pending`. `make logic` runs the Icarus testbench and reset test
of `cal_ctrl`, which are not signoff benches yet.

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
| `doc/` | design review and design notes |
| `drafts/` | unverified SPICE drafts of the cells still to be built |
| `tools/` | the importer that turned the first SPICE drafts into schematics |
