Design failures
===============

Each failure met while designing Gopril is kept here with its cause and its
fix, so that it is not met again. Figures come from ngspice runs of the
schematics with the SKY130 models, in the bench or run that each note names,
unless the note marks them as model or extracted figures. "CI" before a commit
is the clean-clone CI run (``.ci/run``) of that commit, a ``signoff sim`` run
runs one bench through the sign-off tool, and a design run is an ngspice run
of a bench's deck, or of a changed copy of it, outside sign-off. The rows that
are still open stand in the open list with their best figures.

Simulator and kit hazards
-------------------------

=====================================  ==============================================================
Hazard                                 What it did, and what is done
=====================================  ==============================================================
``mult`` on the kit's 1.8 V devices    reaches only the mismatch terms, so ``mult=4`` ran as one unit
                                       (1.4 uA bias). Multiple devices are repeated instances.
model bin by total width               six 3 um pfet fingers as w=18 nf=6 carried 6.5% more current.
                                       Merged fingers keep their width and take m and mult. Note that
                                       the schematics write w=18 nf=6.
trapezoidal ringing                    about 1% on the bias PMOS gate line. The bias bench sets
                                       ``xmu=0.4``.
pfet bin with negative pclm            W = 0.42 um, L of 8 to 20 um, at ss. The pull-up uses 4 um.
cosh overflow in cap_var_lvt           gmin stepping on the floating vctrl stops ngspice. A tap diode
                                       gives vctrl 1 pA of DC path, the leak bench uses KLU and
                                       rshunt=1e12, and node sets.
rshunt of 10 Gohm                      loads the varactor model, 9% fast at half the amplitude.
noiseless symmetric tank               never starts. outp has 2 fF more wire than outn.
transient after another                starts off the DC solution (band 7 read 3091.3 against 3072.1
                                       MHz, kvco_mhz_v 463.2 against 344.7). Every run is reset.
``.spiceinit`` left out                offsets up to 12 ps off, and ``set`` values kept four digits.
                                       Set ``SPICE_USERINIT_DIR`` to a ``signoff sim`` run's folder.
``.if`` in a deck                      ngspice 45 stops on the kit's model cards. Split decks.
mismatch draws                         follow device order, so split decks keep the order.
.noise                                 rejects list sweeps, needs an AC source, and a save list
                                       limits every later analysis of the run.
``signoff extract``                    writes the cell's set netlist in place of Magic's.
                                       ``make extracted`` empties the [vars] netlists first.
cocotb                                 ends a test's tasks with it and ignores PYTHONPATH. Each case
                                       starts its clock, and the bench sets sys.path.
=====================================  ==============================================================

The figures in this table come from design runs.

Bias and oscillator
-------------------

Start-up held the core at 1 uA
   The start-up device tied the PMOS gate line to the NMOS bias node and held
   a 1 uA state on a 100 us supply ramp at ss and -40 C. It now pulls the PMOS
   gate line to vss, so the sense node always trips (row bias_start_slow).

No start at the slow corner
   A common-gate bias from a copy of the bias current across a resistor fell
   to 0.83 V at ss, 1.71 V and 125 C, and the tank never started, and a PMOS
   source at the centre tap collapsed the tap to 0.7 V. An NMOS tail mirrored
   237:1 from vb, always biased, and a vdd divider for the common-gate bias,
   switched by en, give a small-signal loop gain of 2.4 there.

Gate drive of the pair
   DC-coupled gates on node m needed a 1.7 to 1.8 V cascode bias, and gates
   biased from vb pulled it from 0.77 to 0.43 V at start-up. The gates are
   AC-coupled from the opposite tank node with about 0.6 of the swing (a third
   gave a loop gain of 0.8 at ss and 125 C) and biased from the vdd divider.

Coil and varactor units
   The coil's halves were dotted alike, 0.67 nH differential instead of 2 nH,
   and one is reversed. cap_var_lvt of l = 0.5 um has a Q of 2 to 7 at
   3.2 GHz, so the units are 1 um by 0.25 um (Q of 7 to 17).

