Verification
============

Gopril's closed-loop, model and wake figures come from four command benches
that share one script (``benches/pll.py``, bench ``loop``, ``model`` and
``gain``) and from ``benches/wake.py``. Benches share no results, so each
measures its own inputs at the corner on the same netlists. The figures below
come from the clean-clone CI run (``.ci/run``) of commit e8cc32b, "CI e8cc32b",
with the thirteen-unit filter and the pump whose sources run from en_osc. The
clean-clone CI run of 1c366ad gave the same figures. "Extracted" marks a run in
which the drawn cml2cmos and tspc_div2 are simulated from their extracted
netlists and every other block is its schematic, and "model" the phase-domain
model in ``model/`` on inputs measured at the corner.

Closed loop on transistors
--------------------------

The specification asks for the whole loop on transistors from a phase step
until it settles. The whole transistor deck takes about 2.5 s of CPU for each
simulated nanosecond, and 1.2 us after the 0.5 ns step its error still moved
0.14 to 0.16 ps a cycle (loop bench, ``signoff sim`` runs on 9ecc125), so a
corner would need far more than 30 minutes. The loop bench therefore runs the
split run that the specification allows in its place, and each figure's name
gives its run.

=================================================  ==============================================  ==========================================
Run                                                Deck                                            Figures
=================================================  ==============================================  ==========================================
settling run (``settling_`` figures,               oscillator and dividers behavioural             settled and zero-charge error, slope over
model_error_pct)                                   (``spice/behavioural/``), the rest on           the last 20 cycles (row loop_settled), the
                                                   transistors, 2.5 us from the 0.5 ns step        model's agreement (row model_agreement)
                                                   at a 100 ps step
transistor run (lock_error_ps,                     every analog block on transistors at 50         error, count and correction of ten judged
transistor_cycles_ok, ripple_mv)                   points a tank cycle, started in lock            cycles (rows lock_tt, lock, lock_tt_cycles,
                                                                                                   lock_cycles), 6.4 GHz ripple
=================================================  ==============================================  ==========================================

The bench first picks the band with the search's rule from short runs of the
analog top and places the lock voltage from band runs with the pump idle. As
the tank starts, the varactors' wells take a charge that lifts vctrl and the
varactor row by about 35 mV, which leaks into C1 through R in about 24 ns. A
60 ns run from the plain preset measures that step, every later run starts
low by it, and a secant through two runs places vctrl (design review R28).

