Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
each finding below changed it. Later readings added R15 to R38. The table
names the test or run that covers each finding and where it stands. A test
that is not built, or a figure that is missed, stands in ``signoff/pending``.
The figures quoted are from ``signoff sim`` at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - Capacitors of each biquad on the wrong integrators. With Q =
       √(C_d/C_u) the first table gave Q 1.48 and 0.76, fc near 97 MHz and
       70% group-delay error.
     - high
     - Columns swapped and the formula corrected. Each node's cap_cmim is
       the fitted value less its measured device load.
     - chain bench: f0 and Q of every section from the chain's log nodes,
       by signoff sim at tt, fast and slow_cold (tt: ratio_b 1.7998 against
       1.7979, Q_B 1.3156 against 1.3142; 1.7974 to 1.7976 and Q_B 1.311
       to 1.334 at the other two). No row uses it, so CI does not run it.
   * - R2
     - A truncating search with one edge in 88 as large as a code step
       ended 2 LSB from the best code in about 6% of window phases.
     - high
     - About 270 edges per window at tt and a keep decision at the midpoint
       between codes.
     - cal_code row: forced replica sweep around the reached code in the
       system bench. The model's search over window phases is pending
       (model row).
   * - R3
     - The fc budget had no line for the output pole, which lowers fc by
       3.4 to 4.3%.
     - high
     - The output pole is part of the designed response and the section
       targets were refitted with it.
     - chain bench prints fc with and without the 1 pF load (tt: -6.2%) and
       the pole (233 MHz). Its spread of ±0.5% is not met yet: 213 to 261
       MHz over the corners (pending review-R3).
   * - R4
     - Reset-switch charge injection against a 96 to 165 mV threshold moved
       the replica against the filter by 6% over temperature.
     - high
     - Half-size dummy switches on the inverse drive.
     - Replica and chain at one fixed code over corners is not built yet
       (pending review-R4). The replica bench prints the frequency ratio at
       every corner.
   * - R5
     - Comparator on the code-scaled I_o gave 3.7% of delay spread.
     - medium
     - Comparators on the fixed icomp current.
     - replica bench prints loop_delay_ns at every corner (signoff sim only). The delay is
       1.37 ns at tt, far above the 0.45 ns planned (pending review-R5).
   * - R6
     - One npn13G2 per side puts the expander alone at 8 mV of 3σ offset.
     - high
     - Repeated instances, 4 in the signal path, degenerated current
       sources.
     - offset row, 30 samples at every corner in CI. It is missed (tt: σ 19
       mV), so offset stands pending.
   * - R7
     - rppd's +170 ppm/K gives -2.9% of fc when a part calibrated cold runs
       hot.
     - high
     - PTAT resistor of rppd with rhigh in series.
     - Calibrate at -40 °C and run at 125 °C is not built yet (pending
       review-R7).
   * - R8
     - The input common mode was not tied to the splitter's virtual ground.
     - high
     - Common-mode loop in the splitter.
     - splitter_cm_pm row from the loop bench, met at every corner (worst
       71.5° at fast). The loop bench was also run by hand at 1.1 and 1.3 V
       of input common mode at tt (77.9° and 77.0°), but no row or system
       run holds those common modes yet (pending review-R8).
   * - R9
     - The constant-product loop gain grows 2.5 times at the signal peaks.
     - medium
     - Phase margin taken at the worst point of a DC input sweep.
     - splitter_pm row from the loop bench, swept from zero to 78 mV of
       differential input (70 mV peak out), met at every corner (worst
       53.2° at slow_cold, on the virtual-ground loop that the new cascode
       added).
   * - R10
     - Two-input integrators at 16·I_o took the total to 2.85 mA.
     - high
     - I_o of 20 µA, one second input pair per biquad.
     - idd row from the supply bench, pending: the gate netlist of cal_ctrl
       is too costly to simulate in CI.
   * - R11
     - The calibration transient bypassed the level shifters.
     - high
     - The system bench runs the whole IP with interface at every corner.
     - function and function_tt rows; interface bench at every corner and
       at vdd 3.6 V with vddd 1.08 V (tt: 0.82 ns up, 0.32 ns down).
   * - R12
     - A dead replica drove the code to 63 with no flag.
     - medium
     - Reset held 10 µs, a 16-cycle wait, cal_error on a rail code or too
       few edges.
     - startup row; the system bench holds reset 10 µs after the supplies.
       The logic bench cases with osc stuck low and high run by make logic
       (logic rows pending).
   * - R13
     - Output noise scales with T·C.
     - low
     - Noise budget set at slow.
     - noise row at every corner in the system bench (pending: 653 µVrms at
       tt on the drafts).
   * - R14
     - 45 minutes of CI against an aim of 30.
     - low
     - Bench CPU times measured.
     - README records CI wall time and bench CPU times; the system bench is
       far over (see README).
   * - R15
     - The replica's reset pulse clocks cal_ctrl's flip-flops, and no row
       checks its width.
     - high
     - osc is the latch output, a square wave, and cal_ctrl counts both
       edges.
     - replica bench prints osc_high_ns and osc_low_ns at every corner (tt:
       5.95 and 5.64 ns). The flow's minimum pulse width check is pending
       with the flow.
   * - R16
     - No configuration holds the drawn core to DRC, LVS and extracted
       group delay.
     - high
     - Configurations of kind analog for the integrator and biquad B when
       drawn.
     - gd stays pending until the extracted chain exists (review-R16).
   * - R17
     - A fixed half-step fraction collapses to count <= target + 1.
     - high
     - Keep when (edges - TARGET)·(83 + 2c) < TARGET.
     - make logic: cases at codes 14, 28 and 44 on both sides of the
       threshold (47 cases, 0 failures); cal_code row.
   * - R18
     - Loop delay and device load of the replica left out of the tracking
       budget.
     - high
     - Not in this cut: the replica has a CMOS latch and no copy of the
       node's device load.
     - replica bench at every corner; pending review-R18.
   * - R19
     - A ΔVBE threshold of ln 16 with one instance has 3.7% sigma.
     - high
     - ln 256 with 4 small and 8 large instances.
     - replica bench prints threshold_vt at every corner (tt 5.66). Per-
       sample threshold is pending with fc_mismatch.
   * - R20
     - A latch with both capacitors charging, or a NOR latch locking up at
       power-up.
     - high
     - en low holds both capacitors and turns the charge off; the switches
       take one latch bit and its complement; en low forces the latch.
     - vce bench from power-up; system bench from power-up.
   * - R21
     - Block budgets sum to 2.49 mA, not 2.35 mA.
     - low
     - Total stated as 2.49 mA.
     - idd row (pending).
   * - R22
     - A slow constant-product loop lets the weak side reach zero near m =
       2.
     - high
     - Translinear splitter drafted twice; the second draft still distorts
       (6.0%) and its weak side limits the loop margin, so both stay drafts.
     - chain bench: weak side's minimum at 20 and 70 MHz, 140 mVpp out,
       against a constant product at the printed m (tt, m 0.74 and 1.00:
       0.445 and 0.271 of the idle current against 0.504 and 0.416).
       Pending review-R22.
   * - R23
     - Pseudo-differential states must stay positive at 70 MHz.
     - high
     - Not yet: the library splitter holds its product with a slow loop.
     - chain bench: each half's lowest state current at 70 MHz, 140 mVpp out
       (0.36 of its idle value at tt, 0.29 at slow_cold, at m of 1.0 and
       1.6 only). Pending review-R23.
   * - R24
     - Noise that does not scale with I_q was left out.
     - high
     - Translinear draft reaches 208.8 µVrms at tt; the library chain does
       not.
     - noise row, pending.
   * - R25
     - Offset and HD2 under mismatch from the p-n log level.
     - high
     - Not chosen yet between cross-coupled integrators and a level servo.
     - offset row (pending); thd bench with rows thd_mismatch and
       thd140_mismatch, 10 fixed-seed samples at tt (pending, 0.54 to 2.68%
       at 100 mVpp in the 7 samples that found an operating point, CI).
   * - R26
     - The splitter holds its product with a slow loop, so each integrator
       half is class A in the band and the idle noise is the quiescent
       noise (633 µVrms at tt).
     - high
     - Translinear input stage exact at every instant, integrators wired
       class AB, npn13G2 followers for every level shift on a log path, m
       printed.
     - noise row at every corner with each block's share; the 70 MHz,
       140 mVpp tone (R22, R23). Pending review-R26.
   * - R27
     - Reference and tail npn share one VBE, so at 125 °C the reference
       npn saturates at every process and the chain loses 16 to 22 dB.
     - high
     - npn13G2 follower between the reference npn's collector and the
       tail's base on a sink near I_o/8.
     - chain bench gain at slow and at ff, 3.6 V, 125 °C against tt; vce
       row. Pending chain-slow.
   * - R28
     - One ΔVBE cannot give ln 256 and 10.5·V_T at once, so a charge phase
       lasted 4.4 ns and every picosecond of delay weighed twice.
     - high
     - Two stacked ln 256 cells, charge current for an 8 to 10 ns phase.
     - replica bench: threshold over V_T, period and edges at every corner.
       Pending review-R28.
   * - R29
     - Comparator mirror starting from zero current and a rail-to-rail
       latch gave 1.06 ns of delay per half period, fc -3.2% at fast, and
       a NaN stop at fast, -40 °C.
     - high
     - Delay at most 0.3 ns within ±40 ps over corners, HBT current-mode
       latch and steering, no npn13G2 driven fully off.
     - replica bench delay at every corner; system bench at fast runs to
       its end. Pending review-R5 and review-R18.
   * - R30
     - Log-level errors reach the output at 1.9 mV per mV, so repeated
       units alone cannot reach 15 mV at 3σ.
     - high
     - Continuous-time DC servo from the output to the expander's
       reference, corner near 5 kHz; splitter followers in groups of four.
     - offset row at every corner; the servo's phase margin as a row of
       the project's own. Pending review-R30.
   * - R31
     - Chain and offset benches loaded icomp with an NMOS diode, so the
       bias cell's comparator npn was off with 1.6 to 2.1 V across it.
     - medium
     - Benches load icomp with the replica's input, as in the IP.
     - chain, offset and loop benches instantiate the replica with en low;
       chain bench at tt unchanged (gain -0.95 dB, fc 71.9 MHz). Done.
   * - R32
     - The system bench took about an hour of CPU per corner, and CI near
       300 minutes of CPU would not finish on two cores.
     - high
     - A replica cheap to simulate, one sweep deck for all forced codes,
       30 minutes per corner, 200 minutes for the whole of CI.
     - system bench prints cpu_system_per_us_s and cpu_sweep_per_us_s; CI
       prints its total CPU and each bench's. Pending review-R32.
   * - R33
     - The cross-coupled damped integrator lacks the cross source, and a
       cross-coupled pair has no control of the sum of its states.
     - high
     - Cross source in each damped integrator and a slow loop per pair, or
       pseudo-differential halves.
     - wiring comparison on one section. Pending review-R33.
   * - R34
     - One ln 256 cell with 2.6 mV σ comparators gives 3.8% of fc at 3σ.
     - high
     - Two stacked ln 256 cells, charge current for the wiring's
       capacitor.
     - replica bench; fc_mismatch row (pending).
   * - R35
     - Block budgets left out the follower lifts and restored sources.
     - high
     - Lift sinks near I_o/8, every block budgeted again at the settled
       I_o.
     - idd row (pending); chain bench block currents. Pending review-R35.
   * - R36
     - An output servo removes only DC: a level error ahead of the first
       pseudo-differential integrator leaks the splitter's common mode as
       HD2 (2.3% at 3σ).
     - high
     - Wiring chosen on THD in mismatch samples; a second slow loop where
       the pseudo-differential wiring stays.
     - THD at 100 and 140 mVpp in 10 mismatch samples, a row of the
       project's own. Pending review-R25.
   * - R37
     - The 25-minute system bench ignored the chain's 52 s per simulated
       µs while the replica runs.
     - medium
     - 30 minutes per corner, calibration path near 35 s/µs.
     - system bench CPU per corner and per simulated µs. Pending
       review-R32.
   * - R38
     - The documents left out the calibration failure at fast and when
       cold, the input common mode and where the 1 pF output load sits.
     - medium
     - README and ``signoff/pending`` state them.
     - no run; fc and function stay pending.