Detector and pump
-----------------

Pump currents off their design
   The reference PMOS (4 by 4 um) could not carry 25 uA inside the amplifier's
   range, so the pump gave 147 uA, and a sink of 8 um fingers against a 4 um
   replica put up and down 6.4% apart. It is 8 by 1 um, and equal fingers
   bring the mismatch under 0.5% at tt.

Reset overlap and charge kicks
   Delay inverters in the reset path made the overlap 480 ps, now about
   200 ps. Both steering switches were half off at the crossing and kicked
   -380 and +150 uA into vctrl, and skewed drivers that turn the next switch
   on first cut that to -128 and +70 uA.

pwin timing
   A pwin pulse from the complementary outputs, 40 to 50 ps at lock, was too
   short, so it is taken from q through small inverters on both sides (one in
   the up path alone moved the offset by 5 ps). pwin then rose at 560 to
   614 ps at ss with 40 ps of skew (pfd bench), and a 12 kohm and 10 fF RC,
   NOR stacks in both orders and a faster latch give 183.1 to 410.0 ps.

Lean detector
   The first detector, a dynamic arm-and-evaluate design, was replaced by the
   tristate NAND detector (design review R15). Its offset grew towards the
   window ends with the reset overlap (12.1 ps at ss, pump bench).

Static error of the transistor loop
   The first transistor loop settled with fb 36.5 ps ahead at tt (loop bench).
   The top's 6 fF of routing on up, upb, dn and dnb moved the zero-charge
   point by about 19.5 ps through weak drivers (design runs). The drivers are
   2.5 times stronger, and the pump bench carries the routing and div8's fb
   driver.

Offset beyond 10 ps at ss
   pump_offset at ss reached 13.06 ps (pump bench), from a detector state
   active at the operating point and a 168 ps reset delay. Both states are set
   idle by .ic, and a two-inverter delay (92 ps at tt) and a 2.4 um upb
   pull-down gave 6.75 ps, before the states were buffered.

Buffer and dividers
-------------------

Duty cycle drifted over temperature
   A skewed TSPC output inverter drifted 4.5% (44.5% at ss and -40 C). The
   output is resampled on the falling clock by an 8 um PMOS (6 um left 59%)
   and driven by a balanced inverter.

Weak gates at the slow corner
   At 4.2 GHz and ss the clock-gate NAND's pulses never fell below 0.37 V (its
   PMOS is 6 um), and an NMOS pass gate on the tail's mirror left the chain
   dead at 3.0 GHz at ss and -40 C (en now opens the diode and tail switches).

Ring oscillation in cml2cmos
   Self-bias feedback from the output made a 2 GHz ring with no input. The
   feedback is local to the first inverter.

Ideal current source in the divider bench
   An ideal 20 uA source drove ib to 214 V during the supply ramp and inflated
   power and fmax. The bench feeds ib from a PMOS mirror.

fb driver too weak for its route
   One 2/1 um inverter gave fb a 157 ps rise into 25 fF (design run of div8
   and the detector at tt), and the receivers' delay moved with it. A tapered
   three-stage driver gives 41 ps up and 33 ps down.

Divider phase after a wake
   div8 held its count while disabled, so fb came back at any phase and a wake
   read 3.85 us at ss (model, design run of the model bench). Pull devices
   preset the count to 4, so fb first rises 9.77 to 10.78 ns after the release
   (design runs of the restart deck over 16 tank phases).

Drawn cells
-----------

These are ``signoff sim`` design runs of the prescaler and div benches with the
named cell extracted.

Slips found by DRC and LVS
   LVS found nfet gates open where the script wired to the wrong finger's
   contact, and DRC found gate contacts near the taps (licon.14, licon.9,
   psdm.5a), short risers, resistors near n-diffusion, n-well islands and a
   metal2 pad shorting en to vdd. The loads use the kit's 0.69 um high-poly
   width, and the output MIM is 5.75 x 8.45 um to keep its spacing.

