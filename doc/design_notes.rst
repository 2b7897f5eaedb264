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
  0.45 ns. The replica was rebuilt with two capacitors taking turns (see below).

Biquad B 9% slow against the other sections
  Every capacitor was the plan's value times one factor, with no allowance for
  the device load on each node. A chain ``.ac`` at code 28 gave each section's f0
  and Q, from which the effective capacitance and so the device load of every
  node follows: 86 to 115 fF on the integrator nodes and 273 fF on biquad B's
  damped node, which also carries the expander's 16 input units. Each cap_cmim
  array is now the fitted value less that load (``tools/cap_arrays.py``). The
  section ratios came within 0.4% of the targets and Q within 0.3% (chain bench
  at tt), and the group-delay deviation fell from 12% to 1.2%.

Section targets refitted with the output pole
  The output pole near 233 MHz lowers fc by 6.2% and adds 1.3% of group-delay
  error to the ideal sections. The five section parameters were refitted with
  the pole in place (first order 1.0474, biquad A 1.3226 and Q 0.6796, biquad B
  1.8831 and Q 1.3142, each times fc), which brings the ideal deviation back to
  0.16%.

A replica that never got past its enable
  The first cut with HBT current-mode latch and PMOS steering stopped with
  "timestep too small" on an npn13G2 shortly after en rose, at every corner, and
  its copy of the integrator node's device load sat at zero bias. The replica was
  redrawn with fewer parts: hv PMOS followers lift the ramps and threshold by
  about 1.6 V, each comparator is an npn preamplifier with a push-pull output
  stage, and the latch and switch drive are hv CMOS on vdd.

Ramp overshoot of 60 mV from switch charge
  The wide reset switch injected about -25 mV into the ramp it released, 17% of
  the 147 mV threshold, so the period grew by a quarter. Half-size dummies on
  the inverse drive cancel most of it (-15 mV left).

Comparator output slow at low current
  The push-pull output stage of each comparator starts from zero current in its
  mirror diodes, so compa crosses mid-rail 1.3 ns after the ramp crosses the
  threshold, although its input has switched after 0.2 ns. Loop delay is about
  1.5 ns, 25% of the half period. Not fixed in this cut: standing current in the
  mirror diodes, or an HBT latch, is the next try.

Replica costs CPU through its device evaluations
  About 17 accepted points per ns and five Newton iterations each, with the
  matrix load of the PSP and r3_cmc models taking 83% of the time (replica
  with ptat, dac and bias, 0.3 µs of oscillation). The DAC's 64 unit branches
  are evaluated at every point with the rest.

Operating point at -40 °C from zero supplies
  With every supply at 0 V at t = 0, the operating point of the whole IP at
  -40 °C fails in gmin stepping (npn13G2 at zero current). The whole-IP
  transients start with ``uic``, which is consistent because every source starts
  at zero.

