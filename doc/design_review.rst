Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
each finding below changed it. A second reading of the plan added R15 and R16.
For every finding the table names the test or run that covers it and where
that stands today. The system, offset, vce, loop and supply benches are not built
yet, so where the table names one of them it is the planned test, and the row
stands open in ``signoff/pending``. Only the startup bench runs in CI today.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - Capacitors of each biquad on the wrong integrators. With
       Q = √(C_d/C_u) the first table gave Q 1.48 and 0.76, fc near
       97 MHz and 70% group-delay error.
     - high
     - Columns swapped and the formula corrected before sizing.
     - ``.ac`` of the chain in the system bench (fc and gd rows). A fit of
       f0 and Q per section at tt is not built yet (pending
       ``review-R1``).
   * - R2
     - A truncating search with one edge in 88 as large as a code step
       ended 2 LSB from the best code in about 6% of window phases.
     - high
     - 176 edges per window (both edges of the divided replica output) and
       a keep decision at the target plus half a step.
     - cal_code row: forced sweep of the replica around the reached code at
       every corner in the system bench. The model's search over window
       phases is not built yet (model row pending).
   * - R3
     - The fc budget had no line for edge quantisation or for the output
       pole, which lowers fc by 3.4 to 4.3%.
     - high
     - The output pole is part of the designed response, with its spread
       held to ±0.5%.
     - fc row at every corner. The ``.ac`` with and without the 1 pF load
       is not built yet (pending ``review-R3``).
   * - R4
     - Reset-switch charge injection of 10 to 17 mV against a 96 to 165 mV
       threshold moved the replica against the filter by 6% over
       temperature.
     - high
     - Threshold near 9·V_T with a 4·I_o charging current, thin-oxide
       switch, injection under 1% of the threshold.
     - Replica and chain at one fixed code at slow_cold, slow and fast,
       fc over replica frequency within 1%. Not built yet (pending
       ``review-R4``).
   * - R5
     - Comparator and reset driver on the code-scaled I_o gave 3.7% of
       delay spread against 1%.
     - medium
     - Fixed current (icomp) for the comparator and reset driver.
     - Replica bench at a forced code at every corner printing
       (delay + reset)/period. Not built yet (pending ``review-R5``).
   * - R6
     - One npn13G2 per side puts the threshold at 2 to 5% sigma and the
       expander alone at 8 mV of 3σ offset, because every instance gets a
       10% area sigma whatever its Nx.
     - high
     - Repeated instances for matched junctions (4 in the signal path, 16
       on the small side of the ΔVBE pair), degenerated current sources.
     - offset row (30 samples per corner) and fc_mismatch row. The offset
       bench runs in CI; fc_mismatch needs the model (pending).
   * - R7
     - rppd's +170 ppm/K gives -2.9% of fc when a part calibrated at -40 °C
       runs at 125 °C.
     - high
     - PTAT resistor of rppd with about 7% rhigh in series.
     - Calibrate at -40 °C and run ``.ac`` at 125 °C with the code held, and
       the reverse. Not built yet (pending ``review-R7``).
   * - R8
     - The input common mode was not tied to the splitter's virtual ground,
       so 160 to 250 µA of DC flowed per side.
     - high
     - Common-mode loop in the splitter, input range 1.1 to 1.3 V.
     - splitter_cm_pm row (loop bench). The system bench at an input common
       mode of 1.1 and 1.3 V is not built yet (pending ``review-R8``).
   * - R9
     - The constant-product loop gain grows 2.5 times at the signal peaks,
       so 45° at idle falls to about 35°.
     - medium
     - Phase margin taken at the worst point of a DC input sweep.
     - splitter_pm row (loop bench, worst over the sweep).
   * - R10
     - Two-input integrators at 16·I_o took the total to 2.85 mA.
     - high
     - I_o of 20 µA with the capacitors scaled, one second input pair per
       biquad.
     - idd row from the supply bench. The gate-level netlist of cal_ctrl on
       the kit's cells is not built yet, so the row is pending; the system
       bench prints the analog supply current at typical.
   * - R11
     - The calibration transient bypassed the level shifters and ran only
       at typical.
     - high
     - The system bench runs the whole IP with ``interface`` at every
       corner.
     - function_tt and function rows. The crossing run of the interface at
       vdd 3.6 V with vddd 1.08 V is not built yet (pending
       ``review-R11``).
   * - R12
     - PTAT start-up equal to the reset hold let a dead replica drive the
       code to 63 with no flag.
     - medium
     - Reset held 10 µs, a 16-cycle wait, cal_error on a rail code or too
       few edges.
     - startup row; the system bench holds reset for 10 µs from supply
       good. The logic bench with osc stuck low and high runs in Icarus
       outside signoff (logic rows pending).
   * - R13
     - Output noise scales with T·C, so 150 µV at typical becomes 177 µV at
       slow.
     - low
     - Noise budget set at slow, 200 µVrms.
     - noise row at every corner in the system bench.
   * - R14
     - 45 minutes of CI against an aim of 30.
     - low
     - CI aims at 30 minutes, and each bench's CPU time is measured.
     - CI wall time and bench CPU times recorded in the README.
   * - R15
     - The replica's reset pulse is high for only part of 0.45 ns, and
       cal_ctrl clocks flip-flops with it. At slow a standard-cell
       flip-flop can miss such a pulse, the count reads low and fc ends
       high, while d_cosim counts it anyway.
     - high
     - A toggle stage outside the oscillator loop divides the reset events
       by two, so osc is a square wave with high and low times of at least
       3 ns, and cal_ctrl counts both of its edges.
     - osc high and low time printed by the system bench at every corner
       (figure ``osc_min_pulse_ns``). A minimum pulse width check in the
       flow is not built yet (flow rows pending).
   * - R16
     - No configuration holds the drawn core to DRC and LVS, and the gd row
       is taken on the schematic chain, so a layout that raises biquad B's
       Q would pass.
     - high
     - The integrator and biquad B get configurations of kind analog when
       they are drawn, and the gd row is taken on the chain with their
       extracted netlists.
     - Not built yet: gd stays pending until the extracted chain exists
       (``prefilter:spec:gd`` and ``review-R16``).