Precharge of b unfinished at ss and -40 C
   The extracted tspc_div2 divided only to 3.6 GHz there, against 4.25 GHz on
   the schematic, because b reached 1.1 V in ck's short low phase. xmp1 to
   xmp3 are 3 um, the clock gate is wider, and xmn2 and xmn3 are 3 um to mend
   a race in the c stage at ss and 125 C.

Duty cycle taken by the wiring
   The extracted qx and q wiring took clk_phy to 45.1% at ss and -40 C (div
   bench). xmqn is 2.5 um, which gives 47.0%.

First buffer drawing at 2.925 GHz
   Local-interconnect loops on the gate fingers put 13 fF on x0 (2.925 GHz at
   ss and -40 C). Poly straps, a self-biased inverter three times its first
   size, loads of about 1.7 kohm and the ib wire on the cell's axis mend it.

Drawn cells sized apart
   Each cell read 4.05 GHz or more beside the other's schematic, but joined
   they read 3.49 GHz at ss. The buffer's drivers are wider (xmd1p 9 um,
   xmd1n 3 um, xmd2p 6.75 um), and the pair reads 4.0 GHz at ss and -40 C.

Bisection passed above a failure
   At ss and 125 C the divider failed from 4.20 to 4.45 GHz but passed at
   4.5 GHz. The prescaler bench climbs from 3.6 GHz in 0.4 GHz steps to the
   first failure and halves the gap twice, which reads 4.1 GHz there.

Every finger simulated alone
   Magic gives every finger as a device, and ``scripts/reduce_extracted.py``
   merges parallel fingers of one size (``make extracted``). Two vco bench runs
   took 784 s of CPU with Magic's netlist and 514 s merged, with the same
   figures.

Control port, leakage and filter
--------------------------------

Leakage read during the amplitude settle
   The leak bench read 44.6 nA at tt and -40 C from 60 ns after a step,
   because the varactors' charge follows the amplitude for 25 to 40 ns. It
   averages from 200 ns (180 ns at the low point, where 140 ns read -0.40 nA
   at ss and 125 C). The high point still wanders by about 3 nA with its
   window, also without the pump.

Third pole and C2
   The varactor wells put 59 mV peak to peak of second harmonic on vctrl at tt
   (design run, design review R26). A third pole at the varactor row brings it
   under 1 mV, and C2 of 0.70 pF in place of 0.5 pF cut the leak bench's worst
   from 2.07 to 1.55 mV at ff and -40 C.

Low gain at the span ends
   With 0.77 pF coupling MIMs the local Kvco within 56 MHz of mid-rail fell to
   121 MHz/V at ff and -40 C (port_design bench). 1.2 pF MIMs on all three
   slices lift the lowest to 195 MHz/V.

Ripple at the pump's node
-------------------------

Two measures of one ripple
   The loop bench's ripple_mv is the 6.4 GHz component's peak to peak, and the
   leak bench's (row pump_ripple) its amplitude. The leak deck read 2.50 mV
   measured the loop bench's way where the bench reports 1.26 mV (design runs
   at ff and -40 C).

Third pole's resistor raised to 3.3 kohm
   R3 of 3.3 kohm cut the loop's ripple at ff from 2.93 mV (CI 6c38c41) to
   1.77 mV peak to peak (runs on c90e29d), but the model's margin over the
   lock points that drift reaches fell to 48.66 degrees at ff, under design
   review R24's 50.

Third pole kept at 2.0 kohm
   R26's 2 mV target is an amplitude, and 2.93 mV peak to peak is 1.47 mV, so
   R3 went back to 2.0 kohm (filter of 0b7635f).

Wake from a far lock point
--------------------------

Wake past 3 us
   C1 = 80 pF and R = 8.1 kohm gave a wake of 3.34 us at ss (model, design run
   of the model bench), and 60 pF with 8.5 kohm 2.35 us (model, CI 29ad89a).
   The later detector read 3.21 us (model bench on c569f14) from band 1011
   chosen at 125 C and woken at -40 C, set mostly by the C1 tail (R C1 of
   0.68 us), and a shorter oscillator wait gave only 3.01 us (model).

