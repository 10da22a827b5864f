Design review
=============

The plan was reviewed before design work by working concrete cases through it:
headroom, range, stability and start-up at the worst corner, the logic's
sequences, and the CPU time of the longest run. R15 to R26 came from later
readings of the first transistor loop, its netlists, logs and waveforms, and of
the revised plan, and R27 to R31 from a reading of the joined loop, model and
logic. Each finding below gives its failing case, its severity, the
fix now in the design, and the test or run that covers it. A finding whose part
is not built yet names that part, and the part stands in ``signoff/pending``
until it is built.

Every figure in the table comes from ngspice runs of the schematics unless it
is marked as a model figure, and each names its bench or run. Where a row is
named without a figure, you read the figure from the CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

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
       temperature ends (rows vco_low, vco_high, vco_overlap). The model
       bench runs the ramps from a band chosen at either end (rows
       ramp_lock_drops and ramp_band_changes).
   * - R2
     - A search that kept a bit only below 256 counts could end 47.5 MHz low,
       with vctrl outside the window before any drift, and never counted
       code 0000 when every trial read high.
     - high
     - Keep the bit while the count is 257 or less, keep every trial's count,
       count code 0000 when no trial was kept, and set cal_fail beyond 3
       counts.
     - Logic bench (row logic_bench) cases threshold_below and
       threshold_above (256.9 and 258.1 counts), top_band_short (a table slow
       everywhere ends at 1111 in cal_fail with lock never asserted),
       top_band_within_cal_limit and top_band_beyond_cal_limit (253.4 and
       251.6 counts), fast_everywhere (0000 counted, cal_fail) and
       fast_within_reach. The model's known-answer tests keep a bit at 257
       and drop it at 258, and end a table slow everywhere in cal_fail.
   * - R3
     - With pump current, Kvco and R free over corners, the product spanned
       3.3 to 1 and the bandwidth left 1.5 to 3 MHz at ss and ff.
     - high
     - Pump current from a fraction of vdd across res_high_po, so that Icp·R
       tracks the filter. Kvco held within ±15%, b = 16.
     - pump bench (icp_r_v at every corner). Model bench rows bandwidth and
       phase_margin, with the figures at the span ends beside them (R24).
   * - R4
     - Standby during the second search step kept trial code 1100, and the
       wake never locked. A restart write in standby drove the code to 1111.
     - high
     - band_valid, as described in the Control logic document under Standby
       and wake, and band commands that wait for a safe state.
     - Logic bench cases standby_in_step_1 to standby_in_step_4,
       standby_through_reset and restart_in_standby.
   * - R5
     - A model with one gain and no window passed the ramp and wake rows by
       construction.
     - high
     - The model integrates the filter and port exactly over each reference
       cycle, with each band's f(vctrl) at three temperatures, the pump's
       currents against vctrl, a clamp at the pump's compliance, and the
       tristate detector's reset delay and offset. An exit from the window
       counts as a drop, and the wake case chooses the band at one
       temperature end and wakes at the other.
     - Model bench rows wake_lock, ramp_lock_drops and ramp_band_changes.
       Known-answer tests in which a drift larger than the reach reports a
       drop and a linear plant follows the closed-form second-order step.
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
     - Up and down currents within 2% over the window. The tristate NAND
       detector (R15) resets through a two-inverter delay stage of 92 ps at
       tt, 123 ps at ss and 72 ps at ff, and the pump's upb pull-down is
       2.4 um.
     - pump bench (row pump_offset, the worst of the low, mid and high
       window points). It reads 6.45 ps at tt, 6.75 ps at ss and 6.48 ps at
       ff.
   * - R8
     - 3 us of closed loop at 3.2 GHz took about 40 minutes a corner.
     - medium
     - Start from a preset lock voltage with a 0.5 ns phase step and run
       1.2 us at 50 points a tank cycle (6.25 ps), so that the loop bench and
       the fault reruns fit CI's 30 minutes. The band runs that set the
       lock voltage use the same step, because integration at that step
       moves the tank's frequency by a few MHz. The split run is not wired.
     - loop bench, which prints cpu_s. A design run of the loop at tt with
       the earlier filter and detector took 1132 s of CPU at 6.25 ps against
       about 1400 s at 5 ps, with a lock error of 1.94 ps against 1.52 ps.
       In the first clean-clone CI run of the joined loop (1.5 us, 60 pF
       filter) the error still moved by 0.09 to 0.15 ps a cycle at the end,
       so the transistor run ends on the C1 tail. This stays open.
   * - R9
     - The first count could start while the filter's big capacitor still
       charged through R, 0.3 V short. cml2cmos and cp took currents that the
       bias block did not give.
     - medium
     - A 128-cycle bias wait, a preset that drives vctrl and the filter's
       capacitor node, and bias outputs ib_cp and ib_buf.
     - pump bench, whose preset run prints preset_settle_ns with both nodes.
       Every cold start in the logic bench checks 128 cycles from en_bias to
       en_osc, and the model bench's cold start (row cold_lock) uses the
       bias start measured at the corner (bias_start_us).
   * - R10
     - A forced band that cannot lock (0000 at typical) leaves the sequencer
       waiting for lock, and the next band command is held for a state that
       never comes. Only standby or reset gets out.
     - high
     - Band commands also act while waiting for lock and after lol, and are
       held only during a band search or a timed start-up wait.
     - Logic bench cases forced_cannot_lock_then_band and
       forced_cannot_lock_then_restart.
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
     - vco bench (row vco_start). The model bench measures the start from en
       at the corner (osc_start_ns) and uses it in its cold start and wake
       (rows cold_lock and wake_lock).
   * - R13
     - band_valid survived a failed search triggered by lol, so every later
       wake reused the failed code.
     - high
     - Clear band_valid at the start of every search and set it only on
       success.
     - Logic bench cases failed_lol_search_then_wake and lol_with_search.
       The planted fault lol_search_keeps_band_valid, which leaves band_valid
       set at a lol search, gives 6 failures in the logic bench.
   * - R14
     - The extracted prescaler was simulated only in its own bench, so no run
       showed the loop, the band table or the PHY clock with the drawn block.
     - medium
     - The drawn cml2cmos and tspc_div2 carry their ``layout`` key in the
       loop's configuration, so every bench that contains them (loop, model,
       vco, div, power, pump, port and leak) simulates their extracted
       netlists, and both divide-by-2 instances use the drawn cell. Their
       own configuration holds the extracted pair to prescaler_fmax.
     - Prescaler bench (row prescaler_fmax, DRC and LVS in the prescaler
       configuration), and the loop, vco, div and power benches on the
       extracted cells in CI.
   * - R15
     - The detector is a dynamic arm-and-evaluate design, not the tristate
       NAND detector, and its reset has no delay stage.
     - high
     - A tristate NAND detector. Inverting receivers (ckr, ckf) are matched
       within 2.5 ps at every corner. Two flip-flops of four NAND gates are
       reset by a 4-input NAND through a two-inverter delay stage (92 ps
       at tt, 123 ps at ss, 72 ps at ff), and the drivers are sized so that
       each output pair crosses within 12 ps.
     - Detector bench at tt, ss, ff and both temperature ends, which finds
       no dead zone down to 0.5 ps and a delay of 186 to 309 ps. Pump bench
       rows pump_offset, spur and spur_mismatch (-77.62 dBc at tt,
       -73.40 dBc at ss, -77.86 dBc at ff, and -78.41 to -71.68 dBc over the
       8 mismatch samples at ss).
   * - R16
     - The transistor loop ended 31 to 42 ps off, for a reason no bench
       showed.
     - high
     - Two causes were found and mended in design runs at tt. div8's single
       output inverter gave fb a 157 ps rise, and the detector's weak output
       drivers let 6 fF of routing to the pump move the zero-charge point by
       about 20 ps. div8 has a tapered three-stage fb driver, and the pump
       bench carries the routing and drives fb through div8's output stage.
       The tristate NAND detector (R15) replaced the lean one, and the
       detector and pump benches and the loop deck start it with both states
       idle.
     - loop bench, which prints the error at the pins and at the detector's
       core and its slope over the last 20 cycles (rows lock_tt and lock).
       pump bench (row pump_offset). leak bench (row leak). The transistor
       run still ends on the C1 tail (R8).
   * - R17
     - The slow corner seemed to settle with a correction of the wrong sign,
       because the charge was sampled at an arbitrary phase of the tank
       ripple on the control line.
     - high
     - The loop bench takes the charge of each cycle from window averages
       over whole tank periods while the pump is idle, with a known-answer
       test. The leak bench holds the control node with the pump idle and
       the oscillator running, and reads 0.16 to 1.82 nA at every corner and
       both temperature ends, so the drift was not leakage.
     - loop bench (rows lock_cycles and lock_tt_cycles) and the tests of
       ``gopril/measure.py``. leak bench (row leak, 40 nA at most).
   * - R18
     - The oscillator's control port loads the filter with 1.05 to 2.1 pF,
       not 0.2 pF.
     - high
     - The filter is resized with the port measured by the port bench (1.0
       to 3.0 pF at 2 MHz across the window): R = 8.1 kohm (Icp·R = 1.62 V),
       C1 = 80 pF, C2 = 0.70 pF, R3 = 2.0 kohm and C3 = 0.10 pF. With the
       measured port and Kvco at each lock point and span end, the open-loop
       model gives a margin of 55.25 degrees at worst, at the span ends, and
       a crossover of 1.51 to 2.78 MHz (model). The model and loop benches measure the
       port at the corner.
     - Model bench rows bandwidth and phase_margin. loop bench row
       model_agreement. The planted fault c1_unit_on_vctrl, which moves 4 pF
       from C1 to C2, must take phase_margin below 50 degrees.
   * - R19
     - The transistor loop and CI did not fit their time.
     - high
     - The div bench finds fmax by bisection in six short runs, about a
       minute a point instead of five. The loop runs at 50 points a tank
       cycle (R8). The loop bench runs the split run at every corner: a
       settling run with the oscillator and dividers behavioural, fitted to
       the placement's runs at the corner, then the whole transistor deck
       started in lock for ten judged cycles.
     - loop bench's cpu_s at each corner and the elapsed and CPU minutes
       that ``.ci/run`` prints: 927 to 1030 s of CPU for the loop bench and
       23 minutes and 139.0 CPU-minutes for CI (clean-clone CI run of
       29ad89a). The split loop bench took 1624, 900 and 1861 s of CPU at
       tt, ss and ff (``signoff sim`` runs), over the 15 minutes aimed for,
       which stays open.
   * - R20
     - offset_ps left out mid-rail, and no bench judges pwin.
     - medium
     - offset_ps is the worst of the low, mid and high window points. pwin
       comes from a NAND of both detector states into 12 kohm of res_high_po
       and about 10 fF, and a static master-slave flip-flop samples it at
       each comparison and holds it until the next. The detector bench
       sweeps the phase error at every corner and both temperature ends, and
       pwin rises between 183.1 ps (ff, -40 C) and 410.0 ps (ss, -40 C).
     - pump bench (row pump_offset). Detector bench rows pwin_low (150 ps at
       least) and pwin_high (450 ps at most). The planted fault
       pwin_short_resistor, a 1.2 um window resistor in place of 12 um,
       fails pwin_low at ff (58.3 ps).
   * - R21
     - The varactor feeds put a lag of 10 to 12 degrees into the oscillator's
       gain near the crossover.
     - high
     - The feeds are cut from 20 kohm to 3.0 kohm. The taps come from a
       string of six 0.41 kohm units at 0.5, 0.667 and 0.833 of vdd, which
       en switches off (0.74 mA). The port bench measures the transfer from
       vctrl to the varactors, and the model takes it into its open-loop
       gain. The lag at 2.2 MHz is 1.87 degrees at tt, 1.89 at ss and 1.80
       at ff, where the first cut measured 10.3 to 11.3 degrees at tt.
     - port bench (row varactor_lag, 3 degrees at most). Model bench rows
       bandwidth and phase_margin. loop bench row model_agreement, printed
       with the undershoot of the transistors and of the model.
   * - R22
     - Band commands in standby and while locked bring R4 back.
     - high
     - In standby a forced band is stored at once and a restart is held until
       standby falls, and a band move while locked drops lock without lol,
       as described in the Control logic document under Band commands.
     - Logic bench cases restart_in_standby, force_in_standby and
       force_while_locked.
   * - R23
     - The dividers restart at an arbitrary phase on wake.
     - high
     - en_div leaves a flop, so the dividers are released on a reference
       edge once the oscillator runs. div8 held its count while disabled,
       so fb still came back at a phase that depended on where it stopped.
       div8 now presets its count to 4 while disabled, so fb first rises on
       the 8th clk_div4 edge after the release, about one reference period
       later.
     - The model bench's restart run measures the latency from release to
       fb's first rise on transistors at the corner (9.91 to 10.43 ns mean,
       0.31 to 0.63 ns spread at tt, ss and ff and both temperature ends in
       schematic design runs), and wake_lock starts from that phase and
       spread. Every cold start
       and wake in the logic bench checks that en_div rises exactly 32
       cycles after en_osc.
   * - R24
     - The bandwidth holds at mid-rail but not at the lock points that drift
       reaches.
     - medium
     - The model bench reports bandwidth and margin at every lock point that
       drift reaches from the searched band, and runs the wake and ramp cases
       there. The coupling MIMs are 1.2 pF on all three slices. The lowest
       local Kvco within 56 MHz of mid-rail is 195 MHz/V (ss, -40 C), where
       0.77 pF gave 121 MHz/V (ff, -40 C), in port_design bench runs.
     - Model bench figures span_bw_low_mhz, span_bw_high_mhz and
       span_pm_deg, printed beside the bandwidth and phase_margin rows, and
       row wake_lock.
   * - R25
     - The CI time budget missed the model passes and the fault reruns.
     - medium
     - Benches share no results, so the model and loop benches each measure
       their own blocks at the corner. The loop bench measures only what the
       step needs, and the model bench takes 7-point curves only for the
       bands that the search picks. The noise estimate finds the edge stages'
       trip points in a deck of its own (7 to 16 s against 34 to 55 s). The
       faults are aimed at short benches, except c1_unit_on_vctrl, which
       reruns the model bench at every corner. See also R19.
     - The model bench's cpu_blocks_s, the loop bench's cpu_s, and the
       elapsed and CPU minutes that ``.ci/run`` prints. One model pass took
       249 to 326 s of CPU (model bench, CI run of 29ad89a), above the
       5 minutes aimed for at ff, which stays open.
   * - R26
     - The varactor wells put the tank's second harmonic on the control line,
       59 mV peak to peak at 6.4 GHz at the pump (design run of the
       oscillator with its filter at tt).
     - high
     - A third pole from R3 = 2.0 kohm between vctrl and the varactor row
       and C3 = 0.10 pF at the row, 15 to 22 times the crossover with the
       port (model), and C2 = 0.70 pF at the pump. The leak bench measures
       the ripple at the pump's node with the oscillator running, 0.34 to
       1.55 mV (ff, -40 C). The pump bench still measures its offset
       without the oscillator.
     - leak bench (row pump_ripple, 2 mV at most). loop bench, which prints
       ripple_mv at the pump and ripple_row_mv at the row.
   * - R27
     - Near lock the pump's charge against error rose 1.8 times as fast as
       its static current (300, 373 and 461 uA at ss, tt and ff), while
       the bandwidth, margin and noise transfer used the static current.
       With the measured slope the crossover was 3.6 to 4.4 MHz and the
       margin 39 to 46 degrees (gain bench, model).
     - high
     - The cause was the detector, not the pump's changeover: with plain
       capacitors on its pins the pulse widths differed by 1.7 to 2.1 times
       the error, because ub and db carried the drivers and stopped short of
       the rail, and the reset's stack slowed the later side. Each state now
       drives its own two-inverter buffer, and the reset NAND reads ub and
       db through small inverters (width slope 1.04 to 1.07 at the corners,
       detector-alone design deck). The model takes the slope at the
       zero-charge point, from a 2 ps sweep to 6 ps either side, for the
       bandwidth, the margin and the noise transfer, and prints it beside
       the static current.
     - pfd bench (row pump_gain, 0.85 to 1.15 of the static current at
       every corner: 0.89 to 1.10). Model bench rows bandwidth (2.20 to
       2.74 MHz) and phase_margin (52.7 to 55.0 degrees), and the gain
       bench's rows loop_gain_bw and loop_gain_pm, at which the
       c1_unit_on_vctrl fault is aimed (CI run of 3ab4e89). The buffered
       states moved the pump's offset by about -4 ps, so pump_offset reads
       10.4 to 14.0 ps and is open.
   * - R28
     - The loop bench placed vctrl from band runs counted 7 to 10 ns after
       the kick, and the loop settled 10 to 30 mV away from it, a frequency
       step of 3 to 9 MHz beside the phase step (CI run of 175b7a6).
     - high
     - As the tank starts, the varactors' wells take a charge that lifts
       vctrl and the row by about 35 mV, and it leaks into C1 in about
       24 ns. The bench fits that step from one 120 ns run, starts every
       later run low by it, places vctrl by a secant through two runs and
       takes one secant step from a run at the placed voltage. The model's
       step starts from the same offset, and its band table is moved by the
       drift between its early count and the settled tank.
     - loop bench figures settling_ns, preset_settling_ns, start_offset_mhz
       (under 1 MHz) and loop_offset_mhz, and row model_agreement. The start
       offset reads +0.009, -0.041 and -0.186 MHz at tt, ss and ff, and the
       model follows the transistors within 4.4, 5.4 and 5.6% of the step
       (loop bench, `signoff sim` run on 9ecc125).
   * - R29
     - The logic bench's plant took typed-in typical values that still held
       the first loop's filter and an early port fit, so its wake and cold
       checks ran on a loop about 1.5 times faster than the one built.
     - medium
     - The model bench writes the parameters that it measured to a file.
       A run of it at tt is kept as the case file
       ``tests/cases/model/typical_parameters.json``, whose header names the
       run, and the logic bench and the model's tests load it.
     - logic bench rows logic_bench and logic_checks on that file, and a
       unit test that fails when its filter differs from ``spice/lpf.spice``
       by more than 5% (one missing C1 unit is 6.7%).
   * - R30
     - The detector had no reset, so the reference, which keeps running
       through standby while fb is stopped, armed its up state. At wake the
       pump sourced until fb's first edge, about 2 pC, which lifted vctrl by
       about 0.7 V on the model's plant. The logic and the model also ordered
       the wake differently.
     - high
     - The detector takes an en input, fed from en_div, that holds both states
       reset while the dividers are held. It acts on the first inverter of
       the reset delay, which becomes a NAND, so the reset delay and pwin keep
       their timing (pwin_low, pwin_high and pump_offset rerun with it).
     - wake bench (row wake_excursion), which runs the first 300 ns after
       the dividers' release on transistors with en_div, preset and en_cp
       driven in the logic's order, and prints how high up and dn rise while
       en_div is low. The clear holds at tt, ss and ff, but the row is open
       at ss and ff (455.1 and 358.0 mV against 340 mV, CI run of 3ab4e89),
       because the pump's up source comes on 90 to 120 ns after en_cp's rise
       (design failures, Detector clear and wake, Charge pump). The logic
       bench checks the order edge by edge, and the model's wake follows it
       (row wake_lock, open at ss with 3.21 us).
   * - R31
     - At ss devices and passives, 1.71 V and -40 C, the pump bench's offset
       read 35.8 ps at the window's high point, and a mismatch sample
       stopped.
     - medium
     - The buffer's output sat 160 mV below vctrl there, because its NMOS
       pair could not pull o1 low enough. A narrow, long NMOS pair and a
       48 um output PMOS bring it within 23 mV, and an up replica 1.5%
       narrower than an eighth of the output centres the offset over the
       window.
     - pump bench at ss and -40 C (row pump_offset_cold, 10 ps at most,
       8.02 ps in the CI run of 3ab4e89). The eight mismatch samples were
       not rerun at that crossing, which stays listed in
       ``signoff/pending``.
