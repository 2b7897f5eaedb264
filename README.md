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

RESULTS_TABLE

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's
OSDI models and XSPICE d_cosim for Icarus, xschem, Icarus Verilog, Python 3 with
numpy and scipy, and `signoff`, the sign-off tool that judges every figure
against the specification's limits. Only `SIGNOFF PASS`, the last line of a
`signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed
is on the open list in `signoff/pending`.

Build the netlists and the logic, then run the main job, the system bench at the
typical corner:

    make all system

Run the tests, as CI does (pytest, then `signoff run` on every configuration in
`signoff/`):

    make test

`.ci/run` installs what CI needs, builds from source, runs `make test` and
prints `signoff/pending`.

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
| `tools/` | the importer that turned the first SPICE drafts into schematics |