Twelve C1 units and R 15% lower
   48 pF and 7.2 kohm gave wakes of 1.24 to 2.21 us (model bench runs on
   9a80023 and 6b19cc8), but model/loop_design.py left 1.37 MHz at the high
   span end at ss and -40 C, under 1.5 MHz.

Thirteen C1 units and R of 8.1 kohm
   8.1 kohm is the least R that keeps that span end at 1.5 MHz. Thirteen units
   gave wake_lock 2.68, 2.04 and 1.56 us at ss, tt and ff, with 50.7 degrees at
   worst (model bench runs on 961b124, 9a477eb and 5faf060), and were built.

Wakes and ramps from one band at each end
   At 125 C band 1010 counts 257.74, at the keep limit, so the RTL kept it
   while the model kept 1001. The model bench runs wakes and ramps from every
   band the search can keep, and CI e8cc32b read 2.58 us at worst (model).

Model and noise estimate
------------------------

Band table counted early
   A stepped vctrl crept for over 38 ns, and a table counted from 4.5 ns read
   band 8 1.8 MHz above its frequency from 40 ns (``signoff sim`` design run
   at tt). Each point runs from its own operating point with a kick, seven
   points a curve (three gave 215 to 227 MHz/V against 262 to 268), and a
   50 ns run at each temperature gives the drift that moves every point.

Typed-in values from design runs
   Design runs gave a down current of 209.9 against 199.5 uA, and
   model/loop_design.py used gains from runs on 9a80023 (182.4 against
   173.1 uA at ss). The typical parameters are a model bench run kept as a
   case file, and the port_design bench writes design_points.json.

Model against the transistor step
   The first joined CI run missed the transistors by 26.3 to 34.2% (row
   model_agreement). The model dropped the down pulse before the reference
   edge, took the pump's current for its charge and started from 500 ps, not
   565 ps. With the three mended it read 16.8% at tt.

Band table past the window
   A straight line past the window missed a rail-to-rail run of band 8 by 57
   and 49 MHz at 0 and 1.8 V (design run at tt). A spline through seven points
   follows it within 0.5 MHz in the window and 2.5 MHz to the rails.

Kvco at the lock point
   The plant can lock on another band than the searched one, and Kvco came
   from a 0.15 V segment. It is the spline's slope at the lock point, 284.1
   MHz/V at ff (``signoff sim`` run on f8be5fa) against 268.3 in CI 6c38c41.

Pump flicker weighted like white noise
   Weighting the pump's flicker noise by the on-time gave 0.742 ps of jitter
   at tt. Slow noise passes as the duty cycle squared, and the estimate is
   0.37 ps (model, design run of the model bench at tt).

Pushing formula and kick phases
   The pushing formula was dimensionally wrong (now Gamma_dc = 2 pi q_max
   df/dI, with a test), and at ff the kicks landed on three phases (Gamma_rms
   0.50). Kicks are spaced by the measured period, and a gap over 60 degrees
   is refused.

Control logic
-------------

Pump enabled on the dividers' release
   en_div and en_cp rose together, and the detector, armed through standby,
   put about 2 pC into the filter (model, design review R30). The pump is
   enabled and preset released one cycle after the release.

Logic bench on the first loop's filter
   The plant held the first loop's filter, a loop about 1.5 times faster
   (design review R29). Its parameters are a model bench run at tt, and a test
   compares their filter with the netlist.

Slow corner at the wrong temperature
   At 1.60 V the cells are slower cold, so the 100 C view gave 0.52 ns of setup
   slack where the -40 C view gave -1.29 ns on the same database. The slow
   corner is the -40 C view.