Gate-level cal_ctrl too costly for a supply transient
  Synthesised on sg13g2_stdcell the logic has 929 cells (447 generic cells
  after the keep decision was rewritten on the count's excess). A 4 µs transient
  of that netlist alone ran for an hour of CPU without finishing, so the supply
  bench with the gate netlist is not in CI yet.

Keep decision collapsed to count <= target + 1
  A fixed half-step fraction of 1.26 edges rounds nothing for whole counts. The
  decision now keeps a trial bit when (edges - TARGET)·(83 + 2c) < TARGET, the
  midpoint between the counts expected at codes c and c - 1. The logic bench
  checks codes 14, 28 and 44 on both sides of that threshold.

THD tones twice the intended size
  Peak and peak-to-peak were mixed up in the bench's source amplitude, giving
  204 and 292 mVpp. The bench prints the measured output swing beside each THD.

Translinear splitter distorts
  A splitter whose product is held by a translinear loop, with npn-only log
  outputs and I_q = I_o/2, reached 208.8 µVrms of noise at tt, but 4.9% THD at
  100 mVpp and 28° of product-loop margin. Its output is the inverted log of the
  other half's sink, so it scales with 1/(i_1·i_2), and the product moves by ±4%
  over a tone because the virtual ground swings while the loop reference follows
  only its common mode. The next try splits differentially by KCL and lets the
  product loop act on the common mode only. The draft is kept in ``drafts/``.

Vdd diodes and follower collectors wired wrongly in the splitter draft
  A diode feeding collectors was drawn with its emitter on vdd, which pulled
  vcas to 1.0 V, and followers under cascodes had their collectors on the
  cascode drain. Both were found from the operating point and rewired.

Code models tighten the transient tolerance
  With any XSPICE code model in the deck (the bridges and d_cosim of the
  system bench), ngspice sets trtol to 1 instead of 7 unless ``xtrtol`` is
  set, and the oscillating replica took 42 points per ns instead of 18. The
  system bench sets ``xtrtol=7``, the analog default.

Whole-IP transient still an hour per corner with the CMOS-latch replica
  On the library cells at tt the whole IP costs about 8.7 ms of CPU per solver
  point (5544 equations, the idle chain doubles the cost of a point), and the
  replica with its rail-to-rail latch, gates and switch drivers needs 20 to 28
  points per ns at reltol 1e-4. Looser tolerances do not converge: at
  reltol 1e-3 the transient stops with a time step too small in the
  comparator's output npn (xqob2) at bias start-up and again at the first
  comparator transition, where the comparators' npns run with their base
  0.3 to 0.39 V above the collector. The fix is the replica of the plan, with
  small-swing current-mode logic inside the loop.

Current-mode replica, first cut
  A replica as the plan has it (npn hold pair steering each ramp's 2·I_o copy,
  two npn13G2 gain stages with rppd loads and followers, a series-gated HBT
  latch, thin-oxide switches on a 1.1 V rail, osc made outside the loop) was
  drafted and run at code 28 with a quick bench of its own. It oscillated, at
  298 edges per window at tt, but its loop delay ran from 0.09 ns at fast to
  1.48 ns at slow, two hold npns reached 1.58 to 1.65 V collector-emitter at
  fast and slow_cold, it drew 458 µA before the interface, and it still needed
  15 points per ns with a third rejected. It also stopped with a time step too
  small at the first comparator flip at reltol 1e-3, with or without
  self-heating, and in the replica bench at tt at reltol 1e-4. At slow the
  icomp current falls with VBE while V_T rises, so each stage has about 0.65 of
  its gain at tt, and the rail ladder's shunt current collapses. The library
  keeps the CMOS-latch replica. Two lessons carry over: an hv PMOS pair steering
  2·I_o at CML swings leaks 3 to 11% to its off side, and a 20 to 80% ramp
  slope hides the slow start of a ramp after its switch opens, so the replica
  bench's delay must be taken from the ramp's linear part.

Splitter virtual-ground npns without a cascode
  The collectors of the Qbase devices sat on the high-impedance k node, so the
  vce bench read 2.25 to 2.33 V at -40 °C. Each side now has an hv NMOS
  cascode whose gate follows the virtual ground two PMOS VSG up, which keeps
  VCE at 0.33 to 0.61 V over corners, temperature and 1.1 to 1.3 V of input
  common mode, and a diode-connected clamp drains the cascode's source when the
  virtual ground falls at power-up. The cascode's pole cut the virtual-ground
  loop to 21.7° of margin. Bypass capacitors across the cascode restored it but
  raised fc by more than 1%; the k capacitor grown to 8 µm and given a 2 kΩ
  zero resistor gives 55.3° at tt with fc moved by -0.07%.

Whole-IP transient stopped with a NaN temperature
  With the system bench at half the points of reltol 1e-4, the whole-IP
  transient at fast stopped 2.3 µs into the calibration with a time step too
  small and a NaN temperature in xqob2. That device is only the first self-heated
  npn13G2 that the load reaches once the solution has gone to NaN; the same stop
  came when self-heating was off. A calib-level run at code 32 at fast gave it
  after 181 ns. With KLU it came at every tolerance tried, and on the default
  solver at reltol 1e-3, or at 5e-4 with steps of 0.5 ns or more, when one step
  went into a latch flip. The system bench now runs its whole-IP transient and
  forced sweep on the default solver at reltol 5e-4 with steps of 0.2 ns at
  most, which held through 10.5 µs of oscillation at code 32 at fast.

Replica preamp npns in saturation
  Under the shared vcas the preamp npns of both comparators sat 0.3 V into
  saturation. Their cascodes now take a gate made in the replica (a follower
  VSG, 0.4 V on rppd and a cascode VGS above vss), which brings their
  base-collector voltage to -0.07 to +0.16 V at tt, and keep-alive sinks of
  about 2.5 µA keep each output branch off zero current. The replica bench at
  tt then reads 281 edges at code 28 and 1.37 ns of loop delay, against 276 and
  1.49 ns before, so cal_ctrl's TARGET moved from 270 to 276, the forced
  sweep's count at code 26 at tt (system bench runs, ``signoff sim``).

Counter clear released asynchronously to osc
  cal_ctrl's clear came from the clk domain and reset the osc-domain counters
  directly, so its release could land next to an osc edge and leave a counter
  flop metastable. The counters now take a clear that is asserted at once and
  released through two flops on their own osc edge. The window synchronizers
  keep the direct clear, so the count is unchanged: 47 cases and 0 failures in
  ``make logic``, 0 unknown outputs in the reset test.

Chain fixture without a shunt at the corners
  The chain bench took the system bench's fixture options, whose 1 TΩ shunt on
  every node lets the fixture settle at code 26 at tt. At slow and fast the
  operating point of the chain at code 28 with the replica's input on icomp
  then failed through gmin and source stepping. Without the shunt it converges
  at tt, slow, fast and slow_cold, so the chain and thd benches run without it.

Translinear product referred to the common mode
  In the first translinear draft the reference stack of the product loop stood
  on a replica of the virtual grounds' common mode, so each half's product moved
  with its own virtual ground. The second draft gives each half its own stack of
  two junctions at I_o/2, standing on that half's virtual ground, which takes the
  ground's swing out of i_1·i_2. The stack current enters the virtual ground and
  a matching degenerated sink takes it out again.

Weak-side pole in the translinear split
  Inside each virtual-ground loop the source junction is driven from the emitter
  of the loop junction, which carries the copy of the sink current. At the weak
  sink peak that node runs on a few µA while the source path carries most of the
  loop gain, so a pole near 250 MHz enters the loop. With the stack on its own
  ground the loop bench read -55° on the weak side at tt. A compensation
  capacitor of 24 µm square on k brings it to 37° at tt and 16° at slow_cold,
  but the loop's unity gain falls to about 80 MHz and the chain's fc to
  53.6 MHz. Doubling the copy current and raising the follower current on the
  sink bases did not move the pole enough. Not fixed: a faster weak node (fewer
  units on it) or a split whose weak current never drives a loop node is needed.

Virtual-ground loop error distorts the split
  The compensation capacitor on k must swing by the log of the sink current, and
  its current is taken from the sense junction, so the split is short by
  C·dv_k/dt·(1 + 1/(g_m·R_in)). The log waveform is rich in odd harmonics, so the
  error is mostly third harmonic. With the 24 µm capacitor the chain read 6.0% THD
  at 114 mVpp and 8.4% at 164 mVpp (tt, 20 MHz, scratch expander). Returning the
  capacitor to the virtual ground instead of vss cuts the error to
  C·dv_k/dt/(g_m·R_in), but left the weak side at 14° of margin. The loop needs
  a unity gain well above 1 GHz at every signal level, or an error that does not
  depend on the log swing.

Operating point of the second translinear draft
  At slow and fast the loop bench's operating point of the second draft fails
  (bias off, virtual grounds off the input level), and at tt it fails in the
  chain when the log junctions or the expander's level junctions change in size.
  The draft needs nodesets or a start-up path before any corner figure of it
  can be trusted. Its first follower from k also sits at 0.20 V
  collector-emitter at tt, because the vcas cascode above it leaves too little
  room over two VBE. That cascode needs a gate that follows k from above.

HBT replica stopped at -40 °C by its own latch
  The current-mode replica of ``drafts/replica_hbt.spice`` first put both
  set transistors on the latch's own tail. A comparator that drove its set
  transistor above the latch's high level pulled the common emitter up and
  left both latch npns at almost no current, and at fast the next flip
  stopped the transient with a time step too small and a NaN temperature.
  Turning self-heating off group by group (a diagnostic only) showed that the
  four latch npns alone caused it. A 3 kΩ rppd in each set transistor's emitter
  now keeps the latch pair carrying current during a set. That cured the
  first flips at every corner, but at fast the draft still stops at a latch
  flip: after 1.1 and 0.6 µs of oscillation at codes 28 and 44 (replica bench
  run by hand) and after 4.8 µs at code 32 in a calib-level run with the
  system bench's options. The latch and preamplifier npns still reach too
  little current at -40 °C, so the draft stays out of the library.

Comparator trip set by levels, not by balance
  With swings of a few V_T each stage has a gain near three, so the latch
  trips where the preamplifier's output meets the latch's high level. Moving
  that rail by 27 mV moved the loop delay by 0.7 ns at tt. The preamplifier
  and latch tails are now I_o copies and every level is an I_o drop on rppd,
  so the trip offset is a fixed number of V_T and follows the threshold and
  the ramp slope. The preamplifier rail sits 3.2 µm of rppd below rail1, which
  places the trip just ahead of balance. At 1.6 µm the inactive comparators'
  set transistors took so much of the latch current at code 14 that the latch
  lost its gain and ramp A tripped at half the threshold.

Both ramps charging after en rose
  Switched on at once, the tails came up before the switch drive, both
  steering PMOS conducted, both ramps passed the threshold and the latch sat
  between its states with both gates near 0.5 V (slow). The bias gate lines
  now carry 0.6 pF, the hv holds release about 0.3 µs after en through an RC,
  and cross-coupled NMOS on the switch gates make them bistable.

CML swing into thin-oxide switch gates
  A PMOS pair driven straight from the latch's 130 mV swing split its
  current 30/70, which left 0.33 V on the open switch's gate. An NMOS pair
  with CMOS inverters on a 1.1 V rail was fast but stopped the transient at
  its first flip. The draft drives the PMOS pair from an hv NMOS pair with a
  0.55 V swing and keeps the switch gates regenerative with cross-coupled
  thin-oxide NMOS.

Reference npn saturated in every tail loop at 125 °C
  Qref's collector drives Qtail's base directly, so Qref and Qtail share one
  VBE and Qref sits at 0.02 to 0.05 V at 125 °C, which takes 16 to 22 dB off the
  chain's gain at slow and at ff, 3.6 V, 125 °C. A draft of the integrator and
  the expander (``drafts/integrator_lift.spice``, ``drafts/expander_lift.spice``)
  drives Qtail through a one-unit npn13G2 follower whose collector sits on the
  cell's cascoded node, on an hv NMOS sink of about I_o/8 (w=1u l=4u on vbn),
  since it carries only the tail's base current, with the expander's shared
  cascode widened from w=4u to w=6u. Qref then reads 0.52 to 1.25 V over tt,
  slow, fast, slow_cold and ff at 3.6 V and 125 °C, and the chain's gain at
  1 MHz is -0.80 dB at tt and -0.14 dB at slow (chain bench, code 28, with
  biquad A's nodes refitted to 1.854 and 0.820 pF and biquad B's to 0.624 and
  0.950 pF, because the follower's pole raised biquad B's Q by 1.3%).

  The lift has a cost at power-up. With the collector two VBE above vss, the
  vce bench at slow and -40 °C reads 1.81 V on biquad B's undamped Qref at
  1.34 µs, while that node is still settling towards its level; during the tone
  the same device stays under 1.18 V. The vce bench at tt and -40 °C also
  stopped with a time step too small in the replica's Qob2. The vce row was met
  before, so the library keeps the cells without the lift. An hv NMOS cascode
  on each Qref collector with a vss-referred gate is the next try.

Operating point lost with mirrored, degenerated level shifts
  A draft in which each input level shift took one local current, a PMOS
  mirror with 0.3 V of rppd degeneration feeding the shift diodes and a
  degenerated npn13G2 sink mirrored from the same reference, lost the chain's
  operating point at tt and fast (gmin and source stepping both fail). The same
  netlist converges at every corner with fixed bias voltages, or with a
  ``.nodeset`` of vbn, vbp and vcas, so the homotopy of the PTAT start-up, not
  the chain, is what fails. Degenerated PMOS sources on a local reference alone
  fail the same way at fast. The library keeps the vbp sources and vbn sinks
  until the benches or the bias cell give the operating point a start; the
  drafts are in ``drafts/``.


Fast transient stopped by a fully switched comparator pair
  The whole-IP transient at fast stops during calibration with a time step too
  small and a NaN from the temperature limiting function in the replica's
  comparator npn Qob2. The comparator's second pair switches its tail
  completely, so at -40 °C its off side carries no current, and npn13G2's
  self-heating network has no defined solution there. A short run that never
  reaches such a flip proves nothing, and solver options only move the stop.
  The fix is a replica in which no npn13G2 is ever driven fully off (bounded
  swings, or a small current of its own on every off side). The HBT draft in
  ``drafts/`` showed the same mechanism in its latch, where a set input starved
  the latch pair. Emitter resistors on the set transistors carried it through
  the first flips at every corner, but at fast it still stopped after 4.8 µs
  of oscillation at code 32, so the library replica and the fast stop stay as
  they are.

Set pairs of the HBT replica on tails of their own
  To keep a set input from starving the latch, each comparator of the HBT
  replica was given a set pair on its own I_o tail, steering into x or xb,
  with the latch pair alone on its tail. An idle comparator pulls the side
  that keeps its own ramp charging and the other comparator pulls the
  opposite side, so two idle comparators cancel. With the draft's 11.4 µm
  latch loads and 0.2/1 µm clamp PMOS, the 12 µs calib-level run at fast,
  -40 °C, code 32 (system bench options) stopped after 3.09 µs with a NaN
  temperature, and the replica bench at tt stopped at codes 28 and 44. The
  waveforms at tt showed the preamplifier inputs 0.28 V apart while the ramp
  is held (the small clamp PMOS sits in strong inversion and hardly moves the
  threshold follower) and x against xb at 280 mV during a flip. With 1/0.5 µm
  clamp PMOS (0.20 V held), 8 µm latch loads (74 mV hold swing at tt) and the
  preamplifier rails 8 µm of rppd below rail1, the 12 µs run reached its end
  once (755 s of CPU, 224 edges per window), but the replica bench at tt still
  stopped at codes 28 and 44, and the same run with a stronger gate driver
  stopped at fast after 2.29 µs. With 11.4 µm loads, or with 1.5 kΩ of rppd in
  each set npn's emitter, the tt bench stopped as well. In every stop the
  named npn (Qsb2, Qpa1, later a bias or PTAT npn) was at or near balance, so
  it is where the NaN surfaced and not its cause. Not fixed. The set pairs
  are not in the draft.

Latch of low gain trips before balance
  With separate set pairs, the latch flips when the set pairs' current
  difference exceeds what the latch can hold, and at 74 mV of hold swing its
  loop gain is only about 1.45. At tt the latch flipped with comparator A's
  outputs still 43 mV from balance, about 0.47·V_T early at the input, and the
  replica bench read -0.05 ns of loop delay at code 14. Because I_o times an
  rppd follows V_T, the latch gain and this offset move with the code, not
  with the corner. A trip at balance needs a latch swing well above 4·V_T,
  which the bound on each pair's swing rules out, or a second preamplifier
  stage that divides the offset by its gain.

Slow fall of the switch gates
  The switch gates fall only through their 30 µm rppd pull-downs, against
  the cross-coupled thin-oxide NMOS that the rising side must overpower, and
  at tt the gates crossed about 0.55 ns after x crossed xb (waveforms,
  code 28). A driver tail 1.5 times larger with 20 µm pull-downs cut that to
  about 0.45 ns, still above the whole 0.3 ns aim, and stopped at fast as
  above, so it was not kept. The
  gate node needs an active pull-down, not more current into the resistors.

Preamplifier input clamp of the HBT replica
  The PMOS beside each threshold follower, gated by its ramp, should bound
  the preamplifier's input while the ramp is held at vss. At 0.2/1 µm it sits
  in strong inversion and left the inputs 0.28 V apart at tt (about 11·V_T,
  more at -40 °C), so the ramp-side npn ran near zero current at every reset.
  At 1/0.5 µm, a quarter of the follower's width, the difference is 0.20 V at
  tt (waveforms of the set-pair variant, which has the same followers). With
  only that change the 12 µs calib-level run at fast, -40 °C, code 32 with the
  system bench's options ran to its end (540 s of CPU, 225 edges per window),
  and the replica bench ran all three codes at tt, fast, slow and slow_cold.
  The clamp also moves the trip level, so the loop delay at code 28 fell from
  0.49 to 0.29 ns at tt by a shift of the offset, not by speed, and the
  spread over codes and corners is as wide as before. One run to its end is
  not proof: the set-pair variant also passed the 12 µs run once.

Qref pulled to two VBE while the log nodes charge
  The 1.81 V of the vce bench at slow and -40 °C comes about 0.3 µs after the
  supply ramp, when the PTAT core has just started and every log node is still
  near 0.7 V. Qref's base is then below one VBE above vss, so Qref cannot take
  its loop current at any tail voltage. The loop drives Qtail into saturation
  (tail at 7 mV) and Qref's collector rises to the follower's ceiling of about
  1.8 V, so the whole ceiling appears across Qref. Any lift must therefore give
  Qref's collector a ceiling of at most 1.5 V at -40 °C that does not depend on
  the tail, while keeping it at least 0.3 V above the tail at 125 °C, where the
  tail sits at 0.63 to 0.68 V.

  A cascode gated by vcas does not give that. vcas is two stacked VGS and rises
  from 2.31 V (fast, -40 °C) to 2.72 V (fast, 125 °C), so the cascode's source
  with Qref off sits at 1.41 to 1.48 V cold and 1.65 to 1.83 V hot (op decks
  with an ideal test load, outside the project), and with w=2u l=2u it leaves
  Qref at 0.22 V at fast and 125 °C because the follower lift only puts the
  drain at 1.20 V there.

  The next draft (``drafts/integrator_cascode.spice``,
  ``drafts/expander_cascode.spice``) gates a w=10u l=0.5u hv NMOS cascode on
  each Qref collector from a local stack on vss: an hv NMOS diode (w=1u l=4u)
  on an npn13G2 diode, fed by a w=2u l=2u PMOS on vbp. With the cascode off
  its source stays near VBE plus the diode's overdrive, which is the ceiling
  the vce row needs. At tt the chain bench reads -0.83 dB and fc 71.59 MHz
  (section fit ratio_a 1.2628, qa 0.6780, ratio_b 1.8041, qb 1.3085, with the
  lift's capacitor values), and the operating-point decks put Qref at 0.45 V
  (slow, 125 °C), 0.50 V (fast, 125 °C) and 0.68 V (tt). At -40 °C the
  operating point of the chain fails (gmin and source stepping, then the
  transient op), so the chain bench stops at fast. It fails the same way at
  tt and -40 °C with a ``.nodeset`` on vbn, vbp and vcas, and also with one on
  every loop, cascode source, tail and gate node. A single npn diode from the
  cascode's source to the tail lets it converge at tt and -40 °C, but it
  raised the tail by 10 mV, that is, it took about 40% of Qref's current, and a
  stack of two diodes does not converge. The vce bench was not run on this
  draft. The cold operating point is the next problem to solve, by a start-up
  path on the cascode's source or a gate stack that comes up with the bias.

Chain bench tones twice the intended size
  The chain bench passed twice the output peak over the gain as the
  differential input peak, so its 140 mVpp tones came out at 280 mVpp, and its
  modulation index, weak side and state currents belonged to that swing. The
  bench now prints the measured output swing of each tone (141 mVpp at tt).

Offset and thd operating points with the replica on icomp
  With the replica's input on icomp, as in the IP, 47 of the offset bench's
  120 operating points fail in CI (gmin and source stepping), and the rest take
  up to 4 minutes of CPU each, 144 minutes in all. Three of the thd bench's 10
  samples fail the same way. The disabled replica's latch gives the operating
  point more states to search. Not fixed: the operating point needs a start,
  for example a nodeset of the bias lines, before these benches are cheap again.

Product stack on the virtual ground has no room at slow_cold
  Both translinear drafts stand the reference stack of the product on the
  virtual ground, so its top sits at P0 + 2·VBE. With P0 at 1.2 to 1.3 V and
  VBE near 0.81 V at slow_cold, that is 2.8 to 2.9 V under a 3.0 V supply,
  which leaves no room for a degenerated source. The static draft
  (``drafts/splitter_static.spice``) refers the loop to the sense junction's
  base instead: the loop runs from vcommon down through the copy junction and
  a replica of the sense junction, then up through two diodes to the source's
  base. Its lowest node sits at P0 - VBE (0.44 V at tt) and its highest at
  P0 + VBE. The product then follows the sense junction's current, so the
  virtual ground loop must hold that current, not the ground's voltage.

Weak-side pole in the static split
  In the static draft the copy of the sink current drives the loop's weak
  node, as in the second draft. A single copy junction, run 16 times denser
  than the sink by a second follower group from the same node, carries four
  times the sink current (46 µA idle, about 10 µA at the weak peak), and its
  collector current also feeds the output log junctions, so no second copy is
  needed. Without a compensation capacitor the virtual-ground loop crossed
  unity near 1.1 GHz with 34° at idle and 0.6° at 52 mV of input (loop deck,
  tt). An 8 µm cap_cmim on each k node gives, worst over a sweep to 78 mV,
  53.5° at tt, 58.5° at slow, 47.6° at fast and 48.1° at slow_cold, always on
  the half whose sink is weak, with the unity gain between 290 MHz and
  1.25 GHz. Taken to 95 mV, the peak current of a 140 mVpp output with the
  scratch expander, the worst reads 49.5° at tt but 43.1° at fast and 43.5° at
  slow_cold (slow not run), so the weak side still misses 45° there. The
  common-mode loop reads 72° to 75°. The corner runs used
  headers built like the one that ``signoff sim`` writes.

Translinear node lag from the sink's drain capacitance
  With six degenerated line sinks on the low node (the replica junction's
  emitter) that node lagged the copy node by 4.7° at 70 MHz (0.19 ns), and the
  product of the junction currents moved by 0.80 to 1.23 over a 70 MHz tone
  (m = 2.6, tt). A single hv NMOS sink on vbn brings it to 0.90 to 1.07 at
  70 MHz and 0.967 to 1.035 at 20 MHz (m = 2.01). The sink carries no
  degeneration, because the node sits only 0.44 V up.

Output log path of the static split
  The outputs are the inverted log of the copy current, taken on four
  junctions under vcas, so each side's output sits at vcas - 2·VBE (1.08 V at
  tt). The product of the two output currents read from the output logs still
  moves by 0.89 to 1.04 at 20 MHz although the junctions' own product holds
  within 3.5%, and the difference of the output currents carries 2.5% of third
  harmonic against 0.5% in the input current (tt, splitter with the first
  order section as load). Raising the output followers' sinks from 20 to 40 µA
  changed nothing, so the error is in the log node or in the copy's static
  accuracy. Not fixed.

Chain THD with the static split and the scratch expander
  With ``drafts/expander_static.spice`` (the first draft's expander with its
  level junctions cut to two units, the density of the splitter's log
  junctions) the thd bench read 6.36% at 100 mVpp and 9.98% at 140 mVpp,
  all odd harmonics (HD3 6.3% and 9.8%), run by hand at tt. The splitter alone
  gives 2.5% at the same swing, so most of it comes after the splitter. The
  expander's tail loop is the next suspect, since a tail that does not hold
  its reference current at 20 MHz turns the exponential pair into a
  compressing differential pair. Not fixed.

Chain bench tones at twice 140 mVpp
  ``benches/chain.py`` passes 2·TONE_PEAK_OUT/gain as the peak of the
  differential input, so its 20 and 70 MHz tones come out at 280 mVpp and its
  m, weak-side and state figures belong to that swing. With the static
  draft it read m = 4.51 at 20 MHz, where a 140 mVpp tone gives 2.01.
