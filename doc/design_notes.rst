Design notes
============

Failures met while designing, each with its cause and fix.

PTAT start-up released too early
  With a 1 µs ramp at -40 °C the core settled 5.9 µs late. The release
  transistor turned on once ng passed 0.94 V while the core still sat near zero
  current. An npn diode in the release transistor's source raises the release
  level by one VBE, and the pull-up was shortened to l=10u. The startup row now
  reads at most 0.34 µs (signoff run, startup bench, every corner at -40 and
  125 °C).

Much less rhigh than planned in the PTAT resistor
  ΔVBE/T of npn13G2 at 10 µA against 1.25 µA rises by about 2.6% from -40 to
  125 °C, close to rppd's own coefficient, so 7% of rhigh left ±1.6% of drift.
  A short, wide rhigh piece (w=8u l=0.2u) brings the drift of I/T to within
  ±0.22% (ptat_dc deck at tt, outside CI).

Kit MOS devices are subcircuits
  Instance lines starting with M fail with "could not find a valid modelname",
  because sg13_hv_nmos and its siblings are subcircuits in this kit. Every MOS is
  written as an X instance.

Floating vbp in the first bias cell
  The DAC input net was used as the diode node and the vbp port was left at
  3.2 V. A current-free rppd link ties the diode node to vbp.

Bench load forward-biased the unpowered PTAT
  A fixed 1.3 V source on iout drove 180 µA through the PMOS drain junction
  while vdd was still low. The benches load iout with a diode-connected hv NMOS,
  as the DAC input does.

One window synchroniser for both osc edges halved the count resolution
  Sampling one synchronised window on both osc edges makes the two counts equal,
  so their sum is always even and one step of the sum is two events. Each edge
  counter has its own two-flop window synchroniser on its own edge.

Replica comparator too slow
  The single-stage comparator rests near 0.24 V at balance because its loads run
  in weak inversion, so the first inverter needs about 40 mV of overdrive, which
  is 1.3 to 1.8 ns on a 26 mV/ns ramp. Delay plus reset is about 2.2 ns against
  0.45 ns. Not fixed yet: a second gain stage with a trip point set by a copy of
  the load diode is the next try.