Adders, routing shorts and metal fill
   The kit's full adders took 9.3 ns of the 10 ns period, so ABC maps the
   adders (1.729 ns of routed slack). At 40% utilization routing kept 19 met1
   shorts and at 35%, with that change, none, so the utilization alone is not
   shown to be the fix. ``USE_FILL`` wrote layers that the kit's KLayout table
   does not list, and it is off.

Ramp case on the logic
----------------------

Band chosen at 125 C
   The ramp case failed from 125 C, where the logic kept band 1010 and the
   model 1001. The search allows both, so the model's ramp starts from the
   logic's band.

Lock held outside the window
   On a copy with six times the drift (a deliberate test bug, not kept) vctrl
   fell to 0.325 V with ``lock`` asserted. The case counts a window exit as a
   drop, as the model does.

Unbounded run and the model's lol rule
   A ramp that lost lock early would run 1.65 million cycles, so it stops 2000
   cycles after the first drop. The model cleared ``lol`` after a search, and
   now keeps it until it is written clear, as the logic does.

Loop gain near lock
-------------------

Bandwidth and margin from the static current
   The slope at the zero-charge point was 370 against 200 uA of current at tt,
   so the true crossover was 3.94 MHz and the margin 42.6 degrees (gain bench,
   model, ``signoff sim`` runs). The model takes the slope (design review
   R27), from a 2 ps sweep to 6 ps either side, and the C1 fault is aimed at
   the short gain bench, not the model bench.

Charge tolerance in the detector decks
   Under the default chgtol of 10 fC a 4 ps step's 0.65 fC carried up to
   0.2 fC of error, and gain_ratio read 0.7936 at ss and 27 C (pfd bench).
   Both decks set 1 fC, the pfd bench refuses a looser one, and the ratio read
   0.9369 to 0.9817 with the gate-switched pump (``signoff sim`` runs).

Width difference 1.8 times the error
   On plain capacitors the up and down pulses differed by 1.7 to 2.1 times the
   error (detector-alone design deck, tt), because ub and db carried the
   drivers. Each state drives its own buffer and the reset reads them through
   small inverters (slope 1.04 to 1.07). Drivers in the pump instead left
   1.46 (design runs at ss and -40 C).

Pulse width and the offset
   The buffered states moved pump_offset to 8.9, 9.8 and 10.4 ps at tt, ss and
   ff (design runs). 280 ps pulses gave 12.6 ps at tt and 230 ps gave 9.0,
   10.5 and 9.9 ps, so no width meets both ends.

Charge pump
-----------

Gate-switched pump
   The first pump switched its sources by en, and its up current took 207 to
   300 ns to settle (pump_wake bench), so wake_excursion read 248.9, 449.0 and
   354.6 mV at tt, ss and ff, with pump_offset 10.50, 10.91 and 14.07 ps and
   pump_gain 0.93 to 1.06 (CI 6c38c41). The pump whose sources run from
   en_osc replaced it (Pump recovery from en).

Buffer out of range at slow and cold
   At ss, 1.71 V and -40 C vbuf sat 160 mV below vctrl at the high point and
   the offset read 35.8 ps (pump bench, design review R31). A 2 by 1 um NMOS
   pair and a 48 um output PMOS bring it within 23 mV and 11.9 ps. A 320 um up
   source instead gave 51.0 ps.

Offset at the low end at slow and cold
   The low point then read 12.3 ps there, with up 1.5 to 2.4% below down. An
   up replica 1.5% narrower gives 9.42 ps, and up exceeds down by 2.0% at ff.

Reference loop ringing at slow and cold
   With ss devices at -40 C the reference loop rang near 11 MHz for 397 ns
   (pump_wake bench). xcgr of 0.8 pF settles it in 18.4 ns.

Mismatch samples at ss_cold
   One of eight samples stopped with a time step too small in the varactor.
   After the buffer change all eight ran (``signoff sim`` of the crossings
   configuration on b78184b), with spur_mismatch at -72.13 dBc and an offset
   of 29.96 ps in sample 4, which no row holds.

Offset after the buffered states
--------------------------------

