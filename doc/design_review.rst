Design review
=============

The plan was reviewed before design work by working concrete cases through it:
headroom, range, stability and start-up at the worst corner, the logic's
sequences, and the CPU time of the longest run. Each finding below gives its
failing case, its severity, the fix now in the design, and the test or run that
covers it. A finding whose part is not built yet names that part, and the part
stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A varactor tied straight to the tank reached only 39 to 50 MHz above
       mid-rail inside the pump's window, so a band chosen at -40 C lost lock
       near 50 C, and its steep region left Kvco 2.8 to 1 between ss and ff.
     - high
     - Window vdd/2 ± 0.45 V, three AC-coupled varactor slices on offset bias
       points, Kvco about 220 MHz/V, band step cut to 0.8%.
     - vco bench, which prints Kvco and reach for every band at both
       temperature ends (rows vco_low, vco_high, vco_overlap). The ramp rows
       wait for the model.
   * - R2
     - A search that kept a bit only below 256 counts could end 47.5 MHz low,
       with vctrl outside the window before any drift, and never counted
       code 0000 when every trial read high.
     - high
     - Keep the bit while the count is 257 or less, keep every trial's count,
       count code 0000 when no trial was kept, and set cal_fail beyond 3
       counts.
     - The logic bench, not built yet. The loop bench already picks its band
       by the same rule from its own oscillator runs.
   * - R3
     - With pump current, Kvco and R free over corners, the product spanned
       3.3 to 1 and the bandwidth left 1.5 to 3 MHz at ss and ff.
     - high
     - Pump current from a fraction of vdd across res_high_po, so that Icp·R
       tracks the filter. Kvco held within ±15%, b = 16.
     - pump bench (icp_r_v at every corner). The bandwidth and phase margin
       rows wait for the model.
   * - R4
     - Standby during the second search step kept trial code 1100, and the
       wake never locked. A restart write in standby drove the code to 1111.
     - high
     - band_valid, as described in the logic's design, and band commands that
       wait for a safe state.
     - The logic bench, not built yet.
   * - R5
     - A model with one gain and no window passed the ramp and wake rows by
       construction.
     - high
     - The model uses each band's f(vctrl) at three temperatures, the pump's
       currents against vctrl, and counts an exit from the window as a drop.
     - The model and its known-answer test, not built yet.
   * - R6
     - A fixed coil Q of 11 hid that start-up at ss and 125 C needs 34% more
       transconductance.
     - medium
     - The coil's series resistance carries met5's temperature coefficient and
       start-up is sized at ss and 125 C.
     - vco bench at ss and 125 C, which prints amplitude_v and start_ns
       (row vco_start).
   * - R7
     - Mismatch and a long reset delay added up to 12.5 to 17.5 ps of static
       offset against the 10 ps row.
     - medium
     - Up and down currents within 2% over the window, and a reset delay just
       long enough at ss.
     - pump bench, which finds the offset at both window ends and reports the
       worse as offset_ps (row pump_offset). The lean detector misses it at ss
       (12.1 ps at the low end), so the row stands open.
   * - R8
     - 3 us of closed loop at 3.2 GHz took about 40 minutes a corner.
     - medium
     - Start from a preset lock voltage with a 0.5 ns phase step and run
       1.5 us with a 5 ps step. The split run stays ready.
     - loop bench, which prints cpu_s. The detector was cut from 132 to 49
       devices, and the run at tt still took 2348 s of CPU, over the
       30 minutes after which the split run must stand in. This stays open.
   * - R9
     - The first count could start while the filter's big capacitor still
       charged through R, 0.3 V short. cml2cmos and cp took currents that the
       bias block did not give.
     - medium
     - A 128-cycle bias wait, a preset that drives vctrl and the filter's
       capacitor node, and bias outputs ib_cp and ib_buf.
     - pump bench, whose preset run prints preset_settle_ns with both nodes.
       The bias wait is logic, not built yet.
   * - R10
     - A forced band that cannot lock (0000 at typical) leaves the sequencer
       waiting for lock, and the next band command is held for a state that
       never comes. Only standby or reset gets out.
     - high
     - Band commands also act while waiting for lock and after lol, and are
       held only during a band search or a timed start-up wait.
     - The logic bench, not built yet. Two cases are planned for it.
   * - R11
     - The bias bench started the block by a supply ramp, but the chip starts
       it by en on a settled supply, where a capacitor-kicked start-up can stay
       off.
     - high
     - The start-up senses the zero-current state, and the bench starts the
       block both ways and reports the slower.
     - bias bench (rows bias_start and bias_start_ends).
   * - R12
     - No run showed the oscillator starting from its enable. A tank started by
       .ic can keep oscillating where its small-signal gain is below one.
     - high
     - The vco bench starts the oscillator and buffer by en, with no initial
       condition, at every corner and both temperature ends.
     - vco bench (row vco_start). Feeding the start time into the model's wake
       and cold runs waits for the model.
   * - R13
     - band_valid survived a failed search triggered by lol, so every later
       wake reused the failed code.
     - high
     - Clear band_valid at the start of every search and set it only on
       success.
     - The logic bench, not built yet, with a failed lol search followed by
       standby and wake.
   * - R14
     - The extracted prescaler was simulated only in its own bench, so no run
       showed the loop, the band table or the PHY clock with the drawn block.
     - medium
     - Once drawn, the extracted cml2cmos and first tspc_div2 replace their
       schematics in the loop, vco and div benches, and those figures say so.
     - The prescaler layout, not built yet.
   * - R15
     - The detector is a dynamic arm-and-evaluate design, not the tristate
       NAND detector, and its reset has no delay stage.
     - high
     - A tristate NAND detector with a reset delay stage and matched input
       receivers.
     - Not built yet. The lean detector stays, with output drivers resized
       for its routing (R16).
   * - R16
     - The transistor loop ended 31 to 42 ps off, for a reason no bench
       showed.
     - high
     - Two causes were found and mended in design runs of the schematics at
       tt. div8's single output inverter gave fb a 157 ps rise with a long
       tail, and the detector's output drivers were so weak that the 6 fF of
       routing to the pump slowed the up switch's
       turn-off and moved the zero-charge point by about 20 ps. div8 has a
       tapered three-stage fb driver and the detector's drivers are 2.5 times
       stronger. The pump bench now carries the routing and drives fb through
       div8's output stage.
     - loop bench, which prints the error at the pins and at the detector's
       core and its slope over the last 20 cycles (rows lock_tt and lock);
       pump bench (row pump_offset).
   * - R17
     - The slow corner seemed to settle with a correction of the wrong sign,
       because the charge was sampled at an arbitrary phase of the tank
       ripple on the control line.
     - high
     - The loop bench takes the charge of each cycle from window averages
       over whole tank periods while the pump is idle, with a known-answer
       test. A leakage bench is not built yet.
     - loop bench (rows lock_cycles and lock_tt_cycles) and the tests of
       ``gopril/measure.py``. The leakage row waits for its bench.
   * - R18
     - The oscillator's control port loads the filter with 1.05 to 2.1 pF,
       not 0.2 pF.
     - high
     - The port now sits behind the third pole's resistor (R26), and C2 at
       the pump is cut to 0.9 pF so that the total at the crossover stays
       near the first design. The filter is not yet resized from a measured
       port admittance.
     - Not covered yet. The bandwidth and phase margin rows wait for the
       model.
   * - R19
     - The transistor loop and CI did not fit their time.
     - high
     - The div bench finds fmax by bisection in six short runs, about a
       minute a point instead of five. The split run is not wired yet.
     - loop bench's cpu_s and the elapsed and CPU minutes that ``.ci/run``
       prints.
   * - R20
     - offset_ps left out mid-rail, and no bench judges pwin.
     - medium
     - offset_ps is now the worst of the low, mid and high window points.
       The detector bench for pwin is not built yet.
     - pump bench (row pump_offset). pwin waits for the detector bench.
   * - R21
     - The varactor feeds put a lag of 10 to 12 degrees into the oscillator's
       gain near the crossover.
     - high
     - Not mended yet.
     - Not covered yet.
   * - R22
     - Band commands in standby and while locked bring R4 back.
     - high
     - In standby a forced band is stored at once and a restart is held until
       standby falls, and a band move while locked drops lock without lol.
       The control logic's design does not carry this rule yet.
     - The logic bench, not built yet.
   * - R23
     - The dividers restart at an arbitrary phase on wake.
     - high
     - The logic is to release the dividers on a reference edge once the
       oscillator runs.
     - The logic and the model, not built yet.
   * - R24
     - The bandwidth holds at mid-rail but not at the lock points that drift
       reaches.
     - medium
     - The model reports bandwidth and margin at the ends of the reachable
       span.
     - The model, not built yet.
   * - R25
     - The CI time budget missed the model passes and the fault reruns.
     - medium
     - See R19.
     - The elapsed and CPU minutes that ``.ci/run`` prints.
   * - R26
     - The varactor wells put the tank's second harmonic on the control line,
       59 mV peak to peak at 6.4 GHz at the pump (design run of the
       oscillator with its filter at tt, schematic).
     - high
     - A third pole: R3 = 3.0 kohm from vctrl to the varactor row and
       C3 = 0.5 pF at the row, about 20 to 34 MHz with the port, and C2 cut to
       0.9 pF. The ripple at the pump is under 1 mV. It did not move the
       loop's static error, whose causes are under R16.
     - loop bench, which prints ripple_mv at the pump and ripple_row_mv at
       the row.
