Design review
=============

The plan was reviewed before design work by working concrete cases through it:
headroom, range, stability and start-up at the worst corner, the logic's
sequences, and the CPU time of the longest run. R15 to R26 came from later
readings of the first transistor loop, its netlists, logs and waveforms, and of
the revised plan, R27 to R31 from a reading of the joined loop, model and
logic, and R32 to R34 from a reading of the pump, the wake and the
oscillator's band switches. Each finding below gives its failing case, its severity, the fix now in
the design, and the test or run that covers it. Where nothing covers a finding,
or the covering row is not met, the last column says so.

Figures come from ngspice runs of the schematics unless they are marked as
model or extracted figures, and each names its bench and run. Most come from
the clean-clone CI run of commit e8cc32b ("CI e8cc32b"), with the thirteen-unit
filter, the loop bench's split run, the pump's sources started by en_osc and
the split run's transistor run started at the transistor deck's own lock. Two
earlier runs give figures for comparison: the clean-clone CI run of commit
6c38c41 ("CI 6c38c41"), with the gate-switched pump, and the ``signoff sim``
runs of the loop bench at tt, ss and ff on commit 9ecc125 ("loop 9ecc125"),
which ran the whole transistor loop before the split run. Where a later run
changed a figure of an earlier one, the cell gives the new figure. In each of
these runs, every bench that contains the drawn cml2cmos or tspc_div2
simulates their extracted netlists. A unit test named below runs in ``make
test``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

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
     - vco bench at every corner and both temperature ends, which prints Kvco
       and reach for every band, rows vco_low (2.833 to 3.007 GHz), vco_high
       (3.434 to 3.562 GHz) and vco_overlap (6.00 to 8.79 steps), extracted,
       CI e8cc32b. Model bench rows ramp_lock_drops and ramp_band_changes,
       from a band chosen at either end (0 and 0, CI e8cc32b).
   * - R2
     - A search that kept a bit only below 256 counts could end 47.5 MHz low,
       with vctrl outside the window before any drift, and never counted
       code 0000 when every trial read high.
     - high
     - Keep the bit while the count is 257 or less, keep every trial's count,
       count code 0000 when no trial was kept, and set cal_fail beyond 3
       counts.
     - Logic bench (row logic_bench, 0 failed of 412 checks in CI e8cc32b),
       cases threshold_below and threshold_above (256.9 and 258.1 counts),
       top_band_short, top_band_within_cal_limit and
       top_band_beyond_cal_limit (253.4 and 251.6 counts), fast_everywhere
       and fast_within_reach. Unit tests
       test_search_keeps_a_bit_at_257_and_drops_it_at_258 and
       test_a_band_table_slow_everywhere_ends_in_cal_fail.
   * - R3
     - With pump current, Kvco and R free over corners, the product spanned
       3.3 to 1 and the bandwidth left 1.5 to 3 MHz at ss and ff.
     - high
     - Pump current from a fraction of vdd across res_high_po, so that Icp·R
       tracks the filter. Kvco held within ±15%, b = 16 or more.
     - Model bench rows bandwidth (2.08 to 2.28 MHz) and phase_margin (54.1
       to 56.9 deg), model, CI e8cc32b, with the figures at the span ends
       beside them (R24). The pump bench prints icp_r_v at every corner, but
       no row holds it.
   * - R4
     - Standby during the second search step kept trial code 1100, and the
       wake never locked. A restart write in standby drove the code to 1111.
     - high
     - band_valid, as described in the Control logic document under Standby
       and wake, and band commands that wait for a safe state.
     - Logic bench cases standby_in_step_1 to standby_in_step_4,
       standby_through_reset and restart_in_standby (row logic_bench,
       CI e8cc32b).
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
     - Model bench rows ramp_lock_drops and ramp_band_changes (0 and 0) and
       wake_lock (2.58 us at worst, at ss, against 3 us, model,
       CI e8cc32b). Unit tests test_a_drift_beyond_the_reach_reports_a_drop
       and test_a_linear_loop_follows_the_second_order_step_response.
   * - R6
     - A fixed coil Q of 11 hid that start-up at ss and 125 C needs 34% more
       transconductance.
     - medium
     - The coil's series resistance carries met5's temperature coefficient and
       start-up is sized at ss and 125 C.
     - vco bench at ss and 125 C, which prints amplitude_v and start_ns, row
       vco_start (34.4 ns at worst, at ss and 125 C, against 100 ns,
       extracted, CI e8cc32b).
   * - R7
     - Mismatch and a long reset delay added up to 12.5 to 17.5 ps of static
       offset against the 10 ps row.
     - medium
     - Up and down currents within 2% over the window. The tristate NAND
       detector (R15) resets through a two-inverter delay stage just long
       enough for the pump's switches to turn fully on, and the pump's upb
       pull-down is 2.4 um.
     - pump bench, row pump_offset (worst of the low, mid and high window
       points), which is open: 9.29, 9.21 and 13.10 ps at tt, ss and ff with
       the pump's sources started by en_osc (extracted, CI e8cc32b), and
       10.50, 10.91 and 14.07 ps with the gate-switched pump (CI 6c38c41).
       The detector's buffered states (R27) moved every point by about -4 ps.
   * - R8
     - 3 us of closed loop at 3.2 GHz took about 40 minutes a corner.
     - medium
     - Start from a preset lock voltage with a 0.5 ns phase step and run
       1.2 us at 50 points a tank cycle (6.25 ps). The band runs that set the
       lock voltage use the same step, because integration at that step
       moves the tank's frequency by a few MHz. Since the whole deck takes
       far more than 30 minutes a corner, the loop bench runs the split run
       at every corner, and the whole run is kept as ``make loop-full``.
     - loop bench, which prints cpu_s: the whole run took 3437, 3316 and
       3569 s at tt, ss and ff (loop 9ecc125), over the 30 minutes past which
       the split run must stand in, and the split run takes 1219, 1095 and
       1367 s (CI e8cc32b), over the 15 minutes aimed for (open item
       loop-cpu).
   * - R9
     - The first count could start while the filter's big capacitor still
       charged through R, 0.3 V short. cml2cmos and cp took currents that the
       bias block did not give.
     - medium
     - A 128-cycle bias wait, a preset that drives vctrl and the filter's
       capacitor node, and bias outputs ib_cp and ib_buf.
     - pump bench, whose preset run prints preset_settle_ns with both nodes,
       held by no row. Every cold start in the logic bench checks 128 cycles
       from en_bias to en_osc (CI e8cc32b). The model bench's cold start
       (row cold_lock, 13.09 to 13.45 us, model, CI e8cc32b) uses the bias
       start measured at the corner.
   * - R10
     - A forced band that cannot lock (0000 at typical) leaves the sequencer
       waiting for lock, and the next band command is held for a state that
       never comes. Only standby or reset gets out.
     - high
     - Band commands also act while waiting for lock and after lol, and are
       held only during a band search or a timed start-up wait.
     - Logic bench cases forced_cannot_lock_then_band and
       forced_cannot_lock_then_restart (CI e8cc32b).
   * - R11
     - The bias bench started the block by a supply ramp, but the chip starts
       it by en on a settled supply, where a capacitor-kicked start-up can stay
       off.
     - high
     - The start-up senses the zero-current state, and the bench starts the
       block both ways and reports the slower.
     - bias bench rows bias_start (0.061 to 0.069 us), bias_start_ends
       (0.052 to 0.076 us) and bias_start_slow (0 us after a 100 us ramp),
       CI e8cc32b.
   * - R12
     - No run showed the oscillator starting from its enable. A tank started by
       .ic can keep oscillating where its small-signal gain is below one.
     - high
     - The vco bench starts the oscillator and buffer by en, with no initial
       condition, at every corner and both temperature ends.
     - vco bench, row vco_start (12.9 to 34.4 ns, extracted, CI e8cc32b).
       The model bench measures the start from en at the corner and uses it
       in its cold start and wake (rows cold_lock and wake_lock).
   * - R13
     - band_valid survived a failed search triggered by lol, so every later
       wake reused the failed code.
     - high
     - Clear band_valid at the start of every search and set it only on
       success.
     - Logic bench cases failed_lol_search_then_wake and lol_with_search
       (CI e8cc32b). The planted fault lol_search_keeps_band_valid, which
       leaves band_valid set at a lol search, must fail logic_bench in the
       faults pass of every CI run, and did in CI e8cc32b.
   * - R14
     - The extracted prescaler was simulated only in its own bench, so no run
       showed the loop, the band table or the PHY clock with the drawn block.
     - medium
     - The drawn cml2cmos and tspc_div2 carry their ``layout`` key in the
       loop's configuration, so every bench that contains them (loop, model,
       gain, wake, vco, div, power, pump, port and leak) simulates their
       extracted netlists, and both divide-by-2 instances use the drawn cell.
       Their own configuration holds the extracted pair to prescaler_fmax.
     - Prescaler configuration (row prescaler_fmax, DRC and LVS), which
       ended in SIGNOFF PASS in CI e8cc32b. The loop, vco, div and power
       benches on the extracted cells (CI e8cc32b).
   * - R15
     - The detector is a dynamic arm-and-evaluate design, not the tristate
       NAND detector, and its reset has no delay stage.
     - high
     - A tristate NAND detector. Inverting receivers (ckr, ckf) are matched
       for the loop's real edges. Two flip-flops of four NAND gates are reset
       by a NAND of both buffered states through a two-inverter delay stage,
       and the drivers are sized so that each output pair crosses within
       about 12 ps.
     - pfd bench at every corner and both temperature ends, rows pwin_low,
       pwin_high and pump_gain (CI e8cc32b, where pump_gain is open, R27). It
       prints dead_zone_ps, which no row holds. pump bench rows spur (-75.37
       to -72.00 dBc), spur_mismatch (-74.7 dBc at worst over 8 samples at
       ss) and pump_offset (open, R7), extracted, CI e8cc32b.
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
       core and its slope over the last 20 cycles, rows lock_tt and lock
       (3.32 to 13.01 ps in the split run's transistor run, extracted,
       CI e8cc32b, and 2.45 to 9.76 ps in the whole run, loop 9ecc125). pump
       bench row pump_offset (open, R7). leak bench row leak (0.77 to 1.60 nA,
       CI e8cc32b). The transistor run still ends while the error moves (P3).
   * - R17
     - The slow corner seemed to settle with a correction of the wrong sign,
       because the charge was sampled at an arbitrary phase of the tank
       ripple on the control line.
     - high
     - The loop bench takes the charge of each cycle from window averages
       over whole tank periods while the pump is idle, with a known-answer
       test. The leak bench holds the control node with the pump idle and
       the oscillator running, and reads 0.77 to 1.60 nA at every corner and
       both temperature ends (extracted, CI e8cc32b), so the drift was not
       leakage.
     - loop bench rows lock_tt_cycles and lock_cycles, from the split run's
       transistor run, started at the transistor deck's own lock: 10 of 10
       at tt, ss and ff, so lock_cycles is met (extracted, CI e8cc32b; 9 of
       10 at ss in CI 6c38c41 and 0 of 10 at ff in the whole 1.2 us run,
       loop 9ecc125).
       Unit tests of ``gopril/measure.py``, among them
       test_correction_averages_out_the_tank_ripple and
       test_good_cycles_need_the_count_and_an_opposed_correction. leak
       bench row leak.
   * - R18
     - The oscillator's control port loads the filter with 1.05 to 2.1 pF,
       not 0.2 pF.
     - high
     - The filter is sized with the port that the port bench measures and
       with the measured Kvco and pump gain at each lock point: R = 8.1 kohm,
       C1 = 52 pF (thirteen 4 pF units, resized from 8.5 kohm and 60 pF for
       the wake from a far lock point), C2 = 0.70 pF, R3 = 2.0 kohm and
       C3 = 0.10 pF. The model and loop benches measure the port at the
       corner.
     - Model bench rows bandwidth and phase_margin, and gain bench rows
       loop_gain_bw and loop_gain_pm (same figures, CI e8cc32b). loop bench
       row model_agreement (2.48 to 10.20% against the split run's settling
       run, CI e8cc32b, and 4.40 to 5.63% against the whole run, loop
       9ecc125). The planted fault c1_unit_on_vctrl, which moves one 4 pF
       unit from C1 to C2, must take loop_gain_pm below 50 degrees, and did
       in the faults pass of CI e8cc32b (38.9 degrees at ss).
   * - R19
     - The transistor loop and CI did not fit their time.
     - high
     - The div bench finds fmax by bisection in five short runs of about
       ten seconds each. The loop runs at 50 points a tank
       cycle (R8). The loop bench runs the split run at every corner: a
       settling run with the oscillator and dividers behavioural, fitted to
       the placement's runs at the corner, then the whole transistor deck
       started in lock for ten judged cycles.
     - loop bench's cpu_s at each corner and the elapsed and CPU minutes
       that ``.ci/run`` prints. The split loop bench took 1219, 1095 and
       1367 s of CPU at tt, ss and ff (CI e8cc32b), over the 15 minutes
       aimed for. CI 1c366ad took 29 minutes on 8 cores and 197.8
       CPU-minutes against 30 minutes and 180 CPU-minutes (CI e8cc32b 34
       minutes and 219.9), so the CI's CPU time stays open (open item
       ci-time).
   * - R20
     - offset_ps left out mid-rail, and no bench judges pwin.
     - medium
     - offset_ps is the worst of the low, mid and high window points. pwin
       comes from a NAND of both detector states into 12 kohm of res_high_po
       and about 10 fF, and a static master-slave flip-flop samples it at
       each comparison and holds it until the next. The detector bench
       sweeps the phase error at every corner and both temperature ends.
     - pump bench row pump_offset (open, R7). pfd bench rows pwin_low
       (176.6 ps at worst, at ff and -40 C, against 150 ps) and pwin_high
       (390.5 ps at worst, at ss and -40 C, against 450 ps), CI e8cc32b.
       The planted fault pwin_short_resistor, a 1.2 um window resistor in
       place of 12 um, must fail pwin_low in the faults pass, and did in
       CI e8cc32b (105.3 ps at ff and -40 C).
   * - R21
     - The varactor feeds put a lag of 10 to 12 degrees into the oscillator's
       gain near the crossover.
     - high
     - The feeds are cut from 20 kohm to 3.0 kohm. The taps come from a
       string of six 0.41 kohm units at 0.5, 0.667 and 0.833 of vdd, which
       en switches off (0.74 mA). The port bench measures the transfer from
       vctrl to the varactors, and the model takes it into its open-loop
       gain.
     - port bench row varactor_lag (1.80 to 1.89 degrees at 2.2 MHz against
       3, extracted, CI e8cc32b, where the first cut measured 10.3 to 11.3
       degrees at tt). Model bench rows bandwidth and phase_margin. loop bench
       row model_agreement, printed with the undershoot of the transistors
       and of the model.
   * - R22
     - Band commands in standby and while locked bring R4 back.
     - high
     - In standby a forced band is stored at once and a restart is held until
       standby falls, and a band move while locked drops lock without lol,
       as described in the Control logic document under Band commands.
     - Logic bench cases restart_in_standby, force_in_standby and
       force_while_locked (CI e8cc32b).
   * - R23
     - The dividers restart at an arbitrary phase on wake.
     - high
     - en_div leaves a flop, so the dividers are released on a reference
       edge once the oscillator runs. div8 presets its count to 4 while
       disabled, so fb first rises on the 8th clk_div4 edge after the
       release, about one reference period later.
     - The model bench's restart run measures the latency from release to
       fb's first rise on transistors at the corner (9.97 to 10.48 ns,
       extracted, CI e8cc32b), and wake_lock starts from that phase and
       spread. Every cold start and wake in the logic bench checks that
       en_div rises exactly 32 cycles after en_osc.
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
       span_pm_deg (crossover 1.65 to 2.58 MHz and margin 51.8 degrees at
       worst over the reachable lock points, model, CI e8cc32b), printed
       beside the rows bandwidth and phase_margin and held by neither. Row
       wake_lock (2.58 us at ss, model, CI e8cc32b).
   * - R25
     - The CI time budget missed the model passes and the fault reruns.
     - medium
     - Benches share no results, so the model and loop benches each measure
       their own blocks at the corner. The loop bench measures only what the
       step needs, and the model bench measures, at each temperature, only
       the band search's trials, code 0 and one 7-point curve from rail to
       rail, and fits the other bands from them. The noise estimate finds the edge stages'
       trip points in a deck of its own. The faults are aimed at short
       benches, and c1_unit_on_vctrl now reruns the short gain bench in place
       of the model bench.
     - The model bench's CPU time, 395 to 493 s a corner in CI e8cc32b,
       above the 5 minutes aimed for, and the CI log's elapsed and CPU
       minutes (R19). Both are open.
   * - R26
     - The varactor wells put the tank's second harmonic on the control line,
       59 mV peak to peak at 6.4 GHz at the pump (design run of the
       oscillator with its filter at tt).
     - high
     - A third pole from R3 = 2.0 kohm between vctrl and the varactor row
       and C3 = 0.10 pF at the row, at 37.9 to 39.8 MHz, 17.4 to 18.3 times
       the crossover (model, CI e8cc32b), and C2 = 0.70 pF at the pump.
     - leak bench row pump_ripple (0.25 to 1.00 mV against 2 mV, extracted,
       CI e8cc32b). loop bench, which prints ripple_mv at the pump, 0.66 to
       2.03 mV peak to peak (CI e8cc32b), an amplitude of 1.01 mV at ff,
       held by no row. The pump bench still measures its offset with the
       oscillator off, so nothing covers the ripple's effect on the offset
       outside the closed loop.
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
     - pfd bench, row pump_gain, now open at tt and ss: 0.8498, 0.8306 and
       0.8680 of the static current at tt, ss and ff against 0.85 to 1.15,
       with the error stepped at the loop's 10 ns (CI e8cc32b), where the
       gate-switched pump read 0.93 to 1.06 (CI 6c38c41). The pump with its
       sources started by en_osc still moves charge some nanoseconds after a
       comparison, so comparisons in a row fall short, while the gain bench's
       single comparisons read 0.94, 0.93 and 0.95 (Design failures, Pump
       gain of the transmission-gate pump). Model bench rows bandwidth (2.08
       to 2.28 MHz) and phase_margin (54.1 to 56.9 degrees), taken with the
       single comparisons' gain, and the gain bench's rows loop_gain_bw and
       loop_gain_pm (the same figures), at which the c1_unit_on_vctrl fault
       is aimed (all CI e8cc32b). The buffered states moved the pump's
       offset by about -4 ps, so pump_offset is open (R7).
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
       and loop_offset_mhz, and row model_agreement. The start offset reads
       +0.009, -0.041 and -0.186 MHz at tt, ss and ff, under the 1 MHz
       aimed for. The model followed the whole transistor deck within 4.40,
       5.40 and 5.63% of the step (extracted, loop 9ecc125), and follows the
       split run's settling run within 9.78, 10.20 and 2.48% (CI e8cc32b).
       No row holds the start offset.
   * - R29
     - The logic bench's plant took typed-in typical values that still held
       the first loop's filter and an early port fit, so its wake and cold
       checks ran on a loop about 1.5 times faster than the one built.
     - medium
     - The model bench writes the parameters that it measured to a file.
       A run of it at tt is kept as the case file
       ``tests/cases/model/typical_parameters.json``, whose header names the
       run, and the logic bench and the model's tests load it.
     - logic bench rows logic_bench and logic_checks on that file
       (CI e8cc32b). Unit tests test_typical_filter_matches_the_netlist and
       test_one_c1_unit_less_fails, which fail when its filter differs from
       ``spice/lpf.spice`` by more than 5%. The file is the parameters
       file that the model bench wrote at tt in CI 1c366ad, on the built
       pump and filter (gain near lock 189.2 uA), and a ``signoff sim`` run
       of the logic bench on it gave 0 failures in 412 checks. No test
       checks the rest of the file against the netlists, so it must be
       taken again from a model bench run whenever a block changes.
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
       their timing. The RTL enables the pump and releases preset one cycle
       after the dividers' release, and the model follows that order.
     - wake bench (row wake_excursion), which runs the first 300 ns after
       the dividers' release on transistors with en_div, preset and en_cp
       driven in the logic's order, and prints how high up and dn rise while
       en_div is low. The clear holds at tt, ss and ff, and the row is met
       with 84.1, 162.1 and 120.5 mV against 340 mV (extracted, CI e8cc32b),
       since the pump's sources now start with en_osc and en_cp only closes
       its transmission gates (P1). The charge opposes every error of 50 ps
       or more from the first cycle at every corner. With the gate-switched
       pump the row read 449.0 and 354.6 mV at ss and ff (CI 6c38c41),
       because its up source came on 90 to 120 ns after en_cp's rise. The
       logic bench checks the order edge by edge, and
       the planted fault wake_pump_with_dividers, which enables the pump on
       the release, must fail logic_bench. Unit tests
       test_the_detector_is_cleared_while_the_dividers_are_held and
       test_the_first_comparison_after_a_wake_is_fb_against_the_next_reference_edge.
       The model's wake follows the order (row wake_lock, 2.58 us at worst,
       met, CI e8cc32b).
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
     - pump bench at ss and -40 C, row pump_offset_cold (8.85 ps against
       10 ps with the pump's sources started by en_osc, extracted,
       CI e8cc32b, and 4.95 ps with the gate-switched pump, CI 6c38c41). The
       eight mismatch samples at that
       crossing were rerun on b78184b and all ran (P6).
   * - R32
     - The pump reaches vctrl through enable transmission gates, with bypasses
       and copies, 608 fF on the switched nodes. Each comparison leaves 12.6%
       of its charge for the next, so pump_gain reads 0.850, 0.831 and 0.868
       at tt, ss and ff, and pump_offset 9.29, 9.21 and 13.10 ps with up
       above down by 1.5 to 2.0% at ff (schematic, CI e8cc32b).
     - high
     - Only the steering switches touch vctrl. The sources run from
       en_source and are steered into vbuf while up and dn are idle, the pump
       is held idle by gates on up and dn ahead of its drivers (R33), and the
       replica copies the output branch as built. This pump is being built.
     - Rows pump_offset, pump_offset_cold, pump_gain and wake_excursion at
       every corner, and the crossings rerun on the new pump, once it lands.
       Until then pump_offset and pump_gain stand open.
   * - R33
     - A detector clear moved from en_div to en_cp, released one reference
       cycle after the dividers, lands on fb's first edge, which comes 9.97 to
       10.48 ns after en_div (model bench, CI e8cc32b). The reference edge
       inside the clear is lost, so fb's first edge sets dn alone for about
       9.2 ns, which the review puts at 1.84 pC and about 0.6 V on vctrl at
       ss. Found in the revised plan of R32, before it was built.
     - high
     - Keep the clear on en_div, which pairs the next reference edge with
       fb's first edge, and hold the pump idle with matched gates on up and
       dn driven by en_cp. This is part of the pump of R32.
     - Row wake_excursion and the wake bench's per-cycle error, whose first
       comparison must read the sub-nanosecond error of the dividers'
       release, once the pump of R32 lands.
   * - R34
     - The tank's common mode sits at vdd, and an off bank switch's plates
       ride on its swing through the bank's MIM. In a 25 ns design run of the
       oscillator alone in band 8 at mid-rail and -40 C the off switch held
       2.50 V (tt) and 2.62 V (ff, 1.89 V) from gate to source and drain, and
       the bit drivers 1.97 V at ff, against the 1.95 V to which the kit's
       1.8 V models hold. The IP runs for hours, so the oxide's life is at
       stake, and no bench read any device voltage.
     - high
     - Bias an off switch's plates below vdd, or use a thick-oxide switch,
       and stiffen the bit drivers, keeping the band table's rows. This fix is
       being built.
     - Row vco_stress (largest terminal voltage of any 1.8 V oscillator
       device over the band table's runs, every corner, -40 and 125 C), which
       stands open until the vco bench prints it, and rows vco_low, vco_high
       and vco_overlap on the mended bank.

Findings of the project's own
-----------------------------

These came up in the project's own runs after the review, and each stands in
the open list or the Design failures document.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - After en rises, the pump's up current takes 212, 300 and 207 ns to
       settle within 2% at tt, ss and ff, because en low pulls vbp to the
       rail and the matching amplifier slews it back (pump_wake bench,
       schematic, runs outside CI). At wake the error grows before the loop
       answers it.
     - high
     - The pump's sources and bias loops start with en_osc through a second
       pump pin, en_source, at least 320 ns before en_cp, which only closes
       transmission gates to vctrl. The up and down currents then settle
       within 2% 1.0 to 1.7 ns after en_cp rises, except the down current at
       ss, which takes 16.4 ns for a reason not yet traced (pump_wake bench,
       schematic, ``signoff sim`` runs on c158937). Biased sources with drain
       switches brought the up current to 40 to 53 ns, but raised
       pump_offset_cold to 18 to 25 ps, and were not kept (Design failures,
       Pump recovery from en).
     - wake bench row wake_excursion, met at tt, ss and ff (84.1 to 162.1 mV
       against 340 mV, extracted, CI e8cc32b, R30). The pump_wake bench
       prints wake_up_ns and wake_dn_ns, and no row holds them (open item
       pump-wake). The new pump leaves pump_gain open (R27).
   * - P2
     - In the closed loop at ff the 6.4 GHz ripple at the pump's node reads
       2.93 mV peak to peak (loop 9ecc125), while the leak bench reads 1.55
       mV at worst, which looked like a miss of the 2 mV of R26.
     - low
     - None needed. The loop bench prints the component's peak to peak and
       the leak bench its amplitude, and R26's 2 mV is an amplitude, so the
       loop's figure is 1.47 mV. A third pole with R3 of 3.3 kohm brought it
       to 1.77 mV peak to peak but left 48.66 degrees at the drift's lock
       points at ff, under R24's 50, and was not kept (Design failures,
       Ripple at the pump's node).
     - The loop bench prints ripple_mv, and no row holds it. Row
       pump_ripple holds the leak bench's case.
   * - P3
     - The transistor loop's error still moves by 0.14 to 0.16 ps a cycle at
       the end of its 1.2 us run (loop 9ecc125), so the lock rows are taken
       before the loop has settled.
     - medium
     - The split run carries the settling 2.5 us with behavioural
       oscillator and dividers, then judges ten cycles of the whole
       transistor deck started at its end state.
     - Own row loop_settled bounds the settling run's slope at 0.05 ps a
       cycle (0.0015 to 0.0128, CI e8cc32b). The transistor run still moves
       by 0.24 to 0.61 ps a cycle over its judged cycles, and with that run
       started at the transistor deck's own lock, row lock_cycles is met at
       every corner (R17).
   * - P4
     - The pump bench measures the static offset with the oscillator off, so
       the ripple that the running oscillator puts on the pump's node does
       not enter the pump_offset row.
     - medium
     - None yet.
     - Nothing covers it outside the closed loop, whose rows lock and
       lock_tt take the settled error with the ripple present.
   * - P5
     - The pump's replica sink sets most of the pump's noise, copied eight
       times into the up source, and the pump is the largest source in the
       jitter estimate (noise design runs at tt).
     - low
     - None. Jitter meets its row.
     - Model bench row jitter (0.365 ps at tt, estimate, CI e8cc32b), which
       holds the total only. No row holds the pump's share.
   * - P6
     - At ss devices and passives, 1.71 V and -40 C, one of the pump bench's
       eight mismatch samples stopped with a time step too small in the
       varactor during the bench's own Kvco run (``make crossings``, before
       the buffer was widened).
     - medium
     - The buffer was widened for R31, and the oscillator runs in a deck of
       its own in the split pump bench.
     - The eight samples rerun at that crossing on b78184b (``signoff sim``
       of benches/crossings.toml) all ran and met spur, spur_mismatch,
       pump_offset and pump_offset_cold (Design failures, Mismatch samples
       at ss_cold). The offset over mismatch reaches 29.96 ps there, and no
       row holds it.
   * - P7
     - The flicker noise of the oscillator's bias diode, mirrored into the
       tail, sets the 1 MHz phase noise at every corner (noise design runs).
     - low
     - None. A larger diode or an RC on vb would gain several dB.
     - Stretch row vco_phase_noise at ss (-116.8 dBc/Hz, estimate,
       CI e8cc32b). At ff the estimate reads -108.4 dBc/Hz, and no row holds
       that corner.
   * - P8
     - The model extends its band table in a straight line past the window
       to the rails, and its plant cannot change the band table during a
       run.
     - low
     - The plant now follows a temperature ramp during a run, with its band
       table interpolated between the tables at -40, 27 and 125 C. Each band
       is now given from rail to rail by a spline through a 7-point curve
       measured out to both rails (Design failures, Band table past the
       window).
     - The logic bench's ramp cases ramp_from_cold and ramp_from_hot cover
       the plant's moving table, and the unit tests of the band table
       (tests/test_band_table.py) its rail-to-rail grid.
   * - P9
     - The temperature ramps run in the model with the logic's rules written
       in Python, and the logic bench has no ramp case on the RTL.
     - medium
     - The logic bench runs a 10 C/ms ramp across the range on the RTL from
       either end, as a staircase of 66 stairs of 2.5 C, and the model's
       lol rule was made to match the RTL's (Design failures, Ramp case on
       the logic).
     - The logic bench's cases ramp_from_cold and ramp_from_hot, which also
       compare the RTL with the model's own ramp, and the model bench rows
       ramp_lock_drops and ramp_band_changes.
   * - P10
     - ngspice picks the kit's model bin by a device's total width, so
       Magic's parallel fingers merged as one wide device carried 3 to 6.5%
       more current than the fingers (design runs, Design failures,
       Simulator and kit hazards).
     - medium
     - The merged device keeps the finger's width and takes the number of
       fingers as m and mult.
     - Unit test test_parallel_fingers_merge, and ``make extracted``, which
       matches the merged netlists against the schematics. The schematics
       write multi-finger transistors as one wide device, so they carry the
       same bin shift, and nothing covers that.