These are design runs of the pump bench's offset decks, which gave the CI
3ab4e89 figures to four digits. "ss at -40 C" is row pump_offset_cold.

Spread over process and temperature
   The worst points read -10.4, -11.0 and -14.0 ps at tt, ss and ff and +8.0
   ps at ss and -40 C, with up 1.5 to 2.0% above down at ff. To meet 10 ps ff
   needs at least +4 ps while ss at -40 C takes at most +2 ps.

Detector sizes tried
   The shifts are the high point's in one run near the zero-charge point.
   Every change shifts ss at -40 C 1.5 to 1.7 times as far as ff, where the
   rows need 0.75 or less, so the spread must come down in the pump.

   ====================================  ========  ===========
   Change                                ff, ps    ss, -40 C
   ====================================  ========  ===========
   1.26 um dn pull-down                  +4.7      +4.6
   3.6 um upb pull-down                  about -4  about -8
   6.3 um up pull-down                   +10.8     +18.1
   2.1 um dnb pull-up                    +7.6      +11.3
   0.84 um dn pull-down                  +4.7      +7.0
   1.05 um reference receiver NMOS       +9.5      +15.3
   9.45 um upb pull-up                   -0.2      +0.3
   up replica 1.8% wider                 +3.7      +7.4
   ====================================  ========  ===========

   A 6.0 um upb with a 0.7 um dn pull-down moved ff the wrong way. The first
   two together were kept (-14.1 ps at ff, +4.5 ps at ss and -40 C), and
   ``signoff sim`` runs on b88518a gave the same.

Pump recovery from en
---------------------

These are design runs of the pump_wake bench and of the pump bench's offset
with ss devices at -40 C (8.02 ps at the high point for the pump of c569f14),
unless a ``signoff sim`` run is named.

Drain switches
   Biased sources with drain switches settled in 40 to 53 ns, after an 80 mV
   kick on vbp, and the offset rose to 25.3, 21.3 and 18.1 ps with 240, 140
   and 80 um switches. Kick cancellers gave 20.6 to 46.0 ns. Neither was kept.

Sources left on in preset
   With the sources always on, a pulse while en was low moved vctrl by 279 mV
   at tt through the preset switch, so the paths to vctrl must be cut.

Enable switches of one type
   One-type enable switches with bypasses to vbuf settled in 0.7 to 1.5 ns
   but moved the offset points to 9.59, 9.39 and 13.72 ps, as a PMOS barely
   conducts at the low end and an NMOS at the high end. A bypass breaking
   early kicked vbp by 35 mV, so each path is made before its bypass breaks.

Enable switches as transmission gates
   Gates of 180 and 40 um up and 24 and 48 um down settled in 0.78 to 1.61 ns,
   and the pump bench read 9.66 ps at tt, but with the sources running
   through standby the power bench read 0.859 mW there against 0.440 mW
   (``signoff sim`` runs).

Wake deck stopped on the varactor model
   The wake deck's operating point hit the cosh overflow, which a .nodeset on
   vctrl, vfilt and the row mended until the transmission-gate pump came. The
   deck now starts from the end of a 1 us run of the standby state.

Sources started by en_osc
   en_source runs the sources from en_osc, 320 ns before en_cp, which only
   closes the gates, and the sources are off in standby (0.415 mW at tt,
   power bench). Settling within 2% after en reads below (``signoff sim``
   runs). The down current's 16.37 ns at ss is not traced.

   ============  ============  ===============  =================
   Corner        Up, cold, ns  Up, running, ns  Down, running, ns
   ============  ============  ===============  =================
   tt            212.1         1.34             1.00
   ss            188.6         1.09             16.37
   ff            208.6         1.14             0.98
   ss at -40 C   294.8         1.02             1.69
   ============  ============  ===============  =================

   wake_excursion then read 84.08, 162.11 and 120.53 mV, and pump_offset
   9.29, 9.22 and 13.10 ps at tt, ss and ff and 8.85 ps at ss and -40 C
   (``signoff sim`` runs).

Transmission-gate pump
----------------------