The behavioural oscillator is fitted to the placed band run (its frequency at
the placed vctrl and the secant's Kvco), and the divider's edge to fb's 10 to
90% rise in the same run, because a slower fb edge delays the detector's
receiver and moves the settled error. The transistor deck's tank runs a little
faster than that fit, so short first-edge runs count the tank from 3 to 4.5 ns
against the placed band run and move the presets to the transistor deck's own
lock. The transistor run then starts on the last part of the filter's C1
tail, with the reference placed 2.5 ps past the settling run's zero-charge
error and vfilt above vctrl by the pump's mean current across R, so that each
judged cycle carries a correction that can be read. Cycles within 1.4 start-up
time constants of the tank's start are skipped, and the next ten are judged.
A judged cycle is good when it shows 32 tank cycles and a correction of the
sign that opposes the error. In the table the transistor run is extracted, the
settling run is schematic with the behavioural oscillator and dividers, and
the model's rows come from the model.

==========================================================  ======  ======  ======
Figure (CI e8cc32b)                                         tt      ss      ff
==========================================================  ======  ======  ======
band chosen by the search rule                              8       10      5
lock voltage, V                                             0.9219  0.9012  1.0013
fb rise time in the start run, ps                           43.9    53.8    37.6
settling run: error at the end, ps                          7.97    8.01    11.75
settling run: zero-charge error, ps                         8.09    8.64    11.74
settling run: slope over the last 20 cycles, ps a cycle     0.0024  0.0128  0.0015
settling run: undershoot after the step, ps                 -86.9   -80.9   -86.2
model: undershoot after the same step, ps                   -70.6   -57.3   -83.2
model against the settling run, % of the step               9.78    10.20   2.48
transistor deck's own lock against the placed run, MHz      1.233   0.546   0.986
transistor run: error at its start, ps                      10.59   11.14   14.24
transistor run: worst error of the ten judged cycles, ps    13.01   3.32    11.95
transistor run: error at the detector core, ps              13.63   5.61    12.99
transistor run: slope over the judged cycles, ps a cycle    -0.52   +0.24   -0.61
transistor run: good cycles of ten                          10      10      10
transistor run: 6.4 GHz ripple at the pump node, mV pp      1.22    0.66    2.03
CPU of the whole bench, s                                   1218    1095    1367
==========================================================  ======  ======  ======

Note the split run's limits. A loop that rests on its static error carries
almost no net charge a cycle, so a correction of the right sign shows only
while the error still moves toward that point, and the judged cycles are
placed on the C1 tail for that reason. The whole transistor deck can start
its tank in one of two states 1 to 2 MHz apart, and a change of a preset by
10 uV can switch between them (open item loop-start-states). The transistor
run's error still moves by 0.24 to 0.61 ps a cycle over its judged cycles.
The settling run's oscillator and dividers are behavioural, so the model is
compared with that run, not with the whole transistor deck.

Whole transistor run
~~~~~~~~~~~~~~~~~~~~

``make loop-full`` (``CORNER=ff`` for another corner) runs the whole
transistor deck from the step outside CI and draws ``doc/plots/lock_tt.png``.
Its last figures come from ``signoff sim`` runs of the loop bench with
``--run full`` on 9ecc125, before the split run and with the earlier filter
(zero at 310 kHz):

==========================================================  ======  ======  ======
Figure (loop 9ecc125, extracted)                            tt      ss      ff
==========================================================  ======  ======  ======
start offset from 3.2 GHz, MHz                              +0.009  -0.041  -0.186
error at the pins, worst of the last 20 cycles, ps          4.26    2.45    9.76
slope over the last 20 cycles, ps a cycle                   0.159   0.163   0.139
good cycles of the last 10                                  10      10      0
model against transistors, % of the step                    4.40    5.40    5.63
CPU, s                                                      3437    3316    3569
==========================================================  ======  ======  ======

The loop settled within 10 ps at every corner, but at ff the error still grew
by 0.14 ps a cycle toward the offset of the detector and pump, so each of the
last ten cycles carried charge of the error's sign and none counted as good.

Loop gain near lock
-------------------

The loop's small-signal gain is the slope of the pump's charge against phase
error at the zero-charge point, and the model takes it for the bandwidth, the
margin and the noise transfer (design review R27). The pfd bench prints that
slope over the pump's static current for row pump_gain, with its comparisons
10 ns apart as in the loop. The short gain bench runs the model's open-loop
functions for rows loop_gain_bw and loop_gain_pm, at which the planted fault
c1_unit_on_vctrl is aimed.

====================================================================  ======  ======  ======
Figure (CI e8cc32b)                                                   tt      ss      ff
====================================================================  ======  ======  ======
pump's static current at the lock point, uA (schematic)               201.1   159.5   252.6
slope at the zero-charge point, single comparisons, uA (schematic)    189.2   147.8   239.2
slope over the static current, comparisons every 10 ns (pump_gain)    0.850   0.831   0.868
open-loop crossover, MHz (model, loop_gain_bw)                        2.28    2.22    2.08
phase margin, deg (model, loop_gain_pm)                               55.7    56.9    54.1
gain bench CPU, s                                                     116     114     134
====================================================================  ======  ======  ======

Single comparisons and comparisons in a row give different slopes, because
the pump still moves charge a few nanoseconds after each comparison, so row
pump_gain is open at tt and ss (Design failures, Pump gain of the
transmission-gate pump). The model takes the single comparisons' slope.

Model
-----

The model bench measures every block at the corner and runs the model: the
band table at -40, 27 and 125 C moved by the settled tank's drift, the pump's
currents and gain, the filter, the control port, the detector, the start
times, the dividers' restart phase and the noise sources. At each temperature
it counts the band search's trials, code 0 and one 7-point curve from rail to
rail, and fits the other bands from them. Wakes and ramps run from every band
that the search can keep at each temperature end, because a count at the keep
limit reads either way. The ramps run as 0.25 C stairs while the loop is
locked. Jitter and phase noise are estimates from the impulse sensitivity
function and .noise, because ngspice has no periodic noise analysis.

==============================================================  ======================  ======================  ======================
Figure (CI e8cc32b, model)                                      tt                      ss                      ff
==============================================================  ======================  ======================  ======================
open-loop crossover at the lock point, MHz (bandwidth)          2.28                    2.22                    2.08
closed-loop -3 dB point, MHz                                    3.99                    3.86                    3.60
phase margin at the lock point, deg (phase_margin)              55.7                    56.9                    54.1
crossover over the reachable lock points, MHz                   1.99 to 2.49            1.65 to 2.22            1.71 to 2.58
lowest margin over the reachable lock points, deg               54.4                    56.9                    51.8
Kvco at the lock point, MHz/V                                   336                     350                     284
b = C1/C2 with the row and port                                 19.0                    23.2                    14.6
third pole, MHz                                                 39.8                    39.6                    37.9
jitter 10 kHz to 50 MHz, ps rms (estimate)                      0.365                   0.489                   0.348
jitter of oscillator, pump, filter, edges, ps                   0.069, 0.302,           0.102, 0.407,           0.211, 0.237,
                                                                0.188, 0.042            0.243, 0.059            0.139, 0.030
oscillator phase noise at 1 MHz, dBc/Hz (estimate)              -119.3                  -116.8                  -108.4
cold start to lock under 20 ps, us                              13.09                   13.45                   13.43
wake to lock under 20 ps, worst case, us                        2.12                    2.58                    1.52
dividers' restart latency, ns                                   10.18                   10.48                   9.97
oscillator start from en, ns                                    19.8                    34.4                    13.1
lock drops and band changes on the ramps                        0 and 0                 0 and 0                 0 and 0
CPU, s                                                          423                     395                     493
==============================================================  ======================  ======================  ======================

The worst wake at ss is band 1011, which the search can keep at 125 C, woken at
-40 C, whose lock point lies 125 mV below mid-rail. Once the control reaches
the lock point, the C1 tail (R C1 of 0.56 us at ss) sets the rest of the time.
The phase noise by source at tt is in ``doc/plots/phase_noise.png``
(``scripts/plot_noise.py``, from the table the model bench wrote in the same
run).

The model is held to the transistors only through row model_agreement against
the settling run. Its band table, pump gain and noise sources are measured at
each corner, but the ramps and the cold start are not run on transistors.

Wake
----

The wake bench runs the first 300 ns after the dividers' release with every
analog block on transistors. It picks its band with the search's rule, starts
every node from the last point of a 1 us run of the standby state, drives
en_div, preset and en_cp from 200 ohm sources in the logic's order (en_div
0.3 ns after a reference edge, preset released and the pump enabled one cycle
later), and starts the tank with a kick 40 ns before the release in place of
the 32-cycle wait. It prints how far vctrl departs from its preset (row
wake_excursion) and how high up and dn rise while en_div is low.

=============================================================  ======  ======  ======
Figure (CI e8cc32b, extracted)                                 tt      ss      ff
=============================================================  ======  ======  ======
largest departure of vctrl from its preset, mV (340 mV)        84.1    162.1   120.5
CPU, s                                                         664     601     700
=============================================================  ======  ======  ======

The detector's clear holds at every corner. The excursion depends on the tank's
phase at the release by tens of millivolts (Design failures, Wake bench held by
its window), and the kick stands in for the oscillator's own start, whose time
the vco bench measures (row vco_start).

Not covered
-----------

No run simulates the routed control logic with the analog top, because the
logic bench closes the RTL around the model's plant. No bench yet reads the
oscillator's device voltages (row vco_stress, design review R34). The pump bench measures the
static offset with the oscillator off, and the ripple's effect on the offset
is seen only in the closed loop. Power is measured at tt alone. The crossings
of the specification's ranges were run once outside CI (Corner crossings
document), before the present pump, detector and filter.