Pump gain of the transmission-gate pump
   The pfd bench read 0.7346, 0.6814 and 0.7744 at tt, ss and ff with its error
   stepped every 5 ns (``signoff sim`` runs on dae3e5f), because each step's
   charge ran into the next window. At the loop's 10 ns it read 0.8498, 0.8306
   and 0.868, under 0.85 at tt and ss, while the gain bench's single
   comparisons gave 0.94, 0.93 and 0.95. The row stands open.

Charge held on the enable switches
   The gates put 608 fF on the pump's output, against 75 fF before (AC design
   deck, tt), and 12.6% of a 4 ps step's charge was still there at the
   window's end and reached the filter in the next two windows (design deck).

Narrower enable switches
   Gates cut to 286 fF gave pump_gain 0.9198, 0.9216 and 0.9155, but 14.22 ps
   of offset at ff and a spur of -62.12 dBc at ss (``signoff sim`` runs on
   935f719).

Narrowed gates in the closed loop
   In CI a5b60fe they counted only 9, 4 and 6 good cycles of ten at tt, ss and
   ff, because the transistor run's start was placed for the wider gates'
   charge. The gates went back (1c366ad), and a narrow-gate pump needs the
   start placed again.

Loop bench
----------

Band table from one stepped run
   Stepping the code through all bands in one run read band 8 at 3.26 against
   3.22 GHz, as the bank recharges for about 7 ns. Each trial runs alone.

Tank and detector at the start
   An .ic on the tank gave a singular matrix, so a 5 mA pulse of 100 ps starts
   it. The operating point held dn active, which took vctrl to 0.30 V at the
   first edge (``signoff sim`` design run at tt), so ub, db, d3 and d5 are set
   idle by .ic.

Lock voltage placed from early counts
   Band runs counted 7 to 10 ns after the kick put vctrl 10 to 30 mV off the
   loop's lock (design review R28), because the wells lift vctrl about 35 mV
   as the tank starts. The bench fits that step, starts later runs low by it
   and places vctrl by a secant.

Split loop run
--------------

These are design runs of the split run's decks at tt with the drawn cells
extracted, unless a ``signoff sim`` run is named.

Ripple and reference delay
   The settling run's 100 ps step is too coarse for 6.4 GHz, so ripple_mv
   comes from the transistor run. ref_in crosses mid-rail 65 ps after its
   source starts, so the source starts early by the delay the settling run
   measures.

Slow fb edge in the behavioural divider
   A 129 ps fb edge left the settling run 21.8 ps ahead (``signoff sim`` run at
   tt). The edge is fitted to fb's rise in the placement's run.

Tank start in the judged cycles at ss
   The first judged cycles carried the wells' start-up charge, and lock_cycles
   read 8 (``signoff sim`` run at ss). The skip lasts at least the fitted time
   constant.

Transistor lock point away from the settling run's at ss
   CI 6c38c41 counted 9 of 10 at ss, as the whole deck's lock lay about 5 ps
   further out. The records of lock_cycles are the whole run on 9ecc125 (0 of
   10 at ff), the split run on 92aab05 (10 of 10) and this run.

Transistor run started at rest
   At rest a cycle carries no net charge, so the run starts on the C1 tail,
   2.5 ps past the settling run's zero-charge error, and judges from 1.4 time
   constants. On 0e580d9 it counted 10 of 10 with lock_error_ps 18.48, 17.48
   and 19.30 ps at tt, ss and ff (``signoff sim`` runs), and a start with
   vfilt on the placed preset counted 5 of 10 at ff.

Two starts of the transistor deck
   The tank starts in one of two states 1.1 to 1.8 MHz apart that last the
   run, and 10 uV on a preset switches them (design runs on 0b7635f). The
   first-edge runs use the transistor run's exact presets and count from 3 to
   4.5 ns against the placed band run.

Bench time
----------

The table gives each bench's CPU a corner now. The benches without a CI
figure come from ``signoff sim`` runs on the shared machine, whose load moves
a run by up to half. The pfd figures are at tt, ss at -40 C and ff at 125 C,
and the leak, vco and div figures at tt and ff at -40 C and ss at 125 C. CI
e8cc32b took 34 minutes and 219.9 CPU-minutes and CI 1c366ad 29 minutes and
197.8, against 30 and 180 (open item ci-time).

=======  ===========================================  ======================  ==========================
Bench    What it runs                                 tt, ss and ff, s        Run
=======  ===========================================  ======================  ==========================
loop     placement, settling run, ten judged cycles   1218.5, 1095.3, 1367.3  CI e8cc32b
wake     standby run, band runs, 300 ns of wake       664.0, 600.6, 700.1     CI e8cc32b
model    block decks, then the model                  422.8, 395.4, 493.1     CI e8cc32b
gain     the model's open-loop inputs                 116.0, 113.9, 133.7     CI e8cc32b
pump     six small decks, twelve runs                 108.9 to 147.2 a run    CI e8cc32b
pfd      static pumps, comparisons, pwin              60, 58, 57              gate-switched pump
leak     oscillator run, idle pump deck               99, 89, 100             gate-switched pump
vco      start run, 48 band points of 4.75 ns         64, 74, 66              decks after 0b7635f
div      five runs of the 0.2 GHz search              51, 41, 58              decks after 0b7635f
power    30 ns active, 30 ns standby, tt only         85                      pump started by en_osc
port     seven AC sweeps, tt                          2.7                     decks after 0b7635f
logic    29 cases and the reset test                  48                      c865e74
=======  ===========================================  ======================  ==========================

The bias and flow benches and the prescaler configuration have no recorded
CPU time.

Drawn cells slowed every oscillator run
   With the drawn divider as the buffer's load, the spec pass of CI cf5818e
   took 43 minutes. Oscillator decks load the buffer with 16 fF, the extracted
   divider's charge per edge, and the loop decks use KLU.

Wake bench started late in CI
   signoff starts benches in row order, and in CI e8cc32b the wake bench ended
   the spec pass (1683 s). Its row comes first, and CI 1c366ad took 1453 s.

Model bench time, first pass
   One pass took 1194, 1103 and 1178 s (CI 3ab4e89), mostly in two ramps of
   1.65 million cycles. While locked a ramp runs as 0.25 C stairs, and the
   bench on 8e0e012 gave every figure of the run on c569f14.

Model bench time, second pass
   The band table runs one deck a temperature (trials, code 0 and one
   rail-to-rail curve) and fits the other bands, for 238 to 297 s a corner
   (``signoff sim`` runs on 3691153 and 9aa1c75). The en_osc pump and the
   1 fC charge tolerance took back most of that (CI e8cc32b).

Loop bench time
   The placement's first run was cut to 60 ns, its final run dropped and the
   first-edge runs moved beside the settling run, for 834.1 s against 846.3 s
   at ss (``signoff sim`` runs), above the 700 s aimed for.

Wake bench held by its window
   300 ns of every block at 50 points a tank cycle costs about 13 ms a step.
   A release after 20 ns of tank moved the excursion at tt from 251.6 to
   300.9 mV, and device bypass moved an fb edge by 0.35 ps, so neither was
   kept.

Cuts tried and not kept
   Each cut moved a figure that a row reads.

   ==========================================  ====================================
   Cut                                         Effect (run)
   ==========================================  ====================================
   pump comparisons at 20 to 100 ps steps      up to 6 ps of offset (design, tt)
   each error's second comparison              0.96 ps at ss (``signoff sim``)
   leak points 160 ns after their steps        -1.15 nA, unsettled (``signoff sim``)
   detector runs at 40 ps steps                +9.90 to -1.14 ps at tt
   detector window runs at 50 ps steps         margin moved 1.1 ps (design, tt)
   detector reltol 1e-3                        -2.26 to -2.00 fC a comparison
   vco start run under 100 ns                  amplitude still falling (design)
   ==========================================  ====================================
