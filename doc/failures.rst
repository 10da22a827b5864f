Design failures
===============

Each failure met while designing the blocks is kept here with its cause and its
fix, so that it is not met again. Figures come from ngspice runs of the
schematics with the SKY130 models, in the bench or run that each note names,
unless the note marks them as model figures or as extracted.

Bias
----

Start-up held the core at 1 uA
   The start-up device first injected from the PMOS gate line into the NMOS
   bias node. Fully on, it tied the two nodes together and held a 1 uA state on
   a 100 us supply ramp at ss and -40 C, and later in the start from en. The
   injector now pulls the PMOS gate line to vss, which drives the core past its
   operating point so that the sense node always trips. The bias bench's slow
   ramp (row bias_start_slow) guards it.

Mirror ratios came out 1:1
   The kit's nfet_01v8 and pfet_01v8 pass ``mult`` only to their mismatch
   terms, and their transistor line carries no multiplier, so a device with
   ``mult=4`` simulates as one unit without a warning. The first bias run sat at
   1.4 uA. Every multiple device in the project is now a repeated instance.

Trap ringing in the current probes
   Plain trapezoidal integration rang point to point by about 1% on the large
   PMOS gate-line capacitance after settling, and the 2% settling window read
   about 3 us. The bias bench uses ``xmu=0.4`` to damp it.

A pfet bin with negative pclm
   A pfet of W = 0.42 um with L between 8 and 20 um falls in a model bin whose
   channel-length modulation goes negative at ss, which ngspice rejects unless
   its model check is off. The start-up pull-up uses L = 4 um instead.

Oscillator
----------

No start at the slow corner
   The first cut set the common-gate bias as vdd less a tenfold copy of the
   bias current across a resistor. At ss, 1.71 V and 125 C that bias fell to
   0.83 V and starved the common-gate pair, so the tank never started. The core
   current also grew with the swing, because the pair's gates are AC-coupled and
   there is no current source, so a lower resistor that started ss took tt to
   23 mW. The second cut puts an NMOS tail under the cross-coupled pair,
   mirrored 237:1 from vb, and sets the common-gate bias from a divider of vdd.
   The small-signal loop gain is now 2.4 at ss and 125 C.

Gates on node m had too little headroom
   nfet_01v8 at L = 0.15 um has a threshold near 0.7 V, so DC-coupled gates on
   the other side's node m needed a cascode bias of 1.7 to 1.8 V, which a
   1.71 V supply cannot give. The pair's gates are AC-coupled and biased from
   the vb diode.

Coil halves dotted the wrong way
   Both halves of the coil were dotted at the tank nodes, so their mutual
   inductance subtracted and the coil was 0.67 nH differential instead of 2 nH.
   One half is reversed.

Too little loop gain from node m
   Driving the pair's gates from node m, n times the tank swing, gave only twice
   the tank loss in small signal and no sustained oscillation. The gates are
   driven from the opposite tank node.

Varactor model overflow
   The kit's cap_var_lvt evaluates log(cosh()) of its terminal voltage, and
   ngspice stops with "out of range for cosh" when a Newton trial puts tens of
   volts across it. In the whole top vctrl has no DC path (only the pump's
   output and the filter capacitors), so the varactors' internal well nodes
   left the operating-point matrix singular and gmin stepping drove them to
   about 300 V. A 1 um by 1 um reverse-biased tap diode from vss to vctrl gives
   the node a DC path of about 1 pA, and the top now converges with no error at
   a 5 ps step.

Varactor Q
   cap_var_lvt with l = 0.5 um has a Q of only 2 to 7 at 3.2 GHz in the kit
   model. Units of 1 um by 0.25 um give 7 to 17.

No start in a noiseless simulator
   A perfectly symmetric tank never leaves its balanced operating point in
   ngspice. The wire estimate of outp is 2 fF larger than that of outn, as the
   route past the bank is longer, and that is enough to start it from en.

Detector and pump
-----------------

Reference device starved
   The pump's reference PMOS (W = 4 um, L = 4 um) could not carry 25 uA inside
   the amplifier's output range. Its gate sat at 0.05 V and the pump gave
   147 uA. It is now W = 8 um, L = 1 um.

Up and down 6.4% apart
   The output sink had 8 um fingers while its diode and replica had 4 um
   fingers. Equal finger widths brought the mismatch under 0.5% at tt.

Reset overlap of 480 ps
   Delay inverters in the reset path and slow flip-flop gates made the up and
   down overlap 480 ps. The delay stage was removed and the reset NAND widened,
   which gives about 200 ps.

Charge kicks at the switching edges
   Both steering switches were half off at the crossing, so the pump's source
   and sink nodes jumped 0.2 to 0.25 V and put -380 and +150 uA kicks into
   vctrl. The final drivers are skewed so that the next switch turns on first,
   which cuts the kicks to -128 and +70 uA.

pwin stuck at its last value
   The pulse for pwin was taken from the flip-flops' complementary outputs and
   was only 40 to 50 ps wide at lock, too short for the long-channel delay line,
   so pwin kept its last value. The pulse is now taken from q through its own
   small inverters.

Offset moved by an uneven load
   Taking that pulse through one inverter in the up path and one in the down
   path moved the offset by 5 ps. Loading only q, through separate inverters,
   restored it.

Current source at the coil's centre tap
   A PMOS current source into the centre tap collapsed the tap to 0.7 V. The
   AC-coupled gate bias does not follow the tap, so the pair's rectified demand
   exceeded the source and pushed the stack into triode. The current source is
   an NMOS tail under the pair instead.

Enable on the current source
   20 uA cannot slew the tail's 4 pF gate within 100 ns, and a supply-side
   switch kicked the gate through Cgs. The tail stays biased, and en switches
   the divider that sets the common-gate bias.

Pair gates biased straight from vb
   At start-up the rectified gate charge pulled vb from 0.77 V to 0.43 V and
   starved the core. The gates are biased from the low-impedance vdd divider.

Coupling a third of the swing
   The first cut's loop gain was 0.8 at ss and 125 C. About 0.6 of the swing
   (0.8 pF) gives 2.4.

Stale operating point between band-table points
   A second transient in the same ngspice session started from a state that
   was not the DC solution (the tank at -0.84 V), so every later point of the
   table was wrong. The bench resets before each point, and the loop bench runs
   each band in its own ngspice process.

Shunt resistance altered the varactors
   ngspice's rshunt option, tried to help the operating point, also loads the
   internal nodes of the kit's charge-based varactor model. With rshunt of
   10 Gohm the oscillator ran 9% fast at half the amplitude. The loop benches
   use node sets and the vctrl tap diode instead.

Buffer and dividers
-------------------

Duty cycle drifted over temperature
   The TSPC latch output rises two stages after the clock edge and falls one
   stage after it. Skewing the output inverter to correct it drifted 4.5% over
   temperature (44.5% at ss and -40 C). The output is now resampled on the
   falling clock, then driven by a balanced inverter.

Resampling stage too weak
   With a 6 um PMOS the resampling stage could not pull up within the low
   phase at ss and -40 C, and q stopped at 0.12 V with 59% duty. It is 8 um.

Clock gate too weak
   At 4.2 GHz and ss the clock-gate NAND gave 62 ps pulses that never fell
   below 0.37 V. Its PMOS is 6 um and the clock inverter 8/4 um.

Ring oscillation in cml2cmos
   Taking the self-bias feedback from the output made a three-inverter ring
   that ran at about 2 GHz with no input. The feedback is local to the first
   inverter.

Ideal current source in the divider bench
   An ideal 20 uA source into ib drove the port to 214 V during the supply ramp,
   which left the tail gate near 9 V and inflated both power and fmax. The bench
   feeds ib from a PMOS mirror, as the bias block does, and every corner was
   rerun.

Chain dead at 3.0 GHz at ss and -40 C
   An NMOS pass gate on the tail's mirror gate sat at 0.9 V without overdrive,
   so the tail fell to about 0.15 mA. en now opens the diode and tail switches
   instead. The first inverter's 2:1 ratio also left the next 3:1 stage stuck
   low, so both are 3:1 and the pair's gate bias is about 1.4 V.

fb driver too weak for its route
   div8 drove fb from one 2/1 um inverter on an internal node, which gave a
   157 ps rise from 10 to 90% with a long tail into the 25 fF of wire and
   detector input (a design run of div8 and the detector alone at tt, not kept
   as a bench). The input
   receivers' delay moved with that edge. A three-stage driver tapered by about
   2.5 now gives 41 ps up and 33 ps down in the same run.

Divider phase after a wake
   div8 held its count while disabled, so fb's first edge after en_div's
   release came 2.4 ns after it at ff and 5.1 to 5.4 ns after it at tt and ss
   (the model bench's divider restart run), at a phase set by where the count
   had stopped. A wake from any phase of the 10 ns period then read 3.16 us at
   tt and 3.85 us at ss against the 3 us row (model figures, design runs of the
   model bench). Three pull devices in div8 now preset its count to 4 while en
   is low, so fb parks high and first rises on the 8th clk_div4 edge after the
   release: 9.77 to 10.78 ns after it at tt, ss and ff at -40 and 125 C
   (schematic, design runs of the restart deck over 16 tank phases). With the
   release on a reference rising edge, fb returns within about 0.2 to 1.1 ns
   after the next reference edge. The div bench kept div_range and phy_duty
   at every corner with the preset in place.

Drawn cells
-----------

The figures in this section come from the prescaler bench and the div bench
with the named cell extracted from its Magic layout (``signoff sim`` design
runs), unless a note says otherwise.

Two-finger NMOS gates left open
   The kit's generator puts the channel-side contact of a two-finger nfet on
   the right finger. The first tspc_div2 script wired to the left one, so LVS
   found an nfet gate missing on en and on clk and several nets split. The
   local-interconnect wires now land on the right-hand contacts.

Gate contacts too close to the taps
   Magic's full rules flagged licon.14 (pfet gate contacts 0.155 um from the
   n-tap, 0.19 um needed) and licon.9 with psdm.5a (nfet gate contacts 0.16 um
   from the p-tap, 0.235 um needed) in tspc_div2. The tap strips and then the
   device rows were moved apart.

Metal slips after a rail moved
   Moving a rail left the source risers short of it (met1.2), and the redraw
   left li and metal1 notches at the clk wire and the ck via and a clk pin
   0.135 um from the clkb contact. Each was extended or moved until both DRC
   decks were clean.

Precharge of b unfinished at ss and -40 C
   With the schematic's first sizes the extracted tspc_div2 divided only up
   to 3.6 GHz at ss and -40 C, against 4.25 GHz on the schematic. b reached
   only 1.1 V in the short low phase of ck, which follows the buffer's output
   being high about 55% of the time, so c fell slowly and a could not rise.
   The 2.85 fF of b's wiring weighed most: without it fmax read 3.91 GHz. The
   precharge device xmp3 and the sampling stack xmp1 and xmp2 are 3 um, and
   the clock gate's xmgp1 (8 um) and xmcn (6 um) are wider, so that ck falls
   earlier and its low phase grows.

Race in the c stage at ss and 125 C
   After that change fmax at ss and 125 C fell to 4.06 GHz, because c's
   pull-down pulled c low before b had fallen and q came out as runt pulses.
   Widening the b discharge xmn2 and xmn3 from 2 to 3 um raised it. Widening
   xmn4 and xmn5 instead made it worse (4.15 to 4.03 GHz), so they stay 2 um.

Duty cycle taken by the wiring
   The extracted wiring of qx and q took about two points off the duty cycle
   of clk_phy, to 45.1% at ss and -40 C against the 45% row (div bench). The
   output NMOS xmqn is 2.5 um in place of 3 um, which gives 47.0%.

Load resistors at a width the kit does not draw
   The kit draws high-poly resistors only at fixed widths, and a 1 um one
   broke the contact rule at its heads. cml2cmos's loads are the 0.69 um
   device at the length that gives the same resistance.

Output capacitor did not fit
   A 7 x 7 um MIM could not sit below the input capacitor, which needs
   1.34 um to unrelated metal3 and 1.2 um between bottom plates. It is
   5.75 x 8.45 um, still about 103 fF.

First buffer drawing at 2.925 GHz
   The kit's multi-finger transistors contact their gates alternately top and
   bottom, and the first cml2cmos script joined them with local-interconnect
   loops. These put 13 fF on x0 and 5 fF on x1, and the prescaler bench read
   2.925 GHz at ss and -40 C with the buffer extracted. Without the chain's
   wiring it read 4.16 GHz. The gate fingers are now tied by poly straps and
   the n and p rows brought together, so that their gate pads meet in poly.

Self-biased inverter short of gain
   With the cleaner wiring (about 14 fF on x0, 5 fF of it to dp, and 7 fF on
   x1) a doubled first inverter still read 3.6 GHz, with only 0.48 V of swing
   at x0, and larger later stages made it worse. The self-biased inverter is
   three times its first size (xmsbp 18 um, xmsbn 6 um, footer 18 um) and the
   loads rose to about 1.7 kohm.

Asymmetric gate load
   The ib wire ran beside gn's gate loop and gave gn 0.3 fF more than gp. It
   now runs on the cell's axis past both inputs, and gp and gn read 4.21 and
   4.26 fF.

Layout slips in the buffer
   Both DRC decks and LVS found, and the script now avoids: resistor segments
   at the cell's edge closer than 0.785 um to n-type diffusion, facing gate
   pads crowded because the pfet's gate contacts sit 0.045 um further out
   than the nfet's, n-well islands from the generator's own wells under the
   shared well, a footer gate contact near the substrate tap, a metal2 pad
   that shorted en to vdd, and an output source strip that missed the vss
   rail.

Drawn cells sized apart
   Each cell was first sized for its own extracted wiring with the other
   cell as schematic, and each read 4.05 GHz or more at ss and -40 C. Joined,
   both extracted, the prescaler bench read 3.49 GHz at ss at both
   temperature ends. The divider's wider clock gate (xmgp1 8 um) loaded the
   buffer's output, whose driver had been halved to shorten clk's high phase,
   so ck stayed high only about a third of the period and c could not
   discharge. Design runs on the extracted netlists with only device widths
   scaled found the buffer's drivers the cheapest fix. xmd1p is 9 um, xmd1n
   3 um and xmd2p 6.75 um, and the prescaler bench reads 4.0 GHz at ss and
   -40 C and 4.2 GHz at ss and 125 C, both cells extracted.

Drawn cells slowed every oscillator run
   The drawn first divide-by-2 was first placed, with 50 fF of clk_phy, as the
   buffer's load in every bench and model deck that runs the oscillator. In
   the clean-clone CI run of cf5818e the vco bench took 19 minutes against 3.5
   in the run before the cells were drawn, the pump bench 20 against 6, the
   model bench 13.5 against 3, the leak bench 10 against 3, and the spec pass
   43 minutes. Those decks now load the buffer with 16 fF, the charge per
   clock edge of the extracted divider at tt, and the div, power and loop
   benches keep the drawn dividers themselves. In the CI run of d116ee1 the
   leak bench took under a minute, but the vco bench still took 12
   minutes, the pump bench 16 and the model bench 9, and the spec pass 29.
   The extracted buffer itself is the cause there: Magic gives its 47
   transistor fingers as separate devices and its 29 resistor segments each
   with the kit's head resistance and parasitic capacitance, against 17
   devices in the schematic. A 40 ns start of the oscillator with the
   extracted buffer took 7.9 s of CPU against 4.6 s with the schematic
   buffer, for the same 8026 time points, and 7.0 s with its wiring
   capacitors removed (design runs at tt, -40 C). The loop decks are solved
   with KLU, which gave the same waveforms 13% faster in a 30 ns design run.
   CI's time stays open.

Leak bench stopped in its operating point
   In the clean-clone CI run of d116ee1 the leak bench's run at tt and -40 C
   stopped with "out of range for cosh" in a varactor during the operating
   point's gmin stepping, once the extracted buffer and the 16 fF divider load
   were in the deck, so rows leak and pump_ripple had no value there. More gmin
   steps or a nodeset on the tank did not help. With KLU in place of the
   default solver the operating point converges with no error, and the bench
   reads 1.83 nA and 1.10 mV there and the same figures as that CI run at its
   other corners (``signoff sim`` design runs at tt, ss and ff).

Bisection passed above a failure
   The prescaler bench first halved a 0 to 7.2 GHz bracket. At ss and 125 C
   the extracted divider failed from 4.20 to 4.45 GHz and passed again at
   4.5 GHz, which the bisection reported as fmax. The bench now climbs from
   3.6 GHz in 0.4 GHz steps to the first failure, halves the gap below it
   twice, and checks six periods of q and two of q4 to within 0.1 of an
   input cycle. The same netlist then reads 4.1 GHz.

Loop bench
----------

Band table from one stepped run
   The first band pick stepped the code through all 16 bands in one transient,
   5 ns a band. After the switch from 0111 to 1000 the oscillator took about
   7 ns to settle, as the bank's bottom plates recharge, so band 8 read 3.26 GHz
   instead of 3.22 GHz. The bench now runs only the search's own trials, each
   from its own operating point, as the band search does with its 8-cycle wait.

Tank started by .ic
   An initial condition on the tank nodes put the whole top's operating point
   into source stepping and a singular matrix. A 5 mA current pulse of 100 ps
   between the tank nodes starts it instead, and is zero from 300 ps on.

Detector active at the loop's start
   With the tristate NAND detector, a design run of the loop bench at tt
   (signoff sim) found vctrl at 0.30 V instead of the 0.90 V preset at the first
   reference edge, because the operating point held dn active until that edge.
   The error then undershot to -566 ps where the model gives -80 ps. Setting
   ub and db idle by .ic was not enough: a second run at tt still read 0.37 V
   and -494 ps, because fb sits high at the operating point, where the down
   latch (d3 and d5) holds either state, and it came up armed and pulled db
   low again 0.2 ns into the run. The loop deck now also sets d3 low and d5
   high, and a 9 ns run of the same deck showed db high and vctrl within
   25 mV of the preset until fb's first edge.

Lean detector
-------------

Down switch gap
   A two-stage down driver turned the dummy switch off before the output switch
   turned on, so the sink node fell to 0.13 V and gave a -336 uA kick and a
   93 ps offset. Three down stages make dn lead dnb.

Reset pulse too long
   Two delay inverters in the reset path gave 245 ps pulses at tt. The NAND
   now drives the disarm devices directly, which gives about 155 ps.

Offset beyond 10 ps at the window ends
   The lean detector's offset grows towards the window ends roughly with the
   overlap of the up and down pulses, and reaches 12.1 ps at ss at the low end.
   The pump's switching rather than its static matching appears to cause it.
   With the stronger output drivers, the routing and the div8 output stage in
   the pump bench, the worst of the low, mid and high points is 4.9 ps at tt,
   7.4 ps at ss and 6.9 ps at ff (pump bench, one nominal run a corner).

Static error of the transistor loop
   The first transistor loop settled with fb 36.5 ps ahead of ref_in at tt
   (42.1 at ss, 31.0 at ff) against the 20 ps row, while the pump bench put
   the zero-charge point near -10.7 ps. The tank's second harmonic on the
   control line was suspected first and is mended (see the third pole below),
   but the loop at tt still ended at 36.5 ps with it gone (loop bench). Design
   runs of the real divider chain, detector, pump and filter with the reference
   held at a fixed phase, not kept as a bench, then showed the zero-charge point at about 0 ps without the analog
   top's 6 fF of routing on up, upb, dn and dnb, and at about 19.5 ps with it.
   The detector's output drivers were so weak that the routing slowed the up
   switch's turn-off, and the pump bench had no routing, so it never showed
   this. Together with the slow fb edge above, that made up the error. The
   drivers are now 2.5 times stronger, with the dn pull-down twice that, and
   the routing moves the zero-charge point by about 4 ps. The pump bench
   carries the routing and drives fb through div8's output stage. The loop
   bench now ends at 1.5 ps at tt and ss and 6.1 ps at ff, at tt and ss still
   creeping towards the pump bench's zero-charge points of 2.8 ps and 7.4 ps.

Third pole on the control line
   The varactor wells are tied to the control line, so the tank's common-mode
   second harmonic reached the pump's node at 59 mV peak to peak in a design
   run of the oscillator with its filter at tt. R3 = 3.0 kohm from vctrl to the
   varactor row, C3 = 0.5 pF at the row and C2 cut to 0.9 pF bring it under
   1 mV at the pump (0.75 mV in the loop bench at tt).

Tristate NAND detector
----------------------

Design runs without the signoff settings
   Design runs of the detector and pump that did not load the project's
   ``.spiceinit`` (ngbehavior=hsa, numdgt=10) put the offset up to 12 ps away
   from signoff's runs of the same benches. Every design run now loads it.

A detector state active from the operating point
   The operating point could start with one detector state active. That state
   pumped for about 2 ns and upset the pump's matching loop for tens of
   nanoseconds, so the offset read 50 ps wrong at ff in the detector bench and
   13.1 ps instead of 9.6 ps at ss in the pump bench. Both benches now set both
   states idle by .ic.

Offset beyond 10 ps at ss
   pump_offset at ss reached 13.06 ps (pump bench), from the long overlap of up
   and down and from the active start above. A four-inverter delay stage of
   168 ps at tt had pushed ss to +23 ps. The .ic, a two-inverter stage (92 ps at
   tt, 123 ps at ss) and a 2.4 um upb pull-down bring the worst of the low, mid
   and high points to 6.75 ps at ss.

pwin late and skewed
   pwin first rose at 560 to 614 ps at ss, with 40 ps of skew between its two
   sides (detector bench). A long RC and a NOR whose stack order favoured
   one side caused it. A shorter RC (12 kohm and about 10 fF), NOR stacks in
   both orders and a faster master latch give 183.1 to 410.0 ps over the
   corners and both temperature ends.

Charge gain above the pump current
   Near lock the pump's net charge per unit of phase error is 292 to 453 uA
   against 200 uA of pump current, in the detector runs that feed the model
   (gain_ua), because both switches of a pair are briefly off at the
   changeover. The cause was later found in the detector (Detector gain near
   lock).

Control port, leakage and filter
--------------------------------

Leakage read during the amplitude settle
   The leak bench read 44.6 nA at tt and -40 C when it averaged from 60 to
   100 ns after a step. The varactors' charge follows the tank's amplitude as
   it settles, with a time constant of 25 to 40 ns. The bench now averages from
   200 ns and reads 0.16 to 1.82 nA at every corner and both temperature ends.

cosh overflow at the leak bench's operating point
   A leak run was voided by "out of range for cosh" at the operating point, for
   the same reason as the varactor overflow above. The bench uses rshunt=1e12,
   a hundred times the value that altered the varactors, with node sets and
   one run with PWL steps.

Ripple above 2 mV with C2 of 0.5 pF
   With C2 = 0.5 pF the tank's second harmonic at the pump's node reached
   2.07 mV at ff and -40 C (leak bench). C2 = 0.70 pF and C1 = 80 pF bring the
   worst to 1.55 mV. The leak bench's figure covers the 80 pF filter. In the
   transistor loop at ff the same component reads 2.93 mV with the final
   60 pF filter (loop bench, CI run of 29ad89a), which stays open.

Wake past 3 us with the 80 pF filter
   With C1 = 80 pF and R = 8.1 kohm the zero sat at 250 kHz and the C1 tail was
   slow. A wake from mid-rail with the band chosen at 125 C and the wake at
   -40 C took 3.34 us at ss (model bench design run at ss, from the dividers'
   measured restart phase). C1 = 60 pF and R = 8.5 kohm put the zero at
   310 kHz, and the worst wake fell to 2.35 us at ss (model bench, CI run of
   29ad89a), with the lowest margin over the reachable lock points at
   51.4 degrees (ff) against 55 with 80 pF.

CI over 30 minutes
   The first clean-clone CI runs of the joined design took 34 minutes (with two
   other runs on the machine) and 31 minutes (004e467, 172.7 CPU-minutes). The
   1.5 us transistor loop bound the bench phase, and the fault on the model
   row reran the model bench, whose two 1.65-million-cycle temperature ramps
   ran one after the other. The loop now runs 1.2 us, the two ramps run in two
   processes, and CI took 23 minutes and 139.0 CPU-minutes (29ad89a), then
   20 minutes and 114.3 CPU-minutes (da38652).

Low gain at the span ends
   With 0.77 pF coupling MIMs the local Kvco within 56 MHz of mid-rail fell to
   121 MHz/V at ff and -40 C (port_design bench). Moving the taps to 4/9, 6/9
   and 8/9 of vdd made it worse (116 and 145 MHz/V). Coupling MIMs of 1.2 pF on
   all three slices lift the lowest to 195 MHz/V, at ss and -40 C.

Model
-----

Band table from one stepped transient
   One transient that stepped vctrl through several values did not give the
   static band table. After each step the frequency moved 70% of the way at
   once and then crept for over 38 ns, because the varactor feeds settle
   slowly. Each band point now runs from its own operating point with a kick.

Band runs too short at ss
   The band runs counted from 5 ns, which ran past the end of the 9 ns run for
   band 0 at ss. They count from 4.5 ns and end at 9.5 ns.

Three-point band curves
   The vco bench's three-point band table gave 215 to 227 MHz/V at mid-rail,
   where a seven-point curve gives 262 to 268 MHz/V. The model bench measures
   seven-point curves for the bands that the search picks.

Typed-in values from design runs
   Design runs without the project's ``.spiceinit`` gave a down current of
   209.9 uA against 199.5 uA. The model's typical parameters are now written
   by a model bench run and kept as a case file.

Model against the transistor step
   In the first clean-clone CI run of the joined loop, the model missed the
   transistor loop's response to the 0.5 ns step by 26.3 to 34.2% of the step
   (model_agreement, at most 20%), and undershot to -59 to -75 ps where the
   transistors went to -123 to -210 ps. Three causes were found in the tt case,
   rerunning the model on the same run's measured inputs. The model dropped the
   part of the first down pulse that ran before the reference edge, because its
   first cycle starts at that edge (28% before, 18.9% with it put back as an
   initial charge, both with the next fix). The detector and pump deliver more
   charge than the pump's current times the error: 436 uA of slope at 25 ps and
   244 uA at 300 ps at tt (the detector's model deck, swept from -300 to
   300 ps), and the model now adds that measured excess at each comparison.
   The deck's real first error is 565 ps, not 500 ps, because fb comes 65 ps
   earlier in the loop run than in the run that places the reference, and the
   model now starts from the transistors' first error (16.8%). The undershoot
   is still about half the transistors' (-100 against -183 ps at tt).

Noise estimate
--------------

.noise and list sweeps
   ngspice's .noise rejects a list sweep, so the noise decks sweep by dec.

.noise without an AC source
   .noise needs an AC value on its input source, which each noise deck gives.

A save list limits later analyses
   A save list in .control also limits every later analysis in the same run.
   A save list must therefore cover what every analysis after it reads.

Pump flicker weighted like white noise
   The pump's flicker noise was first weighted by the on-time, as white noise
   is, which gave a jitter estimate of 0.742 ps at tt. Slow noise passes the
   pump's window as the duty cycle squared, so the estimate uses a windowed sum
   with the duty squared for it. A design run of the model bench at tt now
   gives 0.37 ps.

Pushing formula
   The first formula for the oscillator's pushing was dimensionally wrong. It
   is now Gamma_dc = 2 pi q_max df/dI, with a test.

Kicks on three phases at ff
   At ff the oscillator's charge kicks landed on only three phases of the
   cycle, which gave Gamma_rms of 0.50. The kicks are spaced by the period measured in the
   pushing run, and a set of kicks that leaves more than 60 degrees unsampled
   is refused.

Edge deck with gmin stepping
   The deck for the edge noise needed gmin stepping at each sweep point and
   took 34 to 55 s. A separate trip-point deck takes 7 to 16 s.

Control logic
-------------

Clock stopped after the first case
   cocotb ends the tasks started inside a test when that test ends, so the
   clock stopped after the first case of the logic bench. Each case starts its
   own clock.

Register writes lost after reset
   The reset synchronizer holds reset for two edges, and writes made right
   after reset were lost. The bench waits four cycles first.

Plant not found by the simulator
   cocotb's runner ignores PYTHONPATH, so the simulator did not find the
   model's plant. The bench adds the repository root to sys.path.

Lock timing counted from the wrong edge
   A lock-timing check failed when pwin was already low before the wait
   began. The check counts from whichever started later.

Pump enabled on the dividers' release
   The sequencer went from the wake's oscillator wait to waiting for lock on
   one edge, raising ``en_div`` and ``en_cp`` and dropping ``preset``
   together, while the model held the pump off for one cycle after the
   release. The detector had no clear and the reference set its up state
   through standby, so at a wake the pump sourced through the divider's 10 ns
   restart latency, about 2 pC, enough to lift vctrl by about 0.7 V on the
   model's plant (design review R30). The sequencer now releases the dividers
   on a reference edge and enables the pump and releases ``preset`` one cycle
   later, the model follows that order with its detector held cleared while
   ``en_div`` is low, and the logic bench checks the order edge by edge.

Logic bench on the first loop's filter
   The logic bench's plant took typed-in typical parameters that still held
   the first loop's filter (10 kohm, 34 pF, 0.93 pF, 3 kohm, 0.5 pF) and a
   port fitted before the varactor feeds were mended, so its 3 us wake and
   20 us cold checks ran on a loop about 1.5 times faster than the one built
   (design review R29). The typical parameters are now a model bench run at
   tt kept as a case file, and a unit test fails when their filter differs
   from the netlist.

Control logic layout
--------------------

Slow corner at the wrong temperature
   The first flow took the 100 C, 1.60 V cell view as its slow corner. At
   1.60 V the sky130hd cells are slower cold. On that run's clock-tree
   database, OpenSTA with the 5% derate gave a worst setup slack of 0.52 ns
   with the 100 C view and -1.29 ns with the -40 C view. The slow corner is now
   the -40 C, 1.60 V view.

Count subtraction through the kit's adders
   With the platform's adder map, the band counter's subtraction was built from
   a chain of the kit's half and full adders, whose path took 9.3 ns of the
   10 ns period at the 100 C slow corner before the clock tree was built. The
   flow now leaves the adders to ABC, and the worst setup slack at the cold slow
   corner is 1.729 ns after routing.

Routing left shorts in one cluster
   In the first flow, at 40% utilization, detailed routing kept 19 met1 shorts
   and spacing violations between two pairs of nets near the core's centre over
   several iterations, and the run was stopped. The next run, at 35% and with
   the two changes above, routed with no violation at its fourth iteration.
   That run changed three things at once, so the utilization alone is not shown
   to be the fix.

Metal fill on layers the kit does not list
   With ``USE_FILL`` set, the flow's density fill wrote its shapes to GDS
   layers 7/28, 9/28, 11/28 and 13/28, which the kit's KLayout layer table does
   not list, and KLayout's DRC passed them. The fill is off again, as in the
   flow's stock setting, and metal fill is left to the chip.

Loop gain
---------

Bandwidth and margin from the static current
   The model took the mean of the pump's DC up and down currents at the lock
   point as the loop's gain. The slope of the pump's charge against error at
   the zero-charge point is 370 uA at tt against a static current of 200 uA
   (334 against 159 uA at ss, 478 against 251 uA at ff), so the model's
   crossover at the lock point is 3.94 MHz and its margin 42.6 degrees at tt,
   where the static current gave 2.4 MHz and 54.8 degrees (gain bench, model
   on schematic, ``signoff sim`` runs at tt, ss and ff). The model bench and
   the gain bench now take the slope for the bandwidth, the margin and the
   noise transfer, and print it beside the static current. The rows stay open
   until the pump's slope comes within 15% of its current, or the filter is
   resized for the slope with ``model/loop_design.py --rescale``.

No detector point near lock
   The detector deck's charge sweep came no nearer the zero-charge point than
   25 ps, and its 10 ps secant was centred on the deck's own zero of the
   error, not on the zero-charge point. A sweep in 2 ps steps to 6 ps either
   side of the zero-charge point now gives the slope, from a straight-line
   fit. The secant only places the zero-charge point.

Fault pass rerunning the model bench
   The planted C1 fault reran the whole model bench at every corner, 10 to 12
   minutes of CI. It is now aimed at the margin row of the gain bench, which
   measures only the pump's currents, the filter, the band table at the
   corner's temperature, the control port and the detector's zero-charge
   point, and stops the detector deck before its coarse sweep and its pwin
   search.

Detector clear and wake
-----------------------

Detector armed through standby
   The tristate detector had no reset input, and the reference keeps running
   through standby while fb is stopped, so the reference set the up state and
   held it. At wake the pump then sourced until fb's first edge, about 10 ns
   after the dividers' release, which is about 2 pC and lifted vctrl by about
   0.7 V on the model's plant (design review R30). The detector now has an en
   input, fed from en_div, that holds both states reset while the dividers
   are held. It acts on the first inverter of the reset delay, which becomes a
   NAND of rst and en, so the delay from rst to rstd and the window flag keep
   their timing.

Wake deck stopped on the varactor model
   The wake deck's operating point, solved with preset high and nothing set on
   the control line, passed through a point at which the varactor model's
   cosh overflowed. ngspice printed an error and went on with gmin stepping,
   and the bench refuses any run whose log holds an error. A .nodeset at
   mid-rail on vctrl, vfilt and the varactor row removes it.

Up source late after en_cp's rise
   With the detector cleared, the wake bench still moved vctrl 461.7 mV from
   its preset at ss and 361.5 mV at ff, against 340 mV (258.7 mV at tt, design
   runs with the drawn prescaler extracted). While en_cp is low the pump holds
   vbp at the rail, and after en_cp's rise the matching amplifier slews it down
   at about 7 mV/ns (vbp from 1.68 V to 0.86 V in 120 ns at ss, in a run with
   vbp probed), while the down sink's bias settles within 10 ns. For 8 to 11
   comparisons the pump then sinks about 50 fC, the reset overlap's down
   current, although fb lags, and the error grows to -1.0 ns at ff and -2.0 ns
   at ss before the loop pulls vctrl past its lock point. This is not mended
   yet and the row stays open.

Charge pump
-----------

Gain near lock set by the detector
   The pfd bench gives the net charge of one comparison a slope of 1.71, 1.67
   and 1.77 times the pump's static current within 4 ps of the zero-charge
   point at ss, tt and ff (gain_ratio, schematic). Design runs of the same stimulus at tt show that
   the up and down pulses at the pump's pins already differ by about 1.8 times
   the phase error, also with plain capacitors in place of the pump. The state
   nodes ub and db fall only to about 0.2 V and rise again over about 200 ps
   after the reset, so the time at which each crosses mid-rail moves with the
   other state's arrival (+0.4 and -0.3 ps a picosecond). The pump's
   changeover gaps swing its source nodes by 0.2 to 0.35 V and put charge
   kicks into vctrl, but the charge follows the pin widths to within 1%.
   In design runs with ss devices at -40 C, drivers inside the pump that turn
   each switch on fast and off slowly cut the up source's swing from 0.22 to
   0.12 V and left the slope at 1.46 times the current at the window's low
   point, so they were not kept. The detector was mended instead (Detector
   gain near lock).

Buffer out of range at slow and cold
   With ss devices and passives at 1.71 V and -40 C, vbuf sat 160 mV below
   vctrl at the window's high point, because the buffer's NMOS pair could not
   pull o1 low enough for its output PMOS to source the sink's 60 uA and the
   starved up source's shortfall. Each changeover then moved the source's node
   between the two levels, and the pump bench's offset read 35.8 ps there. A
   narrow, long NMOS pair (2 um by 1 um) and a 48 um output PMOS bring vbuf
   within 23 mV and the high point to 11.9 ps.

Offset at the low end at slow and cold
   With the buffer mended, the low point still read 12.3 ps at ss and -40 C,
   where the static up current sat 1.5 to 2.4% below the down current. An up
   replica 1.5% narrower than an eighth of the output raises the up current
   by as much. The pump bench then gives 9.42, 4.34 and 8.72 ps at the low,
   mid and high points there, 5.96 ps at ss and 8.25 ps at ff (worst of the
   three), and up exceeds down by 2.0% at the low end at ff.

Wider up source at slow and cold
   A 320 um by 0.5 um up source with a 1 um by 1 um matching pair kept the
   matching loop in regulation at the high point, but its larger drain moved
   the offset there from 35.8 to 51.0 ps (pump bench, ss at -40 C). The
   source keeps its 160 um by 1 um size.

Slow recovery from en
   en low pulls vbp to vdd and vbn to ground. After en rises, the down
   current settles within 2% in 7 to 14 ns at the three corners (396 ns with
   ss devices at -40 C), but the matching amplifier's 5 uA tails slew vbp back
   through the up source's gate and the 0.85 pF Miller capacitor, so the up
   current takes 207 to 300 ns over the corners (pump_wake bench, schematic).
   A gate, source or drain switch on the sources disturbs vbp by tens of
   millivolts at wake, which the same slow loop must remove. In a design run
   at tt with the sources left on while en is low (xmoffn and xmoffp removed),
   both currents stay within 2% throughout. That costs about 0.36 mW in
   standby and is safe only while the detector is held cleared whenever en is
   low, so it is not done and stays open.

Loop start
----------

Lock voltage placed from early counts
   The loop bench placed vctrl from band runs counted 7 to 10 ns after the
   kick and a Kvco from two runs 0.1 V either side of mid-rail, and the loop
   then settled 10 to 30 mV away (design review R28). As the tank's amplitude
   grows, the varactors' wells take a charge that lifts vctrl and the varactor
   row by about 35 mV at tt, and that charge leaks into C1 through R with a
   time constant of 24 ns. A band run from the plain filter preset came within
   0.1 MHz of its final frequency only after 104 ns (tt, signoff sim design
   run). The bench now fits that start-up step and its time constant from one
   120 ns run, starts every later run with vctrl and the row low by the step,
   and places the lock voltage with a secant through two such runs and one
   secant step. Those runs settle within 0.1 MHz by 28 to 32 ns, on the
   amplitude and the bias nodes alone, and the start's run read +0.009 MHz
   at 0.9219 V at tt (the same design run). A loop run from that start, cut
   to 0.6 us, undershot to -82.3 ps against the model's -76.9 ps and met
   model_agreement at 3.35% (design run at tt).

Bias nodes preset by .ic
   Presetting the oscillator's bias and varactor nodes by .ic to their
   settled means made a run of the model's band deck at tt (plain ngspice)
   start 4.1 MHz above its settled frequency, against 2.8 MHz without the
   presets. The nodes left out
   (the resistors' bodies and the tap string) came up at their operating
   point, and the preset nodes moved back toward it and settled again over
   about 10 ns. The presets were dropped, and the band runs count from 30 ns
   instead.

Model band table counted early
   The model's band table is counted from 4.5 ns, when band 8 at mid-rail
   still reads 1.8 MHz above its frequency from 40 ns (model bench, design
   run with signoff sim at tt). One
   50 ns run at each temperature now measures that drift, and every point of
   the table is moved by it, which costs far less than counting each point
   after 40 ns.

Extracted netlists
------------------

The figures in this section come from ``signoff sim`` and ngspice design runs
at tt on the shared machine, at -40 C unless a note gives the temperature.
The start run is the vco bench's start from en with the schematic oscillator,
cut to 40 ns, with the buffer and its 16 fF clock load, and it has 8026 time
points with every netlist. Its CPU time is the least of three to seven runs,
because the load of other runs on the machine stretched single runs up to 2.5
times.

Every finger simulated alone
   Magic gives every finger of a drawn transistor as a device of its own, 45
   in cml2cmos and 47 in tspc_div2, where the schematics have 15 and 26
   transistors. The start run took 11.9 s of CPU with Magic's buffer, 7.3 s
   with its parallel fingers merged and 6.3 s with the schematic buffer.
   ``scripts/reduce_extracted.py`` now merges each group of parallel fingers
   of one size into one device, and every bench of the gopril configuration
   simulates that netlist (``make extracted``). Two vco bench runs with the
   extracted buffer, started side by side, took 784 s of CPU with Magic's
   netlist and 514 s with the merged one, and gave the same fmin, fmax,
   overlap and start (2.936 GHz, 3.508 GHz, 7.093 steps, 18.63 ns). With both
   drawn cells extracted, the prescaler bench read 5.1 and 5.5 GHz at -40 and
   125 C with either netlist, and the div bench gave the same division range
   and duty cycle (6.0 and 5.4 GHz, 48.56 and 50.34%) in 380 s of CPU against
   690 s, in runs one after the other. The model bench at tt gave every row's
   figure of the clean-clone CI run of d116ee1 with the merged netlists
   (cold_lock 13.72 us, wake_lock 1.74 us, bandwidth 2.384 MHz, phase_margin
   54.82 deg, jitter 0.3907 ps).

Merged widths changed the model bin
   ngspice picks the kit's model bin by a device's total width, not by the
   width of one finger. Six 3 um pfet fingers written as one device of
   w=18 nf=6 fell into the bin for 7 um and wider and carried 6.5% more
   current than the six fingers (vgs of -1.8 V and vds of -0.1 V, tt,
   -40 C), and six 5 um nfet fingers of l=0.3 carried 3.2% more with 0.9 V on
   gate and drain.
   The merged device keeps the finger's width and takes the number of fingers
   as m, which ngspice applies to one model evaluation. Its currents then
   equal the fingers' to six digits, and the start run's 20th clock edge falls
   at the same time to 0.01 ps. mult takes the same number, because the kit
   passes it only to its mismatch term, so that a mismatch sample keeps the
   spread of that many fingers. Note that the schematics write their
   multi-finger transistors as w=18 nf=6, so part of the difference between a
   schematic run and an extracted one is the model bin.

Resistor segments left as drawn
   The bias resistors are drawn as 3 to 10 segments, and Magic gives each
   segment with its own contact heads. One resistor of the summed length
   drops the inner heads, about 0.72 kohm each at nominal or 4.5 to 6% of each
   resistor, and a length that keeps the resistance fails the size match
   (xrbtop 28.93 against 27 um, 1% allowed). Merged and lengthened, the
   segments saved about 10% of the instructions of the start run's first
   10 ns (callgrind), which the reducer gives up to keep the drawn
   resistance.

Small couplings lumped to ground
   Moving every coupling under 0.1 fF to ground on both of its nets gave no
   gain that the shared machine could resolve (start run with the fingers and
   the resistor segments merged, 6.7 s with it against 6.5 s without), so the
   wiring stays as Magic gives it.

Reducer read its own netlist
   Once a cell's own netlist is set, ``signoff extract`` writes that netlist
   to ``build/extracted`` in place of Magic's, and the next reduction read
   it. The configuration names the netlists through [vars], and ``make
   extracted`` empties them for Magic's run.

Detector gain near lock
-----------------------

Width difference 1.8 times the error
   With plain capacitors in place of the pump, the up and down pulses at the
   pump's pins differ by 2.1 times the phase error (up against dn) and 1.7
   times (upb against dnb) from -10 to +10 ps (detector-alone design deck, tt,
   schematic). Two causes add up. ub and db carry the drivers and the window,
   so they fall only to 0.20 to 0.25 V before the reset, at a level set by the
   error, and rise from there. The reset NAND reads u1 and d1, and the charge
   of its stack slows the later side's u1 and so the fall of its state.

   Buffers that carry the drivers and the window, and a reset that reads ub
   and db through small inverters of its own, bring the slope to 1.05 at tt,
   1.07 at ss and 1.04 at ff (design deck). gain_ua is then 210 uA at tt,
   172 and 167 uA at ss (-40 and 125 C) and 258 and 243 uA at ff (-40 and
   125 C) in design runs of the detector bench (schematic), and pwin and the
   dead zone stay within their rows. The detector now has that change, which
   costs margin on pump_offset. Design runs of the pump bench (schematic)
   give 8.9, 9.8 and 10.4 ps at tt, ss and ff, against 6.6 ps at ff before
   the change, because the low and mid points at ff move by about -4 ps.

   The pulse width was tried both ways. Pulses of 215 ps at tt raise the slope
   to 1.09 (design deck), because the drivers have not settled when the reset
   arrives. Pulses of 280 ps give 1.03 (design deck) but 12.6 ps of
   pump_offset at tt (pump bench, schematic). Pulses of 230 ps give 9.0, 10.5
   and 9.9 ps at tt, ss and ff (pump bench, schematic), so shorter pulses help
   ff and hurt ss, and no width meets both. The next step is to re-center the
   drivers' crossing for the buffered states at ff (the upb pull-down and the
   transmission gates) with the pump bench at all three corners.

Drain switches for the wake
   In design runs the sources stayed biased while en was low, xmoffp and
   xmoffn were removed, and wide switches in series with the sources' drains
   (gates on en's complement and on en) cut their current instead. The replica
   branch then held vbp through standby and vbn stayed on its diode. With a
   240 um up switch and a 60 um down switch, each dropping about 7 mV at
   200 uA, and the 0.8 pF xcgr of the next note, the down current settled
   within 2% in 4.3 to 6.1 ns at tt, ss, ff and with ss devices at -40 C, and
   the up current in 40 to 53 ns (pump_wake bench, schematic). The up source's
   drain sits at vdd while it is cut off, and its first connection pulls vbp
   down by about 80 mV at tt through the source's gate, which the matching
   loop takes that long to remove. A MOS capacitor on vbp whose channel forms
   as en rises cancelled part of that kick, but the up current then settled in
   5.7 to 41.6 ns at tt and with ss devices at -40 C, unevenly with the
   capacitor's size. The pump bench's offset with ss devices at -40 C rose
   from 9.42 ps to 25.3, 21.3 and 18.1 ps with up switches of 240, 140 and
   80 um (down switches about a quarter as wide, xcgr at 0.8 pF), while the static
   up and down currents stayed within 0.3% of each other. With the 0.8 pF
   xcgr alone the offset there read 9.42 ps, so the growth comes from the
   switches. The change was not kept.

Reference loop ringing at slow and cold
   With ss devices at -40 C, the pump's reference loop (the reference
   amplifier and xmpref) rings near 11 MHz late in the pump_wake run and still
   grows at its end, so the down current does not settle within 2% for
   397 ns (pump_wake bench, schematic). In a design run a 0.8 pF dominant-pole
   capacitor xcgr, up from 0.2 pF, removed the ringing and the down current
   settled in 18.4 ns. With that capacitor alone the pump bench's offset
   with ss devices at -40 C read 9.42 ps, as before.

Integration
-----------

Import lost in a merge
   Joining the loop start and the gain bench into one ``benches/pll.py``
   dropped ``ThreadPoolExecutor`` from its imports, which the gain bench's
   side runs still use, so the gain bench stopped with a NameError at tt
   (``signoff sim`` run). The import is back, and the CI run of 3ab4e89
   ran the gain bench at every corner.

Loop bench past its time limit
   With the settled start's runs and 1.2 us of loop, each loop bench took
   3316 to 3569 s of CPU (``signoff sim`` run on 9ecc125), and in the CI run
   of 3ab4e89, on a machine shared with other runs, its three benches were
   about to pass the 60-minute limit and were stopped by hand. The limit is
   now 110 minutes. The loop's length is not yet cut to what its settling
   needs.

Open list out of step with the design
   A row left in ``signoff/pending`` after its item passes fails the run (the
   c1_unit_on_vctrl row in the faults pass of the CI run of 3ab4e89, once the
   detector's repair made loop_gain_pm pass). The open list is now set from
   that run and the loop run on 9ecc125.

Model bench time
----------------

Temperature ramps cycle by cycle
   One pass of the model bench took 1194, 1103 and 1178 s of CPU at tt, ss
   and ff (clean-clone CI run of 3ab4e89), against the 5 minutes a corner
   aimed for. A ``signoff sim`` run at tt on c569f14, with the CPU printed
   after each step, took 1019 s: 447 s for the block decks, 187 s for the
   port and the detector, 279 s for the time domain and 105 s for the noise
   decks, on a machine with a load of about 12. The two ramps were almost
   all of the time domain (143 and 133 s in a run of the model alone on the
   typical parameters), because each runs 1.65 million reference cycles in
   Python. While lock is asserted, the ramp now runs as a staircase of
   0.25 C stairs whose last 100 cycles run one by one, so each ramp runs
   66000 cycles in about 6 s. Out of lock every cycle still runs. The loop
   follows the ramp within femtoseconds, so the stairs repeat its lock point.
   On the typical parameters both ramps gave the same band, no loss of lock,
   no window exit and no band change either way, and vctrl's extremes moved
   by 0.19 mV at most (0.8831 and 0.9707 V against 0.8829 and 0.9706 V, and
   0.8046 and 0.9086 V against 0.8048 and 0.9086 V). In a test ramp 27 times
   as fast with a drift that leaves the window, both runs lost lock once and
   changed band once, but the relock left the window once in one and twice in
   the other, because it starts from another temperature. The model bench on
   8e0e012 gave every row's figure of the run on c569f14 at tt and at ss
   (bandwidth 2.5808 and 2.7443 MHz, phase_margin 54.250 and 52.744 deg,
   jitter 0.3778 and 0.6048 ps, vco_phase_noise -119.26 and -116.81 dBc/Hz,
   cold_lock 13.15 and 13.29 us, wake_lock 2.44 and 3.21 us, no ramp drop
   and no band change), and took 841 and 763 s of CPU against 1019 and
   962 s. The time domain took 12.5 and 13.2 s.

Block decks over the budget
   The decks alone, run one by one at tt from the bench's own decks on a
   loaded machine, took 2.2 s for each of the 102 band points (after 1 s to
   read the models), 12.6 s for the 50 ns drift run at 27 C, 195 s for the
   detector, 41.5 s for the kicked oscillator, 17.8 s for the edge noise,
   8.2 s for a pushing run, 22.3 s for the divider restart and 13.4 s for
   the oscillator start. The detector runs 17 transients of 15 ns and three
   of 51 ns at reltol 1e-4, about 4.6 s each for 15 ns. With reltol 1e-3 a
   10 ps comparison's charge moved from -2.26 to -2.00 fC, so the tolerance
   stays. The band points, the detector and the noise decks still hold the
   pass at 761 to 841 s of CPU a corner on a loaded machine (model bench runs
   on 8e0e012 at tt, ss and ff).

Wake from a far lock point
--------------------------

C1 tail at ss
   The model's wake read 3.21 us at ss against 3 us (model bench on c569f14
   and on 8e0e012), with band 1011 chosen at 125 C and the wake at -40 C,
   where the lock point lies 126 mV below mid-rail. Followed cycle by cycle on
   that run's parameters, the oscillator restart and fb's first edge take 0.34
   us, and the control reaches the lock point about 20 cycles later. The error
   then reads about 800 ps and vctrl sits 130 to 200 mV below vfilt, the drop
   across R of the mean current that charges C1. The rest is the C1 tail,
   whose time constant R C1 is 0.68 us at ss (10.1 kohm and 67.2 pF measured),
   and the error must fall to 20 ps while it settles at the detector's 10.3 ps
   offset, so the tail has to shrink about 80 times. Lock is asserted at 1.29
   us, so the lock detector's count is not the limit, and a first fb edge 9.6
   ns after the release instead of 10.64 ns would save 0.11 us. The error
   comes within 20 ps of the offset (30 ps) 0.45 us before it falls under 20
   ps, so a re-centred detector would shorten the wake by about that much.
   With the earlier detector the same error carried 1.8 times the charge, so
   the tail reached 20 ps sooner (2.36 us).

   A shorter oscillator wait at wake gave 3.05 us with 16 cycles and 3.01 us
   with 12 (model on the same parameters), which is not enough alone, so the
   sequence is unchanged. Changes to the filter and pump were tried in the
   model on the parameters of the model bench runs on 8e0e012 at tt, ss and
   ff, with the measured values scaled, and judged by the worst wake and by
   the lowest margin and the bandwidth over every lock point that the search
   and drift reach. Twelve C1 units instead of fifteen and R 15% lower (48 pF
   and 7.2 kohm at tt) gave 1.67, 2.21 and 1.24 us at tt, ss and ff, margins
   of 54.5, 55.9 and 51.4 degrees against 52.5, 52.7 and 50.7 now, bandwidths
   from 1.62 to 2.55 MHz, cold start in 12.97 to 13.35 us against 13.15 to
   13.56 us, and no ramp drop. Eleven units with R 10% lower gave 2.15 us at
   ss but 49.8 degrees at ff, and eleven units alone 2.38 us and 51.4 degrees
   at ss. A pump 1.5 times stronger with R two thirds as large gave 2.17 us
   and 56.4 degrees at ss, with the bandwidth up to 2.88 MHz. None of these
   has been run on the noise decks or in the transistor loop.

Oscillator and wake bench time
------------------------------

The figures in this section come from ``signoff sim`` runs of one bench at one
corner on the shared machine, with eight to fourteen other simulations beside
them, and from ngspice design runs of the same decks. A CPU time is that of the
whole ``signoff sim`` command, and it varies with the machine's load by up to
half: the old div bench took 122 s and 177 s at tt and -40 C in two runs.

Band points counted late
   The vco bench ran 48 band points of 25 ns at 5 ps and counted 11 periods
   from 20.5 ns, about nine tenths of a run that took 440 s of CPU at tt and
   -40 C and 303 s at ss and 125 C. A kicked tank reaches its amplitude within
   2 ns, but the amplitude then sags by 4 to 6% over some 40 ns, near the time
   constant of the tail gate's MIM filter, and the frequency drifts meanwhile
   by up to 0.15 MHz/ns, down at the window's foot and middle and up at its
   top (design runs of band 7 at tt and -40 C). A point now runs 7.5 ns and counts 8 periods
   from 3.5 ns, and the start run, which counts no frequency, takes 6.25 ps
   steps. A run takes 149 s at tt and -40 C and 111 s at ss and 125 C. The
   48 frequencies move by 3.4 MHz at most at tt and -40 C (the top points
   lower, the others higher) and by 1.2 MHz at ss and 125 C. The other
   figures are in the table below, with Kvco for band 7 and the largest
   change of Kvco over the 16 bands. At ff and 125 C the new bench took 95 s
   and met its four rows (fmax 3.564 GHz, start 17.21 ns).

   ======================  ==========  ==========  ==========  ==========
   Figure                  tt, -40 C   tt, -40 C   ss, 125 C   ss, 125 C
                           before      after       before      after
   ======================  ==========  ==========  ==========  ==========
   fmin_ghz                2.936       2.937       2.833       2.834
   fmax_ghz                3.508       3.505       3.450       3.448
   overlap_steps           7.093       6.960       7.254       7.207
   start_ns                18.630      18.637      34.375      34.386
   amplitude_v             1.5025      1.5026      0.8022      0.8022
   power_mw                11.041      11.069      9.619       9.621
   step_b07_mhz            27.38       27.39       28.01       28.01
   kvco_b07_mhz_v          243.9       240.0       253.6       252.2
   Kvco, largest change    -2.0 %                  -0.8 %
   kvco_half_spread_pct    5.13        3.22        12.38       13.24
   CPU, s                  440         149         303         111
   ======================  ==========  ==========  ==========  ==========

Divider bench step
   The div bench took 50 points an input cycle in each of its six runs. Its
   input is a source's sine, not a tank, and at 25 points a cycle the search
   gives the same fmax (6.0 and 4.2 GHz at tt and ss, -40 C), the duty reads
   48.555 against 48.564% and 47.379 against 47.480%, and each block's power
   moves by 0.5% at most (div8 at ss and -40 C). Run side by side at tt and
   -40 C, the old and new benches took 177 and 104 s of CPU, and at ss and
   -40 C, one after the other, 188 and 96 s. At ff and 125 C the new bench
   took 60 s and read 6.3 GHz and 49.96%.

Standby power read from the active run's state
   The power bench's standby run started its operating point from the last
   state of the active run, kept part of it and read 0.4397 mW at tt. With
   the active run at 6.25 ps it read 0.4168 mW, and a standby run alone from
   its own DC solution reads 0.4169 mW, the same from 20 to 200 ns (design
   run). The bench now resets the circuit before the standby run, as the vco
   bench does before each band point. The active run takes 6.25 ps steps in
   place of 3 ps, active_mw reads 15.957 against 15.975 mW and fosc_ghz 3.0414
   against 3.0443 GHz, and a run takes 141 s of CPU at tt against 228 s.

Wake bench held by its window
   The wake bench took 879 s of CPU at tt before these changes and 980 s at tt
   and 863 s at ss after them. It gave every figure of the old bench at tt
   (excursion 251.59 mV, band 8, first error -355.13 ps) and the excursion of
   the CI run of 3ab4e89 at ss (455.05 mV). Its four 10 ns band runs of the
   search's rule take about 25 s each, the filter and port measurements a few
   seconds, and the rest is the 346 ns transient of every block on transistors.
   That run takes 55,854 points, so its step is held at 6.25 ps, 50 points a
   tank cycle, throughout. In a 60 ns design run a step took 3.6 Newton
   iterations and 13 ms of CPU, three quarters of it in device evaluation, so
   the 300 ns window alone needs about 620 s on this machine. A release after
   the second reference edge, with 20 ns of tank in place of 40 ns, shortens
   the transient by 6% but moved the restart latency from 10.064 to 10.333 ns,
   the first error from -355 to -623 ps and the excursion from 251.6 to 300.9
   mV at tt. The 0.27 ns shift is most of a tank cycle, which points to the
   tank's phase at the release, so the excursion depends on that phase by tens
   of millivolts. That change was not kept. ngspice's device bypass saved 15%
   of the 60 ns design run and moved an fb edge by 0.35 ps, and it was not kept
   either. The bench now saves only the vectors that it reads.

Offset after the buffered states
--------------------------------

The figures in this section come from design runs of the pump bench's
offset part at schematic level: the deck that ``signoff sim`` writes for the
pump bench, cut after offset_ps, with signoff's ``.spiceinit``. With the
detector of the CI run of 3ab4e89 it gives that run's figures to four digits
(10.44 ps at tt, 11.02 ps at ss, 14.04 ps at ff). Each figure is the zero-charge
point at the window's low, mid and high points, and "ss at -40 C" is the row
pump_offset_cold.

Spread over process and temperature
   With the buffered states the three points read -3.0, -10.4 and -10.1 ps at
   tt, -2.1, -10.2 and -11.0 ps at ss, -6.6, -13.0 and -14.0 ps at ff and
   +4.0, -0.9 and +8.0 ps at ss and -40 C. Each corner spans 7.4 to 8.9 ps, but
   the high point moves by 19 ps between ss at 125 C and ss at -40 C with the
   same detector. The static up current exceeds the down current by 1.5 to
   2.0% at ff and by 0.7 to 1.1% at tt, against 0.1% at ss and 0.05 to 1.0%
   below it at ss and -40 C, which over the 195 ps overlap at ff accounts for
   about -3.5 ps there. To meet 10 ps, ff needs a shift of at least +4 ps
   while ss at -40 C takes at most +2 ps.

Later down turn-off
   A 1.26 um dn pull-down in place of 2.1 um turns the down switch off later
   and moves the points by +5.9, +4.6 and +4.7 ps at ff (-0.7, -8.4 and
   -9.3 ps) and by +7.0, +3.2 and +4.6 ps at ss and -40 C (+10.9, +2.3 and
   +12.6 ps), so it alone breaks pump_offset_cold.

Sharper up turn-on
   With a 2.4 um upb pull-down the up switch's turn-on seems to follow the
   PMOS threshold on the slow part of upb's fall. A 3.6 um pull-down moves
   the points by about -4 ps at ff and -8 ps at ss and -40 C. With the
   1.26 um dn pull-down beside it the points read -1.3, -9.8 and -10.5 ps at
   tt, -1.0, -10.3 and -10.9 ps at ss, -4.3, -12.7 and -14.1 ps at ff and
   +1.8, -4.9 and +4.5 ps at ss and -40 C. That centres ss at -40 C and leaves
   the other corners within 2.3 ps of where they were, so the detector now
   has these two sizes. ``signoff sim`` runs of the pump bench on b88518a
   give the same figures, and spur reads -73.4, -71.5 and -74.3 dBc at tt,
   ss and ff. The pfd bench on the same commit gives gain_ratio 0.90 to 1.06
   and pwin rising between 176.6 and 393.8 ps over the corners and both
   temperature ends (``signoff sim``, schematic). pump_offset is still open.

Other driver and receiver sizes
   From that detector, one run at the high point near the zero-charge point,
   with the slope of the first detector's two-run sweep there, gives the shift of each change at ff
   and at ss and -40 C: a 6.3 um up pull-down (dummy on earlier) +10.8 and
   +18.1 ps, a 2.1 um dnb pull-up +7.6 and +11.3 ps, a 0.84 um dn pull-down
   +4.7 and +7.0 ps, a 1.05 um reference receiver NMOS +9.5 and +15.3 ps and
   a 9.45 um upb pull-up -0.2 and +0.3 ps. A 6.0 um upb pull-down with a
   0.7 um dn pull-down moved ff the wrong way (-5.3 and -13.7 ps at the low
   and mid points) and ss at -40 C to +2.5 and -8.0 ps. Every change of the detector's timing shifts ss at
   -40 C 1.5 to 1.7 times as far as ff, while the two rows need the shift
   at ff to be at least 0.75 times that at ss and -40 C. A static change in
   the pump acts the same way, because the reset overlap is longer at ss: an
   up replica 1.8% wider moved the high point by +3.7 ps at ff and +7.4 ps at
   ss and -40 C (one run each, as above). The detector alone cannot meet
   both rows, so the spread between ff and ss at -40 C has to come down in
   the pump, for example with an up current whose excess at ff does not
   follow it to ss.

Pump recovery from en
---------------------

The figures in this section come from ngspice design runs of the pump_wake
bench and of the pump bench's offset sweep alone (schematic), at tt, ss, ff
and with ss devices at -40 C, unless a note names a ``signoff sim`` run. The
offset points are those of the low, mid and high points of the window with
ss devices at -40 C, against 3.98, -0.90 and 8.02 ps for the pump of commit
c569f14 in a ``signoff sim`` run of the pump bench.

Drain switches with kick cancellers
   The drain switches of Charge pump, Drain switches for the wake, were tried
   again with a PMOS capacitor on vbp and an NMOS capacitor on vbn whose
   channels form or vanish as en rises, sized from the triode-to-saturation
   change of the sources' gate charge and their overlap. The up current then
   settled within 2% in 38.6, 33.7, 22.1 and 43.8 ns at tt with cancellers 20,
   25, 30 and 38 um wide (1.4 um long), and in 20.6 to 46.0 ns with ss devices
   at -40 C. The residue depends on the canceller's width in no steady way,
   and the matching amplifier's 5 uA tails need about 26 ns to remove even the
   130 fC of the uncancelled kick, so the approach was dropped.

Sources left on in preset
   With xmoffn and xmoffp removed and nothing else changed, both currents stay
   within 2% through en's rise, but a detector pulse while en is low steers
   the running source into vctrl. With up held high, preset on and the filter
   and a 1.6 pF port on vctrl, vctrl rose by 279 mV at tt, because the preset
   switch passes the 200 uA with about 1.4 kohm. Preset switches 10 and 20
   times wider still left 250 and 200 mV with ss devices at -40 C, where the
   switch barely conducts at mid-rail. The detector pulses during the band
   search would move vctrl in the same way, so the paths to vctrl must be cut.

Enable switches of one type
   An enable switch between each steering switch and vctrl, a copy that is
   always on between each dummy switch and vbuf, and a bypass from ps or ns
   to vbuf while en is low brought both currents within 2% in 0.7 to 1.5 ns.
   The offset points, though, moved to 9.59, 9.39 and 13.72 ps with a 60 um
   PMOS up switch and 10 um bypasses on ps and ns. Bypasses from the enable
   switches' inner nodes to vbuf gave 7.23, 7.35 and 13.04 ps, and a 180 um
   PMOS up switch -2.70, -0.57 and 11.34 ps. Runs with the enable switch in
   one path only put the shift in the up path. A PMOS alone barely conducts
   at the window's low end with ss devices at -40 C and an NMOS alone at the
   high end, so the switch's inner node and ps move with vctrl. Transmission
   gates in both paths brought the low and high points back (Enable switches
   as transmission gates).

Bypass broken before the switch made
   With the 180 um enable switch driven from the minimum-size enable inverter,
   the bypass turned off about 1 ns before the switch turned on. ps then rose
   toward vdd, the first connection kicked vbp by 35 mV, and the up current
   took 12.2 ns to settle with ss devices at -40 C. The enable switches were
   then driven from en and enb and the bypasses from the two later stages of
   a sized inverter chain, so that each path to vctrl was made before its
   bypass broke, and the up current settled in 0.8 ns there.

Enable switches as transmission gates
   Each enable switch and its always-on copy is a transmission gate (a 180 um
   PMOS with a 40 um NMOS in the up path, a 24 um NMOS with a 48 um PMOS in
   the down path), the replica carries an eighth of each, the bypasses sit on
   the enable switches' inner nodes, and the sources, the replica and the
   bias loops run through standby, with the 0.8 pF xcgr. The up current
   settled within 2% in 1.15, 1.11, 1.16 and 1.02 ns after en rose at tt, ss,
   ff and with ss devices at -40 C, and the down current in 0.97, 0.78, 0.98
   and 1.61 ns. The offset points read 3.75, -7.23 and 8.90 ps (-0.23, -6.33
   and +0.88 ps from the pump of c569f14), and 3.77, -7.59 and 8.57 ps with
   both NMOS and PMOS halves twice as wide. A ``signoff sim`` run of the pump
   bench at tt gave -3.04, -9.66 and -8.93 ps (row pump_offset met with
   9.66 ps), -0.24, -9.44 and -4.52 ps at tt and -40 C, and a spur of
   -71.88 dBc. With up held high and preset on, vctrl moved by
   0.5 mV at tt with the 60 um PMOS enable switch (this check was not rerun
   with the transmission gates). The pump's supply current in standby rose
   from 201.5 to 425.8 uA at tt in that design deck, because the sources run
   into vbuf, and the power bench read 0.859 mW in standby at tt
   (``signoff sim`` run), against 0.440 mW before.

Wake deck stopped on the varactor model again
   With the transmission-gate pump, the wake bench read 165.31 mV at ss
   (``signoff sim`` run, 621 s of CPU), but at tt and ff the wake deck's
   operating point, solved with en_cp low and the pump's loops running,
   started gmin stepping, and the varactor model's cosh overflowed as in
   Detector clear and wake, Wake deck stopped on the varactor model. The
   bench refuses such a run, so row wake_excursion was not measured there. A
   .nodeset on the pump's vbuf, x, vbp, vbn, ps, ns and the enable switches'
   inner nodes near their working points did not remove it. The pump was
   returned to its gate-switched sources, and the transmission-gate pump
   waits for an operating point that the wake deck reaches without gmin
   stepping.

Sources started by en_osc
   The transmission-gate pump now takes a second enable, en_source, which
   the analog top drives from en_osc. en_source runs the sources, the
   replica and the bias loops, and en (en_cp in the analog top) only closes
   the transmission gates to vctrl. In standby both are low, and xmoffn and
   xmoffp hold the sources off as before. At wake the sequencer raises en_osc
   32 reference cycles (320 ns) before en_cp, so the sources have that long
   to settle into vbuf through the bypasses. The pump_wake bench now runs
   twice, once with en and en_source rising together and once with the
   sources already running when en rises. The table gives the time for each
   current to settle within 2% after en's rise (``signoff sim`` runs,
   schematic, ss at 125 C).

   ============  ============  ============  ============  =============
   Corner        Up, cold, ns  Down, cold,   Up, running,  Down, running,
                               ns            ns            ns
   ============  ============  ============  ============  =============
   tt            212.1         16.9          1.34          1.00
   ss            188.6         13.3          1.09          16.37
   ff            208.6         37.0          1.14          0.98
   ss at -40 C   294.8         21.9          1.02          1.69
   ============  ============  ============  ============  =============

   Every cold start ends inside the 320 ns wait, with the least margin at
   ss and -40 C. With the sources running, the down current at ss takes
   16.37 ns against 1 to 2 ns elsewhere. Its cause was not traced. The
   power bench read 0.415 mW in standby and 16.01 mW active at tt
   (``signoff sim`` run, 85 s of CPU), against 0.417 mW in standby before,
   because the sources stay off in standby.

Wake deck started from the standby run
   With the sources running while en_cp is low, the wake deck's operating
   point failed at tt and ff again (Wake deck stopped on the varactor model
   again). Design runs of that operating point alone, with band 7, showed
   that Newton misses it and that gmin stepping then overflows the varactor
   model's cosh. An itl1 of 1000, source stepping in place of gmin stepping,
   an rshunt of 1 Gohm or 1 Tohm and the default solver in place of KLU
   each left the overflow in place. Nodesets at the converged values of the
   pump's ruo and vgr and of fb removed it at tt, but nodesets 10 mV away
   from those values did not. The bench now first runs the standby state
   for 1 us, with en_osc rising after a standby operating point, the tank
   not kicked and the reference held low, and then starts every node of
   the wake deck at that run's last value. The wake deck's operating point
   then solves without gmin stepping at tt, ss and ff, and the standby run
   takes about 4 s of CPU. The standby run's own operating point passes
   through dynamic gmin stepping without an error, as the wake deck's
   operating point with the gate-switched pump also did at tt (band 7).

   The wake bench then met row wake_excursion at every corner (``signoff
   sim`` runs, schematic). Before, the figures are those of the clean-clone
   CI run of 6c38c41.

   ======  ==============  =============  ============
   Corner  Before, mV      After, mV      CPU, s
   ======  ==============  =============  ============
   tt      248.9           84.08          588.3
   ss      449.0           162.11         531.4
   ff      354.6           120.53         568.1
   ======  ==============  =============  ============

   A run at ss without the standby start, whose operating point solved
   without an error, gave the same 162.11 mV in 509.1 s of CPU.

   The pump bench with the pump started by en_osc gave the offsets below
   (``signoff sim`` runs, schematic, on a machine with a load of about 12).
   The tt run also ran the eight mismatch samples, whose worst spur read
   -71.93 dBc and whose offsets ranged from 4.71 to 10.03 ps, and tt at
   -40 C, which read 10.56 ps.

   ============  ========  ========  ========  =========  ===========
   Run           Low, ps   Mid, ps   High, ps  Spur, dBc  Before, ps
   ============  ========  ========  ========  =========  ===========
   tt            -1.21     -8.92     -9.29     -72.01     10.50
   ss            -0.80     -8.83     -9.22     -75.37     10.91
   ff            -4.63     -11.54    -13.10    -73.66     14.07
   ss at -40 C   3.04      -8.85     5.96                 8.02
   ============  ========  ========  ========  =========  ===========

   The last column is the worst point of the pump of c569f14, from the
   clean-clone CI run of 6c38c41 at tt, ss and ff and from the reference
   run of this section at ss and -40 C. Row pump_offset is met at tt and ss
   in these runs but not at ff, and pump_offset_cold is met. The leak bench
   at ff and 125 C read 0.359 nA (row leak) and 0.478 mV (row pump_ripple)
   in 295 s of CPU, so the wider switches on vctrl keep both rows. The pump
   is kept.

Bench time
----------

The pump, leak and detector benches were timed with ``signoff sim`` and
``-j 1`` on a machine that ran other simulations, where one run's CPU time moves
by a third with the load, so each pair below ran under about the same load
(before: the decks of c569f14). The old pump deck alone took 549 to 941 s in
three such runs, and the pump's pair below ran side by side. The pump bench now
runs its two oscillator runs at 6 ps steps and its preset run without clock
breakpoints, and the leak bench runs at 6 ps steps. The detector bench's deck
is unchanged: 50 ps steps in its window runs gave the same figures in 214 s, so
they were not kept.

=====  ==========================  =========  ========  ==========================================
Bench  Run                         Before, s  After, s  Largest change of a figure
=====  ==========================  =========  ========  ==========================================
pump   tt, and tt at -40 C         594        534       kvco_mhz_v -0.15 MHz, preset_settle_ns +0.9 ns
leak   tt at -40 C                 359        278       fosc_high_ghz -1.5 MHz, leak_mid_na -0.006 nA
pfd    tt at 125 C                 210        210       unchanged deck
=====  ==========================  =========  ========  ==========================================

The pump bench's offsets, currents, power and spur read exactly the old
figures at tt and at tt and -40 C, since its comparison runs are unchanged.
At ss its offsets are the old ones too, kvco_mhz_v reads 0.95 MHz (0.3%)
lower, the spur 0.02 dB lower and preset_settle_ns 0.1 ns shorter. The same
oscillator and preset runs in a design deck gave kvco_mhz_v 0.85 MHz lower
and preset_settle_ns 0.4 ns shorter in the first mismatch sample at ss, and
at ss and -40 C the new deck reads pump_offset_cold 8.02 ps, with no old run
to compare. Each bench stays above the time aimed for (3 minutes a run for
the pump and leak benches and 2 for the detector bench), because most of its
time goes to comparisons or tank cycles that its figures need at the present
steps.

Comparisons need 10 ps steps
   To shorten the pump bench, its comparison runs were tried with longer
   steps. At 20 and 40 ps a comparison's net charge at tt moved by up to
   0.12 fC from its figure at 10 ps, which is 6 ps of offset, and at 100 ps
   by up to 0.19 fC (design runs of the pump bench's deck at tt). A truncation
   tolerance of 1 in place of 7 held the charge within 0.015 fC at every step
   from 10 to 100 ps, but it moved fb's edge by 0.1 ps, and at 100 ps steps
   it moved the bench's offsets by up to 0.58 ps at tt and -40 C (``signoff
   sim`` run). In the detector bench it made the run slower, 244 s of CPU
   against 210 s at tt and 125 C. KLU in place of the default solver gave
   the pump's comparison run no gain. The comparisons keep 10 ps steps and
   the default tolerance.

Comparisons read early
   Reading each error's second comparison in place of its fourth, with the
   two errors of a window point in one run, gave the same offsets within
   0.17 ps at tt and at tt and -40 C, but moved them by up to 0.96 ps at ss
   and 0.65 ps in the first mismatch sample at ss (``signoff sim`` runs). At ss
   the comparisons' pin errors lie 26 to 46 ps from the zero-charge point, so
   the secant carries the 2% of charge that the pump has not yet settled
   into the offset. The four comparisons of every run are kept.

Leak points closer together
   Starting the leak bench's low and high points 160 ns after their steps in
   place of 200 ns left the high point, which follows a step of 0.9 V,
   unsettled. Its leakage read -1.15 nA with 1.30 nA of drift between the
   two halves of the average, against -0.64 nA and -0.23 nA from 200 ns
   (``signoff sim`` run at tt and -40 C). The points keep 200 ns.

Clock breakpoints in a stopped run
   The pump bench's preset run stops both clocks by setting their level to
   zero, but their sources still placed four breakpoints every 10 ns, so the
   1 us run took 5129 steps. With the clocks' first edges moved past the
   run's end it takes 1041, and the preset figures agree within 0.9 ns.

Split loop run
--------------

The figures in this section come from design runs of the split run's decks at
tt (ngspice, schematic with the drawn prescaler extracted, outside signoff).

Ripple window on the settling run's step
   The settling run takes a 100 ps time step, since 100 ps moved the errors
   after a 3 ns step by under 1 ps against 20 ps in half the CPU. The ripple
   measurement then refused the settling run's waveform as sampled too
   coarsely for 6.4 GHz, and the judge stopped. The behavioural oscillator has
   no tank, so the settling run is judged without the ripple, and ripple_mv
   comes from the transistor run.

Reference placed without its own delay
   The first transistor run started in lock placed the reference's source at
   fb's first edge plus the settled error of 3 ps. ref_in crosses mid-rail
   about 65 ps after its source starts to rise (100 ps edge, 50 ohm and the
   pad's 300 fF), so the first comparison read 68 ps and the error was still
   falling from 71 ps to 8 ps over the run's 14 comparisons. The source now
   starts earlier by the delay that the settling run measures between its
   source and ref_in's crossing, since both decks share that path.

Slow fb edge in the behavioural divider
   The behavioural divider drove fb through 1 kohm with a tanh edge of 129 ps
   from 10 to 90%, where div8's output stage gives 44 ps. The settling run at
   tt then settled with fb 21.8 ps ahead of the reference (``signoff sim`` run
   of the loop bench at tt), where the whole transistor deck had ended 4.3 ps
   off after 1.2 us (``signoff sim`` run on 9ecc125). A slow edge lengthens
   the delay of the detector's fb receiver (the core error read 12.6 ps), so
   the loop settles with fb further ahead at the pins. The transistor run
   started there was still moving 1.4 ps a cycle and read 22.5 ps. The
   divider's edge is now fitted to fb's rise time in the placement's start
   run, behind 100 ohm, and gave 46.9 ps in a design run for a 44 ps target.

Tank start in the judged cycles at ss
   The transistor run skips the comparisons whose quiet window starts before
   the placement's start run settled within 0.1 MHz. At ss that run settled
   from 8 ns, so only the first comparison was skipped, and the next two
   cycles still carried the charge that the varactors' wells take as the
   tank's amplitude grows (+2.2 and +0.8 fC against an error of +10 ps), so
   lock_cycles read 8 (``signoff sim`` run of the loop bench at ss). At tt and
   ff the skip lasted 30 ns and every judged cycle counted. The skip now also
   lasts at least the start-up step's time constant, which the placement fits
   (26.1 ns at ss, 23.7 and 21.1 ns at tt and ff, where the 30 ns skip is
   kept), and the rerun at ss counted 10 of 10.

Transistor lock point away from the settling run's at ss
   With the thirteen-unit filter, the clean-clone CI run of 6c38c41 counted
   9 of 10 at ss (10 of 10 at tt and ff). The settling run ends at +9.48 ps,
   but the whole transistor deck started from that state moves its error
   from 9.4 to 14.0 ps over the judged cycles, so its own lock point lies
   about 5 ps further out, and the first judged cycle (+10.75 ps) still
   carries +0.69 fC, the sign of the error. The transistor run is therefore
   not yet started in lock at ss. The three records of the row are the
   whole 1.2 us transistor run on 9ecc125 (0 of 10 at ff, the error still
   drifting), the split run with the longer skip on 92aab05 (10 of 10 at
   every corner with the fifteen-unit filter), and this run. Starting the
   transistor run at the transistor deck's own settled error, for example
   from a short transistor run of the placed state, is the next step.

Twelve C1 units and R 15% lower
   The filter was first built with twelve C1 units and R of 7.2 kohm (48.0
   pF and 7.21 kohm measured at tt). The model bench gave wake_lock 2.21,
   1.67 and 1.24 us at ss, tt and ff, margins of 55.9, 54.5 and 51.4
   degrees at worst over the reachable lock points, bandwidths from 1.62 to
   2.56 MHz and cold_lock 12.97 to 13.35 us, with no ramp drop (model bench
   runs on 9a80023 at tt and ff, and at ss on 6b19cc8 with the same filter
   uncommitted). The gain bench on f060c49 gave 1.96 MHz and 53.0 degrees at
   ff and 2.43 MHz and 55.9 degrees at ss. The design points of
   model/loop_design.py, whose span ends lie 56 MHz either side of the band's
   mid-rail frequency, then left the crossover at 1.37 MHz at the high span
   end at ss and -40 C with the pump's static current, under the 1.5 MHz
   that its test holds. The port_design bench at ss and -40 C on f060c49
   measured that point again at 1.100 V and 195.1 MHz/V, as in the table, so
   the filter was changed.

Thirteen C1 units and R of 8.1 kohm
   R sets the crossover at the span end, so it was held at 8.1 kohm, the
   least that keeps that end above 1.5 MHz (1.51 MHz). In the model on the
   parameters of the runs above with R and C1 scaled, twelve units with 8.1
   kohm gave wakes of 2.48, 1.90 and 1.44 us at ss, tt and ff but 49.8
   degrees at ff, twelve units with 8.2 kohm 49.6 degrees, and eleven units
   with 8.1 kohm 49.0 degrees. Thirteen units with 8.1 kohm gave 2.69, 2.05
   and 1.58 us with 50.5 degrees or more, and model/loop_design.py gives
   52.2 degrees and 1.51 to 2.76 MHz over every lock point and span end at
   the pump's static current. The filter was built so.
   The model bench gave wake_lock 2.68 and 2.04 us at ss and tt, margins of
   53.5 and 52.9 degrees at worst over the reachable lock points against 55.9
   and 54.5 with 7.2 kohm, bandwidths from 2.02 to 2.71 MHz, cold_lock 13.36
   and 13.05 us, jitter 0.597 and 0.376 ps, and no ramp drop or band change
   (model bench runs on 961b124 at ss and 9a477eb at tt, 52.0 pF and 8.08
   kohm measured at tt). The wake now meets its row but not the 2.5 us of
   the plan's lock budget at ss, where R C1 is 0.56 us (9.65 kohm and 58.2
   pF measured). At ff the model bench on 5faf060 gave 1.56 us, 50.7
   degrees at worst, 1.74 to 2.76 MHz and cold_lock 13.37 us, so the row is
   met at every corner. With the last C1 unit moved to vctrl (the planted
   fault, on a copy of 2d33d7f), the gain bench at ff gave 42.3 degrees
   against the 54.0 of the model bench at ff.

Ramp case on the logic
----------------------

Band chosen at 125 C
   The first run of the ramp cases (design run of the logic bench, RTL on the
   model's plant) compared the logic's band with that of the model's own ramp
   and failed from 125 C, where the logic kept band 1010 and the model 1001.
   Band 1010 counts 257.74 there, within one of the keep threshold, and the
   logic's synchronised gate read 257 where the model's count read 258. The
   search allows both. The model's ramp in the case now starts from the
   logic's band, and the case compares where each ramp first drops and vctrl
   at the far end. Note that from 125 C the model bench's ramp rows cover
   band 1001 alone, while the chip can also keep 1010, whose lock point falls
   to 0.7162 V at -40 C (logic bench on c865e74), inside the window.

Lock held outside the window
   On a copy of c865e74 whose plant drifted six times as far during the ramp
   (a deliberate test bug, not kept), the ramp from 125 C left the window at
   62.53 C in the logic and in the model alike, and vctrl fell to 0.325 V in
   the 2000 cycles that followed while ``lock`` stayed asserted without
   ``lol``. The band table is extended in a straight line past the window and
   the pump keeps most of its current there, so the lock detector alone does
   not see the exit. The case counts an exit from the window as a drop, as
   the model does, and failed three checks. The ramp from -40 C stayed inside
   the window on that copy (1.2034 V at most) and with twelve times the drift
   (1.3402 V), because the typical table's drift over the range falls from
   30.5 MHz at 0.9 V to 0.2 MHz at 1.35 V in band 1000.

Unbounded run after a drop
   A stair that starts out of lock runs whole, so a ramp that lost lock early
   would clock up to 1.65 million cycles, about 12 minutes of CPU at 0.45 ms a
   cycle, beyond the bench's 10 minutes. A copy with four times the drift ran
   25000 cycles a stair after its drop. The ramp now stops 2000 cycles after
   the first drop, and its length check then fails.

Model's lol rule
   The model's loop cleared ``lol`` after a search on lol and never relocked
   while ``lol`` was set, whereas the logic keeps ``lol`` until it is written
   clear and relocks on the same band while it is set. The ramps set search on
   lol, so their figures did not change. The model now follows the logic.

Oscillator, divider and power bench time
----------------------------------------

The figures in this section come from ``signoff sim`` runs of one bench at one
corner on the shared machine, with five to nine other simulations beside them,
and from ngspice design runs of the same decks with ``rusage`` after each
analysis. The old decks are those of 0b7635f. A CPU time is that of the whole
``signoff sim`` command, and it moves by up to a fifth with the machine's load,
so the paired runs in the first table ran one right after the other. The other
runs of that table ran in two groups about twenty minutes apart, at loads of 6
to 9 before and 5 to 7 after.

=====  =================  =========  ========
Bench  Run                Before, s  After, s
=====  =================  =========  ========
vco    tt, -40 C, paired  103        64
vco    tt, -40 C          96         68
vco    ss, 125 C          84         74
vco    ff, -40 C          92         66
div    tt, -40 C, paired  71         51
div    tt, -40 C          56         49
div    ss, 125 C          48         41
div    ff, -40 C          58         58
power  tt, paired         89         64
power  tt                 78         69
port   tt, paired         2.6        2.7
=====  =================  =========  ========

Where the time went
   In a design run of the old vco deck at tt and -40 C, a band point took
   1.5 s of CPU. Its transient took 1.35 s for 1526 points of 5 ps at 3.2
   Newton iterations a point, its operating point 0.06 s and the reload after
   ``reset`` 0.07 s. The start run took about 14 s for 16,026 points, so the
   48 band points were four fifths of the bench. In a design run of the new
   power deck at tt the active run's transient took 10.7 ms a point at 3.8
   iterations, its operating point 1.4 s and the standby run 5 s. Each run of the div bench
   takes 7 to 10 s for 3500 to 4400 points.

Band points
   Every one of the 48 points is still run, because each band's Kvco and
   reach use its low, mid and high points and the overlap is taken as a share
   of the step between mid points. A band point now takes 6.25 ps steps, 50
   points a tank cycle at 3.2 GHz. It counts two periods from 3.5 ns between
   interpolated crossings and stops at 4.75 ns, which holds three periods
   after 3.5 ns down to 2.4 GHz. The
   kick and the 3.5 ns before the count are kept, because the tank is not
   settled much earlier. In design runs of band 7 at tt and -40 C the
   amplitude reaches 99.5% of its peak at 3.5 ns and the frequency is then
   within 0.6 MHz of its value at 4.75 ns, while at 2 ns the top of the
   window still reads 5 MHz high. Counts over two, three and four periods
   from 3.5 ns agree within 0.15 MHz. The longer step lowers every frequency
   by 0.9 to 2.0 MHz. This is the trapezoidal rule's own error, which grows
   with the square of the step (1.4 MHz at 3.07 GHz and 1.8 MHz at 3.29 GHz
   in the design runs). The bench no longer solves an operating point only to
   read vdd, which now comes from its source, and the port bench does the
   same.

A point without reset
   To save the reload, band 7 was run at the window's foot after another
   point without ``reset``, and at its top after an operating point with the
   supplies at zero. The first read 3091.3 MHz against 3072.1 MHz from a
   reset circuit, and the second 3333.7 MHz against 3287.8 MHz (design runs
   at tt and -40 C). Every point still starts from a reset circuit.

Start run kept at 100 ns
   At ss and 125 C the tank starts at 34 ns, and at 100 ns its amplitude is
   still falling by 0.7 to 0.9% every 5 ns (0.810 V from 80 to 85 ns and
   0.790 V from 95 to 100 ns), with the core current falling alongside
   (design run). A shorter start run would move amplitude_v and power_mw, so
   it keeps its 100 ns and its windows, and its figures are unchanged.

Divider search on a 0.2 GHz grid
   The search now halves the 3.2 to 6.4 GHz bracket four times in place of
   five, so the bench runs five transients in place of six. fmax is the
   highest frequency that divided by exactly 32, so on the coarser grid it can
   only read lower, by 0.1 GHz at most. The row's 3.6 GHz lies on both grids,
   so its verdict cannot change. The 3.2 GHz run, which gives the duty and
   each block's power, is unchanged, and every run saves only the vectors
   that it reads. The 12 ns before the count is kept, because the chain is
   not settled much earlier. At ss and 125 C and 4.2 GHz the divide-by-4
   output still skipped cycles until 7.7 ns, and at ss and -40 C the buffer's
   bias node vbg still rose by 3 mV from 10 to 16 ns, while at 4.2 GHz the
   1.6 GHz duty fell from 46.4% at 11 ns to 45.4% at 22 ns (design runs).

Power windows
   The active run now stops at 30 ns and averages from 20 to 30 ns, one
   reference period with one reference edge and one fb edge in it, in place
   of 20 to 40 ns. The standby run stops at 30 ns and averages from 20 to
   30 ns in place of 40 to 60 ns. Both save only what they read. active_mw
   rises by 0.34% and standby_mw by 0.01%. fosc_ghz, now counted over 24
   periods from 20 ns, reads 7.2 MHz higher, because the loop is still
   moving vctrl during the run. The 20 ns before the window is kept, since
   the average over the reference period from 10 to 20 ns is 1.5% above that
   from 20 to 30 ns (design run of the old deck in ngspice's default mode,
   which reads 16.09 mW in place of the bench's 15.96 mW).

The vco bench's frequencies are lower by the step's error given above. Its
other figures read as below, and the last rows give the range of the change
over the 16 bands, in MHz and MHz/V.

==========================  =========  ============  =========  ============  =========  ============
Figure                      tt, -40 C  tt, -40 C     ss, 125 C  ss, 125 C     ff, -40 C  ff, -40 C
                            before     after         before     after         before     after
==========================  =========  ============  =========  ============  =========  ============
fmin_ghz                    2.937      2.936         2.834      2.833         3.008      3.007
fmax_ghz                    3.505      3.503         3.448      3.447         3.563      3.561
overlap_steps               6.960      6.965         7.207      7.199         7.439      7.428
start_ns                    18.637     18.637        34.386     34.386        12.927     12.927
amplitude_v                 1.5026     1.5026        0.8022     0.8022        1.5691     1.5691
power_mw                    11.069     11.069        9.621      9.621         11.842     11.842
step_b07_mhz                27.39      27.34         28.01      27.99         27.37      27.39
kvco_b07_mhz_v              240.0      239.7         252.2      251.8         254.1      253.9
kvco_half_spread_pct        3.22       3.03          13.24      13.24         18.42      18.18
f_bNN, change in MHz                   -1.9 to -1.0             -2.0 to -1.1             -1.8 to -0.9
kvco_bNN_mhz_v, change                 -0.6 to -0.2             -0.7 to -0.3             -0.3 to 0.0
reach_up_bNN_mhz, change               -0.6 to -0.3             -0.4 to 0.0              -0.5 to -0.2
reach_down_bNN_mhz, change             0.0 to +0.1              -0.6 to 0.0              +0.2 to +0.3
==========================  =========  ============  =========  ============  =========  ============

The div bench gives the old figures exactly, except fmax at ff and -40 C,
where the coarser grid reads 6.2 GHz against 6.3 GHz.

============  =========  =========  =========  =========  =========  =========
Figure        tt, -40 C  tt, -40 C  ss, 125 C  ss, 125 C  ff, -40 C  ff, -40 C
              before     after      before     after      before     after
============  =========  =========  =========  =========  =========  =========
fmax_ghz      6.0        6.0        4.2        4.2        6.3        6.2
phy_duty_pct  48.555     48.555     51.787     51.787     48.800     48.800
cml2cmos_mw   1.7671     1.7671     1.6737     1.6737     2.0631     2.0631
div2a_mw      1.7024     1.7024     1.5367     1.5367     1.9067     1.9067
div2b_mw      0.6850     0.6850     0.6536     0.6536     0.7654     0.7654
div8_mw       0.1382     0.1382     0.1344     0.1344     0.1534     0.1534
============  =========  =========  =========  =========  =========  =========

The power bench runs at tt only.

==========  ==========  =========
Figure      tt, before  tt, after
==========  ==========  =========
active_mw   15.960      16.015
standby_mw  0.41685     0.41689
fosc_ghz    3.0422      3.0494
==========  ==========  =========

The aims were 70, 50 and 90 s a run under the load of the clean-clone CI run
of 6c38c41, where the old benches took 111 to 149, about 100 and 141 s. The
paired runs here cut the vco bench by 38%, the div bench by 28% and the power
bench by 28%. The div bench's own cut is one transient in six, about 17%, and
the rest of its 28% is the load's. Scaled by 38%, 17% and 28%, the benches
would take about 70 to 90, 85 and 100 s on that load, so none of the three
aims is met. What is left is time that a figure needs at the steps that it needs: the
3.5 ns before each band point's count and the 100 ns start run, the 12 ns
settling and three fb periods of each divider run, and the 20 ns and one
reference period of the active power run, all at 50 points a tank cycle or 25
points an input cycle.

Detector and leak bench time
----------------------------

The pfd and leak benches are commands (``benches/pfd.py`` and
``benches/leak.py``) that run small decks through the corner's header and
netlist, so that no device runs in a transient that does not need it. The
figures that the rows use keep their names.

The detector bench solves its two static pumps in a deck of their own and runs
its comparisons without them, because they doubled the time of every
transient. Its second and third pwin runs test only the five inner points of
their bracket, since the run before has already found the upper end high. The
comparisons keep their 10 ps steps and the window runs their 20 ps steps. 50 ps
steps in a window run took 17% fewer points, but moved the margin between the
window's late signal and its clock by up to 1.1 ps, a third of the search's
step (design run at tt), so they were not taken. The comparisons' 10 ps is not
fine enough to spare either: the judged charge at an error of 10 ps read
0.168 fC at 10 ps steps, 0.215 fC at 5 ps and 0.266 fC at 20 ps (design runs
at tt), so the offset carries about 0.25 ps from the step already.

The leak bench runs the oscillator without the idle pump. At 50 points a tank
cycle the pump took more than half of each step (20 ns of the deck at tt and
-40 C took 8.35 s with the pump and 3.67 s without it). A second deck solves
the idle pump alone at the three points for its own current into vctrl and
vfilt, and runs an AC analysis from the varactor row to vctrl at twice the tank
frequency that the oscillator's run measured there. Each point's leakage is
the sum of the two currents, and the ripple at the pump's node is the row's
ripple times that transfer. The low point is averaged from 180 ns after its
step and the high point from 100 ns after its step, in place of 200 ns, so the
oscillator's run is 600 ns long in place of 736 ns.

The runs below were made with ``signoff sim`` and ``-j 1``, one at a time, at a
load average of 5 to 8 on the 8 cores. Before is the decks of 0b7635f and after
the decks of this change. Every figure in this section is from the schematic,
with the drawn buffer extracted in the leak bench.

=====  ===============  =========  ========
Bench  Run              Before, s  After, s
=====  ===============  =========  ========
pfd    tt               112        60
pfd    ss at -40 C      127        58
pfd    ff at 125 C      130        57
leak   tt at -40 C      230        99
leak   ss at 125 C      247        89
leak   ff at -40 C      241        100
=====  ===============  =========  ========

Every figure of the detector bench reads exactly as before in these three
runs, and the planted fault pwin_short_resistor, applied to a copy, still
fails row pwin_low at ff and -40 C (105.32 ps). A pwin figure can still move
by one step of its search (3.24 ps) where a comparison lies within a fraction
of a picosecond of pwin's threshold, because the comparisons before it are no
longer the same. The leak bench's figures compare with the old ones as
follows, over the same three runs.

============================  ===================================================
Figure                        New against old
============================  ===================================================
fosc                          the same to 0.1 MHz
row ripple                    within 0.03%
pump's share of the leakage   under 0.03 nA at these points
leak at the mid point         within 0.011 nA
leak at the low point         within 0.07 nA
leak at the high point        within 1.7 nA (see High point wander)
ripple at the pump's node     0.7 to 5.1% higher (see Ripple from the transfer)
============================  ===================================================

Deck run by hand without the start-up file
   A copy of the detector deck run by hand read an offset of -1.40 ps at tt
   against 9.90 ps from ``signoff sim``. signoff's start-up file sets
   ``numdgt=10``, and without it the deck's ``set`` variables, which carry the
   secant's errors and charges from run to run, kept four digits. Run a deck by
   hand with ``SPICE_USERINIT_DIR`` set to the ``spice`` folder of a
   ``signoff sim`` run.

Ripple run with the pump
   The first split of the leak bench kept the pump in a second oscillator run
   for the ripple, 224 ns long with 32-cycle windows from 70 ns after the start
   and 55 ns after each step. Each run paid for the tank's start, and the bench
   took 190 s against 230 s at tt and -40 C. Its 32-cycle transform also read
   the ripple 1.1% low at the low and high points, because the integral's
   partial steps at the window's ends let the control voltage's DC leak into a
   ripple of 0.5 mV. The AC transfer from the row replaced that run.

Ripple from the transfer
   The transfer gives a ripple 0.7 to 1.4% above the old transform at tt and
   -40 C and at ff and -40 C, and 1.3 to 5.1% above it at ss and 125 C, where
   the ripple is 0.2 to 0.33 mV on a DC of up to 1.35 V. A transform of the old
   run's waveform with the window's ends placed exactly lies 0.4 to 0.6% under
   the transfer's figure at tt and -40 C and at ss and 125 C, where the old
   transform read 1.0 to 4.4% low. The rest matches the trapezoidal rule at 25
   points a cycle of the second harmonic, which moves an RC response by about
   0.5% (tan(pi/25)/(pi/25) = 1.0053).

Low point at 140 ns
   With the low point averaged from 140 ns after its step, it read -0.40 nA
   at ss and 125 C against 0.05 nA before, with 0.46 nA of drift between the
   halves. The old run's waveform there settles within 0.1 nA only from 170
   ns after the step (0.46 nA at 140 ns), so the low point now waits 180 ns.

High point wander
   From about 100 ns after the step up, the high point's 100-cycle average
   wanders with its window's start: from -2.1 to +2.6 nA between 100 and 200 ns
   after the step at tt and -40 C (period about 44 ns), and from -3.1 to -0.3 nA
   at ss and 125 C, in the old deck. The mid and low points settle smoothly.
   The oscillator's run without the pump shows it too (0.6 to 1.4 nA of drift
   between the halves), so it is not the pump's. The high point's leakage
   therefore moves by up to about 3 nA whenever its window moves, against the
   row's 40 nA.

Pump gain at ss and 27 C
   The detector bench run with ss devices at 1.71 V and 27 C, a point between
   the specification's corners that CI does not run, reads gain_ratio 0.7936
   (slope 133.84 uA against 168.6 uA static), under row pump_gain's 0.85, in
   the old deck and the new alike. At ss and -40 C and at ss and 125 C it reads
   1.0307 and 1.0558. The pump's slope at the zero-charge point was not
   studied further there.

Ripple at the pump's node
-------------------------

The figures in this section come from ngspice runs of the schematic with the
drawn prescaler extracted at ff (1.89 V and -40 C) unless a note names
another corner. They are ``signoff sim`` runs of the named bench, or design
runs outside signoff of the loop bench's transistor deck (every analog block
on transistors, band 5 preset at the loop's lock voltage of 1.0013 V, the
reference running) and of the leak bench's deck.

Two measures of one ripple
   The loop bench's ripple_mv is the peak to peak of the 6.4 GHz component
   at vctrl, while the leak bench's ripple_mv (row pump_ripple) is its
   amplitude, half of that. The leak bench's deck held at its mid-rail point
   (band 7, 0.945 V) and measured as the loop bench measures read 2.50 mV
   where the leak bench reports 1.26 mV, so that bench's worst point
   (1.54 mV at the window's high point) is 3.09 mV peak to peak.

Ripple in the loop at ff
   With R3 of 2.0 kohm the transistor deck read 2.92 mV peak to peak at the
   pump's node and 139 mV on the varactor row, as the loop bench's 2.93 mV in
   the CI run of 6c38c41. The row carries 47.7 times the pump's ripple there
   and 48.3 times in the leak bench's deck, so the third pole attenuates
   alike in both benches. The ripple window starts 2 ns or more after the
   pump's last pulse, and the pump's switching adds nothing that this ratio
   shows. The rest of the difference is the row's own ripple, the second
   harmonic that the varactors' wells take from the tank. The loop at ff
   locks in band 5 near 1.0 V, where the leak bench's deck held in the same
   band reads 129 mV on the row and 2.69 mV at the pump. The tank also swings
   wider in the loop (3.13 V peak to peak differential against 2.93 V), where
   vb comes from the bias block in place of the bench's ideal 20 uA mirror.
   That last cause was not isolated by a run.

Third pole's resistor raised to 3.3 kohm
   The ripple at the pump falls as 1/(R3 C2), with the wiring counted in C2.
   R3 adds lag only through the port and C3 behind it, while C2 adds to the
   filter's main pole through R, so R3 is the cheaper of the two. In
   model/loop_design.py with the pump gains of the CI run of 6c38c41, R3 of
   3.5 kohm cut the ripple by about 1.75 and lowered the worst margin over
   the design points from 50.7 to 48.4 degrees, and C2 of 1.3 pF cut it by
   about as much for 48.1 degrees. R3 was raised to 3.3 kohm with C2 and C3
   kept. A design run of the transistor deck with 3.27 kohm read 1.80 mV at
   54 ns where 2.0 kohm read 2.94 mV. The table gives the runs of the filter
   of c90e29d against the CI run of 6c38c41, where a range covers that run's
   three corners:

   ====================================  ======================  ====================  ====================
   Figure                                Bench, corner           R3 2.0 kohm           R3 3.3 kohm
   ====================================  ======================  ====================  ====================
   ripple_mv, mV peak to peak            loop, ff                2.93                  1.77
   ripple_row_mv, mV peak to peak        loop, ff                139 (design run)      139.9
   ripple_mv, mV peak to peak            loop, tt                1.65                  0.99
   pump's node ripple, mV peak to peak   design run, ss          0.88 (loop bench)     0.53
   pump_ripple, mV amplitude             leak, ff                1.54                  0.93
   leak, nA                              leak, ff                0.30                  0.32
   lock, ps                              loop, tt and ff         14.24, 17.25          14.15, 17.67
   lock_cycles                           loop, tt and ff         10, 10                10, 10
   model_agreement, %                    loop, tt and ff         8.06, 3.08            12.42, 8.88
   settling run's undershoot, ps         loop, tt and ff         -73.2, -81.2          -86.8, -87.4
   model's undershoot, ps                loop, tt and ff         -70.4, -82.9          -80.0, -88.7
   loop_gain_pm, deg                     gain, tt, ss and ff     53.80, 54.48, 53.94   51.92, 52.56, 52.21
   third pole, MHz                       gain, ff                37.9                  22.8
   phase_margin, deg                     model, tt, ss and ff    53.94 at ff           52.14, 52.56, 52.21
   wake_lock, us                         model, tt, ss and ff    1.51 to 2.63          1.99, 2.62, 1.52
   span_pm_deg, deg                      model, tt, ss and ff    50.6 or more          50.50, 52.56, 48.66
   ====================================  ======================  ====================  ====================

   The loop settles with less damping, and at tt the model follows it less
   closely, though within its row. Both leak bench columns come from
   ``signoff sim`` runs on 0b7635f and c90e29d. The node's DC leakage does
   not depend on R3, and its change lies within the drift of 0.1 nA that the
   bench prints between the halves of its window.

Margin at the lock points that drift reaches
   Every row holds with R3 of 3.3 kohm, but the model bench's margin over
   the lock points that drift reaches from the searched band (span_pm_deg)
   fell from 50.6 to 48.66 degrees at ff, under the 50 degrees that design
   review R24 holds there. No five-element filter meets both targets at ff.
   In model/loop_design.py a worst margin of 50 degrees allows R3 of about
   2.4 kohm and 2.4 mV, and cutting C3 to 0.02 pF buys about 0.5 degrees.
   More C1 buys margin back but lengthens the wake, which reads 2.63 us at
   ss against its 3 us row (CI run of 6c38c41), so it was not tried.

Third pole kept at 2.0 kohm
   Design review R26 sets the target as the 6.4 GHz component at the pump's
   node, 2 mV or less, in the same terms in which it gives 29 mV at 6.4 GHz
   for a waveform of 58 mV peak to peak, so the target is the component's
   amplitude, as row pump_ripple holds it. The loop bench's 2.93 mV peak to
   peak at ff (CI run of 6c38c41) is an amplitude of 1.47 mV, within the
   target, and the open item that compared it with 2 mV compared a peak to
   peak figure with an amplitude. The 3.3 kohm resistor bought ripple that
   the target does not need at the cost of R24's margin at ff, so R3 was
   returned to 2.0 kohm (filter of 0b7635f) and the typical parameters with
   it. The loop bench still prints ripple_mv peak to peak.

Pump bench time
---------------

The pump bench runs as a command bench (``benches/pump.py``) of six small
decks, one after another, each on the corner's header and netlist. A deck
holds only the blocks that its own analyses drive. The CPU below comes from
a ``signoff sim`` run of d2d2a55 at tt, made right after a run of the old
deck (see Old and new figures):

=============  ===============================================  ==============================  ===========
Deck           Blocks                                           Analyses                        CPU at tt
=============  ===============================================  ==============================  ===========
static         two static pumps with their bias mirror, and     operating point and DC sweep    1.1 s
               the filter resistor copy
oscillator     oscillator in band 7, its buffer and its own     two 10 ns runs at 6 ps          5.0 s
               bias mirror
low, high      detector, pump and filter with the fb driver,    two 42 ns comparisons at 10 ps  24.5, 24.6 s
               the bias mirror and the spare mirrors' loads
mid            the same                                         three comparisons               40.6 s
preset         the same                                         1 us at 1 ns                    3.2 s
=============  ===============================================  ==============================  ===========

The spare mirrors of the comparison and preset decks each keep a load, so that
pbd carries the same gates and drain voltages as in the whole circuit. ibu and
ibn each get a static pump's 20 uA diode with the gates that it drives, vb gets
the oscillator's diode, and the buffer's ib sits at vdd, where en low leaves
it. The second comparison of each start point alters the fb source in place of
a reset, because a reset parses the deck and the kit's models again. Every
transient still finds its own operating point from the .ic lines.

The time step and the four comparisons of a run are kept, since either change
moved the offsets (Bench time). Each comparison run ends 1 ns after its
measured cycle, so it is no longer than the settling that it waits for. The
three start points, the zero-charge run at mid-rail, the 1 us preset run (which
has not settled at its end with ss devices at -40 C) and the 10 ns oscillator
runs are kept as they were.

Where the time went
   ngspice's own analysis times of the old deck at tt (242 s of CPU, the deck
   of 0b7635f run by ngspice with signoff's start-up file) were 175 s in the
   seven comparisons (24 to 26 s each, about 4500 time points), 25 s in the two
   oscillator runs, 5.2 s in the preset run, 5.1 s in the DC sweep and 1.4 s
   in the operating point. The other 26 s went to the first parse and eleven
   resets. Every analysis solved the whole circuit. A comparison without the
   static pumps, the oscillator and its buffer, which idle there, takes 10.5
   to 12.5 s at tt.

Old and new figures
   The old figures below come from the deck of 0b7635f and the new ones from
   the decks of d2d2a55, each in a ``signoff sim`` run that ran one deck at a
   time (sample 1 from ``--corner ss --samples 2 -j 1``). Every figure that
   both decks draw alike agrees within these tolerances: the offsets within
   0.015 ps, because ngspice's measures give the pin errors to 0.01 ps and the
   mid-rail offset rests on the zero-charge run's error, kvco_mhz_v within 0.05
   MHz/V, osc_swing_v within 1.1 mV, ripple_uv within 0.1 uV, spur_dbc within
   0.01 dB, preset_settle_ns within 0.4 ns, and the others to their printed
   digits. In the sample, the static currents, icp_r_v, r_filter_ohm,
   kvco_mhz_v, osc_swing_v and through kvco_mhz_v spur_dbc come from other
   draws (see Mismatch draws).

   The runs shared the machine with other simulations, and a run's CPU grows
   with the machine's load. Run one after the other at tt, with a load
   average of 4 to 5 on the eight cores, the old deck took 262 s and the new
   decks 102 s (user and system time of ``signoff sim``, 99.2 s of it in the
   bench's own ``cpu_s``). In the runs of the table the old deck took 269 s
   at ss and -40 C and 214 s a run at ss and 125 C, and the new decks 103 to
   131 s with a load average of about 6 to 8. Runs of the decks of 4970bf9
   and b78184b, whose static deck still held the detector, pump and filter,
   took 80.8 to 93.9 s with less load beside them.

   ================  ========  ========  =============  =============  =============  =============  ============  ============
   Figure            tt old    tt new    ss, -40 C old  ss, -40 C new  ss, 125 C old  ss, 125 C new  sample 1 old  sample 1 new
   ================  ========  ========  =============  =============  =============  =============  ============  ============
   r_filter_ohm      8077.61   8077.61   8873.33        8873.33        9649.46        9649.46        9654.11       9643.88
   icp_up_lo_ua      195.674   195.674   167.592        167.592        153.079        153.079        151.506       152.138
   icp_up_ua         202.278   202.278   172.553        172.553        159.896        159.896        158.167       158.961
   icp_up_hi_ua      202.572   202.572   171.897        171.897        160.298        160.298        158.475       159.416
   icp_dn_lo_ua      193.596   193.596   167.681        167.681        153.253        153.253        152.044       156.031
   icp_dn_ua         200.334   200.334   173.096        173.096        159.815        159.815        158.546       162.773
   icp_dn_hi_ua      201.126   201.126   173.571        173.571        160.388        160.388        159.124       163.358
   icp_r_v           1.62607   1.62607   1.53353        1.53353        1.54252        1.54252        1.52879       1.55138
   kvco_mhz_v        344.7     344.7     223.95         224            314.8          314.8          315.1         314.2
   osc_swing_v       2.48221   2.48223   3.16333        3.16438        1.65862        1.65815        1.58729       1.6947
   pfd_mw            0.129237  0.129237  0.113069       0.113069       0.121338       0.121338       0.121418      0.121418
   cp_mw             0.692994  0.692995  0.583993       0.583993       0.562015       0.562015       0.567879      0.567878
   offset_low_ps     -1.26536  -1.26521  1.84364        1.8441         -0.99911       -0.998013      4.8285        4.82883
   offset_mid_ps     -9.83588  -9.84819  -4.9475        -4.94413       -10.3145       -10.3133       -5.7781       -5.77561
   offset_high_ps    -10.498   -10.4978  4.55214        4.55229        -10.911        -10.9099       -6.11179      -6.10983
   offset_ps         10.498    10.4978   4.9475         4.94413        10.911         10.9099        6.11179       6.10983
   preset_target_v   0.9       0.9       0.855          0.855          0.855          0.855          0.855         0.855
   ripple_uv         123.5     123.6     112.9          112.8          168.7          168.8          105           105
   spur_dbc          -73.44    -73.43    -77.97         -77.97         -71.52         -71.51         -75.63        -75.66
   preset_settle_ns  190       189.6     1000           1000           292            292            356           356
   preset_settled    1         1         0              0              1              1              1             1
   preset_vctrl_v    0.8999    0.8999    0.8471         0.8471         0.8554         0.8554         0.8501        0.8501
   preset_vfilt_v    0.8999    0.8999    0.8433         0.8433         0.8554         0.8554         0.8501        0.8501
   ================  ========  ========  =============  =============  =============  =============  ============  ============

Conditional blocks in one deck
   The idle blocks were first left out of a single deck by ``.if`` on a
   parameter, switched by ``alterparam`` and ``reset``. With signoff's
   start-up file and the kit's models at tt, ngspice 45 then stops on the
   model cards whose parameters that corner leaves undefined (``rrdl``,
   ``cp1f`` and 43 more), as soon as the deck holds any ``.if``, even
   ``.if (1)``. The blocks therefore went into separate decks.

Oscillator run without a reset
   The second oscillator run first followed the first with vtun altered and
   no reset, in a deck that also held the pumps. It read 3.2406 GHz at 1.0 V
   against 3.2169 GHz after a reset, and kvco_mhz_v 463.2 against 344.7 at
   tt. Each oscillator run now starts from a parse of its deck.

Zero-charge run without a reset
   The mid-rail zero-charge run at first followed the two comparisons with the
   fb source altered. Its offset read -9.779 ps against -9.836 ps in the old
   deck at tt, while the first two runs' charges moved by under 4e-19 C (0.002
   ps). That run now starts from a reset and reads -9.848 ps.

Bare diodes on the static pumps' ib
   The first stand-in for each static pump was its 20 uA diode alone. At ss
   and 125 C the first comparison at the window's low end then read
   2.8117 fC against 2.8028 fC in the whole deck, and offset_low_ps moved by
   0.10 ps, while the other comparisons moved by 2e-18 C at most. With the
   real static pumps in place of the diodes the charge read 2.8028 fC again,
   and so it does with the diode and the five gates that ib drives in the
   pump, their drains held at vdd (design runs of that comparison alone).
   The decks now use the latter.

Mismatch draws
   A sample draws its mismatch in the order in which devices are placed. The
   comparison and preset decks keep the old order ahead of every block that
   they leave out, so their devices draw as in the old deck. The static and
   oscillator decks draw their own, so in a sample the static currents,
   icp_r_v, r_filter_ohm, kvco_mhz_v and osc_swing_v are other draws from the
   same spread. With the detector, pump and filter ahead of the static pumps,
   the static deck drew the old currents exactly (b78184b), but in design
   runs of that deck at tt it took 6.9 s of CPU against 1.5 s without them,
   so they were left out.

Mismatch samples at ss_cold
   The pump bench's eight mismatch samples at ss devices and passives with
   1.71 V and -40 C all ran (``signoff sim benches/crossings.toml pump
   --corner ss_cold --at temp=-40 -j 1`` on b78184b, one run at a time, 1019 s
   of CPU for the nominal run and the eight samples, with a load average of
   about ten on the machine's eight cores). Sample 8 had stopped with a time
   step too small in the varactor during the old deck's oscillator run,
   before the buffer was widened. The rows spur, spur_mismatch, pump_offset and pump_offset_cold are
   met there, spur_mismatch with -72.13 dBc at worst and the last two with
   4.94 ps in the nominal run. No row holds the offset over mismatch, and six
   of the eight samples read more than 10 ps at one of the window's points.
   The table gives the offsets at the window's low, mid and high points.

   ======  ======  ========  ========  =========  =======  =========  ======
   Sample  kvco,   low,      mid,      high,      spur,    preset     CPU, s
           MHz/V   ps        ps        ps         dBc      settled
   ======  ======  ========  ========  =========  =======  =========  ======
   none    224.00  1.84      -4.94     4.55       -77.97   0          94.3
   1       220.95  12.71     1.07      11.52      -81.00   0          96.7
   2       221.80  -4.41     -11.92    -2.44      -76.60   0          99.0
   3       219.85  16.47     8.57      16.62      -93.43   1          103.3
   4       229.00  -15.95    -29.96    -24.68     -72.13   0          127.3
   5       231.25  8.35      -1.83     3.84       -81.52   1          128.3
   6       215.85  8.69      0.56      10.92      -76.24   1          135.5
   7       233.95  6.98      -3.31     6.27       -78.64   0          125.6
   8       232.65  -6.82     -13.16    -4.99      -74.31   0          116.2
   ======  ======  ========  ========  =========  =======  =========  ======

Model bench time, second pass
-----------------------------

One pass of the model bench took 428, 388 and 423 s of CPU at tt, ss and ff in
the clean-clone CI run of 6c38c41, and 429.5 s in a ``signoff sim`` run at tt
on 0b7635f on this machine at a load of about 6, so a run at that load compares
with CI. The bench's own decks, rerun one by one at tt, took 1.9 to 2.1 s for a
band point in a deck of several (a deck's start adds 0.5 to 1.5 s), 10.6 s for
a 50 ns drift run, 115 s for the detector, 16.5 s for the divider restart, 10.9
s for the oscillator start, 17 to 18 s for the edge noise (12.2 s of it the
transient) and 7.3 s for a pushing run.

Band table from the search's trials
   The table measured every band at mid-rail at each temperature and every band
   that the search could pick at seven points of the window, 102 points at tt.
   Each temperature now runs one deck: its drift run, whose early count is band
   8's mid-rail point and the search's first trial, then the search's other
   three trials, code 0, and the searched band at both rails and at 0.15 and
   0.45 V either side of mid-rail, 10 points and the drift run. The search runs
   in ngspice on the drift-corrected counts, so that the trials need no deck of
   their own, and the script replays it on the echoed counts and fails when
   they disagree. The plant's counter reads a band's whole count or one more,
   by the phase at the gate, so the trials of the search that drops a bit
   counting 257 are measured too (band 9 at 125 C at tt, which the plant's
   search keeps there). The other bands' mid-rail frequencies follow from the
   inverse square of the frequency linear in the four bits, which the trials
   and code 0 always fix, and each other band's curve is the nearest measured
   curve moved in the inverse square of the frequency to its own mid-rail
   value. On the table of the CI run, the fit from the trials and code 0 missed
   the bands that it left out by 0.2, 0.6 and 0.1 MHz (median) and 1.0, 1.9 and
   0.3 MHz at worst at tt, ss and ff. Those bands are only counted by a search
   that the passing cases never start. Band 8's curve moved to band 9 at tt
   missed it by 0.4 MHz within 0.15 V of mid-rail and 0.9 MHz at the window's
   ends, against 1.1 and 2.5 MHz for the plain shift in frequency that single
   points took before. On the CI run's parameters at tt and ss, with only one
   band's curve kept at each temperature, the model gave cold start, wake and
   ramp figures within 0.01 us and no drop, and bandwidth and margin within
   0.7% and 0.12 degrees.

Band table past the window (model-table-edges)
   The model extended each curve in a straight line past the window out to the
   rails, where the plant clamps vctrl. A design run of band 8 at tt at 25
   points from rail to rail counted 3.054 GHz at 0 V and 3.380 GHz at 1.8 V,
   where the straight line gave 2.997 and 3.429 GHz, 57 and 49 MHz off, because
   the varactors flatten outside the window. A cubic spline through the seven
   points now measured follows that run within 0.5 MHz over the window, 2.5 MHz
   out to the rails and 3.4 MHz/V in Kvco near mid-rail, and every band is
   given on 91 points from rail to rail, which the plant interpolates as
   before. Five points (0, 0.6, 0.9, 1.2 and 1.8 V) missed by 5.7 MHz inside
   the window and were not kept. That design run, and the bench's own decks run
   by a script outside signoff, counted band 8 at mid-rail 1.8 MHz higher than
   the same decks run by the bench under ``signoff sim`` (3.19799 against
   3.19617 GHz at tt and 27 C), and the detector's slope gave 210.2 against
   215.4 uA. The cause was not found, so figures of decks run outside signoff
   are compared only with each other here, and the shape of the 25-point run,
   not its frequencies, chose the curve points.

Kvco at the lock point
   The table's search keeps a bit at a count of 257 from the frequency alone,
   while the plant's counter can read 258 from the same frequency, so the
   searched band's curve is not always the one that the plant locks on (at tt
   and 27 C the table measured band 9 and the plant locked on band 8, at ff
   and -40 C band 7 against band 6). Kvco at the lock point is now the
   spline's slope there, where it was the slope of a 0.15 V segment. It read
   335.7, 350.5 and 284.1 MHz/V at tt, ss and ff against 334.1, 348.7 and
   268.3. At ff the lock point lies 17 mV below mid-rail, where the old
   segments' slopes were 268 and 309 MHz/V on either side of mid-rail, so the
   old figure was the low one.

Detector and noise decks
   The detector's pwin thresholds now come from two runs in place of three,
   which leaves each within 10 ps, and its charge sweep leaves out the points
   at 150 ps either way, because the charge runs within 1% of a straight line
   from 60 to 300 ps. On the CI run's parameters the model gave the same cold
   start, wake and ramp figures at tt, ss and ff with pwin moved 60 ps either
   way and without the 150 ps points. The oscillator's ISF now comes from 14
   kicks in place of 20: on the kicked run at tt the fit to the first 14 lies
   within 2.3% of the fit to all 20 at every phase, and its mean square within
   0.8%.

Cuts tried and not kept
   A maximum step of 40 ps in place of 10 ps in the detector's runs halved
   their time points and saved about a quarter of the CPU, but moved the
   zero-charge point at tt from +9.90 to -1.14 ps. The edge-noise deck at 5
   points a decade in place of 10 took as long, because its transient takes
   most of it, and a 20 ps maximum step in that transient moved the stages'
   slopes by up to 20%. Leaving out the slope points at 4 ps either way moved
   the pump's gain by 1.5% at tt and 3.3% at ss. The mid-rail frequencies at
   -40 and 125 C, taken from 27 C and moved by band 8's change in the inverse
   square of the frequency, missed by up to 6 MHz, and one drift run for all
   three temperatures would miss by up to 2 MHz (the drift reads +1.65, -0.28
   and -0.78 MHz at ss at -40, 27 and 125 C), so each temperature keeps its own
   trials and drift run.

The model bench's figures (model on schematic with the drawn prescaler), before
in the clean-clone CI run of 6c38c41 and after in ``signoff sim`` runs on
f8be5fa, which gave every figure of the runs on 3691153 and 9aa1c75:

====================  =========  =========  =========  =========  =========  =========
Figure                tt before  tt after   ss before  ss after   ff before  ff after
====================  =========  =========  =========  =========  =========  =========
cold_lock_us          13.05      13.04      13.38      13.38      13.37      13.42
wake_lock_us          1.99       1.99       2.63       2.63       1.51       1.56
ramp_lock_drops       0          0          0          0          0          0
ramp_band_changes     0          0          0          0          0          0
bw_mhz                2.5454     2.5563     2.5323     2.5436     2.1221     2.2307
pm_deg                54.005     53.931     54.484     54.393     53.937     53.497
span_bw_low_mhz       2.1999     2.2343     1.9237     1.8994     1.7521     1.8389
span_bw_high_mhz      2.7728     2.7826     2.5323     2.5436     2.7757     2.7625
span_pm_deg           52.443     52.374     54.484     54.393     50.647     50.736
closed_bw_mhz         4.5104     4.5317     4.4812     4.5029     3.6885     3.9022
kvco_mhz_v            334.07     335.73     348.67     350.48     268.27     284.13
vlock_v               0.9169     0.9169     0.8136     0.8135     0.9273     0.9284
jitter_ps             0.3772     0.3780     0.6291     0.6306     0.4019     0.4076
jitter_oscillator_ps  0.0658     0.0653     0.0967     0.0968     0.2034     0.1992
jitter_pump_ps        0.3234     0.3241     0.5754     0.5769     0.3198     0.3277
jitter_filter_ps      0.1776     0.1781     0.2262     0.2269     0.1301     0.1345
jitter_edges_ps       0.0431     0.0433     0.0638     0.0640     0.0302     0.0309
vco_pn_1mhz_dbc       -119.26    -119.31    -116.81    -116.77    -108.54    -108.36
====================  =========  =========  =========  =========  =========  =========

Every other printed figure (band_code, pfd_delay_ps, pfd_offset_ps,
osc_start_ns, bias_start_us, restart_phase_ns, wake_start_phase_ns, icp_ua,
pump_gain_ua, capacitance_ratio and third_pole_mhz) read the same, within 0.01
in its last digit. At tt and ss every figure lies within 0.8% of the old one,
the span's crossover within 1.6%, and the lock points of the cold starts,
wakes and ramps within 2.2 mV. At ff the bandwidth, the closed-loop point and
the jitter follow Kvco at the lock point (above).

The CPU of a pass moved far more with the machine's state than with the
changes, so every run is listed with the load average at its start. The old
bench (0b7635f) took 429.5 s at tt at a load of about 6 and 523.5 s at a load
of 13, against 428.1, 387.7 and 423.0 s at tt, ss and ff in CI 6c38c41.

=========  ======  ======  ======  ===========================================
Files of   tt, s   ss, s   ff, s   Load at the start
=========  ======  ======  ======  ===========================================
3691153    277.3   288.1   276.2   about 6 to 7
9aa1c75    242.4   238.3   297.3   about 6, 6 and 12
f8be5fa    330.1   319.1   355.5   about 6 (10 over 5 minutes), 6 and 6
f8be5fa    308.1                   13
=========  ======  ======  ======  ===========================================

The band decks alone, run one after another at 27 C on the ss files, took 30.3
and 37.4 s as the drift run, three trial decks and the curve deck of 9aa1c75,
and 28.8 and 29.3 s as the one deck of f8be5fa. In the runs at a load of about
6 the pass took 238 to 297 s a corner, 0.55 to 0.7 of the old bench's 429.5 s.
The three runs of f8be5fa at the same load took 319 to 356 s with every deck
slower (the detector and port 109 s at ff against 77 s), so a pass under 300 s
is not shown for every state of the machine, and the open item stays until CI
gives its figure.

Filter design from typed-in gains (loop-design-typed-gain)
   model/loop_design.py sized the filter from pump gains typed in from model
   bench runs on 9a80023 (209.3, 182.4 and 260.7 uA at tt, ss and ff), which
   had drifted from the CI run's 215.4, 173.1 and 259.8 uA, and from typed-in
   design points, resistor and capacitor ratios and detector delay. The
   port_design bench now writes its measurements to design_points.json: the
   pump's gain at the zero-charge point, the detector's delay, the filter as
   measured at its corner and temperature, and the searched band's lock point
   and span ends with their ports. The script reads those files and scales the
   filter at each by its measured values against the tt file at 27 C. On the
   files of port_design runs at tt, at ss and 125 C and at ff and -40 C (on
   9aa1c75, kept as test cases), the built filter gives 53.4 degrees at worst
   and 1.64 to 2.60 MHz over the nine lock points and span ends (schematic
   inputs, model).

   1.0307 and 1.0558.

   The error was in the measurement. A copy of the detector deck that reads the
   pin error of every comparison along with its charge placed eleven
   comparisons from -9 to +23 ps about the zero-charge point, each after one at
   that point (design runs with ss devices at 27 C, schematic, with signoff's
   start-up file). The pin errors followed the source's steps within 0.2 ps.
   Under ngspice's default chgtol of 10 fC the slope between neighbouring
   comparisons swung from 102 to 218 uA, comparisons repeated at the
   zero-charge point read from 0.03 to 0.11 fC, and the slope over 4 ps either
   side was 131 uA, as in the bench. Steps that followed a step of the other
   sign, as in the bench, read within 0.04 fC of steps that followed the
   zero-charge point, so the history of the comparisons is not the cause. With
   chgtol at 1 fC the neighbouring slopes lay from 153 to 169 uA and the slope
   over 4 ps either side was 162 uA, and with chgtol at 0.1 fC it was 163 uA.
   The net charge of a 4 ps step is only about 0.65 fC, and the default
   tolerance let the time step leave errors of up to about 0.2 fC in it.

   The detector deck now integrates its charge under chgtol=1e-15, set on its
   options card, and its pwin runs, which read a level, return to the default
   after their reset. An ``option`` command in the control block would not do,
   because the reset that follows each ``alterparam`` drops it. The bench
   refuses a deck that integrates charge under a looser chgtol, following
   each reset as ngspice does, and the tests of the detector bench check that
   refusal, including a tolerance that a reset drops. No change to the
   detector or the pump was needed, so none was tried.

   The table gives the slope over 4 ps either side and its ratio to the mean
   static current. The new figures come from ``signoff sim`` runs of this
   change (tt, ss and ff with their temperature ends, and ss and ff at 27 C).
   The old ones come from runs by hand of the deck before this change on the
   same netlists, with signoff's start-up file, and reproduce the figures given
   above. Every figure is from the schematic.

   ===========  ==========  ==========  =========  ==========  =========
   Point        Static, uA  Old, uA     Old ratio  New, uA     New ratio
   ===========  ==========  ==========  =========  ==========  =========
   tt, -40 C    206.38      198.21      0.9604     197.99      0.9593
   tt, 27 C     201.31      192.30      0.9553     191.82      0.9529
   tt, 125 C    190.69      185.76      0.9742     181.41      0.9513
   ss, -40 C    172.82      178.13      1.0307     169.67      0.9817
   ss, 27 C     168.65      133.84      0.7936     159.76      0.9473
   ss, 125 C    159.86      168.78      1.0558     151.31      0.9465
   ff, -40 C    252.91      235.64      0.9317     238.54      0.9432
   ff, 27 C     246.42      224.36      0.9105     232.09      0.9418
   ff, 125 C    233.12      216.13      0.9271     218.42      0.9369
   ===========  ==========  ==========  =========  ==========  =========

   Row pump_gain is met at every point, from 0.9369 to 0.9817. At the points
   where CI judges the row the ratio moves from 0.9553 to 0.9529 at tt, from
   1.0558 to 0.9465 at ss and 125 C and from 0.9317 to 0.9432 at ff and -40 C.
   The move at ss and 125 C is the old time step error, not a change of the
   circuit. Some error is left at 1 fC: at ss and 27 C the deck with chgtol at
   0.1 fC reads 163.27 uA and 0.9681 against 159.76 uA and 0.9473, so take the
   new ratios as good to about 0.02. The tighter tolerance was not kept
   because it made the sweep deck 24% slower there (87.9 s of CPU against
   70.9 s, runs by hand). The old deck took 64.7 s there, so the change costs
   about 10% of the sweep deck's time at ss and 27 C. At ff and 27 C the whole
   bench took 68.6 s under ``signoff sim`` against 68.2 s for the old sweep
   deck by hand, on a shared machine.

   The pwin figures read as before, except pwin_rise_min at tt and -40 C
   (264.12 to 260.88 ps, one step of its search) and pwin_lag at ff and 27 C
   (205.79 to 196.07 ps), because the window's comparisons are placed about the
   zero-charge point, which moved by up to 1.05 ps (offset_ps at ss and -40 C,
   4.73 to 3.68 ps). Rows pwin_low and pwin_high are met at every point as
   before.

Two starts of the transistor deck
   The tank and the dividers of the whole transistor deck start from a
   balanced operating point, and the way the dividers leave it decides
   between two states of the tank that last for the whole run. In design
   runs of the transistor run's deck at ss (ngspice, decks of the
   ``signoff sim`` run of the loop bench on 0b7635f), a change of 10 uV in
   vfilt's preset, or of 0.2 mV in vctrl's, moved fb's first edge from
   8.907 to 7.654 ns (four tank periods) and ran the tank 1.1 to 1.2 MHz
   above the band runs' curve, from the first nanoseconds to the end of a
   40 ns run. The run that CI had made at ss was in the other state, which
   lies on the band runs' curve within 0.03 MHz. Every changed start whose
   tank was counted in those design runs took the fast state, and a
   transistor run so started 2.5 ps past its zero-charge error went from
   12.4 to 25.1 ps. At tt the two states lie 1.8 MHz apart in the first
   4.5 ns. The bench's own first-edge runs in the ``signoff sim`` runs below
   all took the band runs' state. A start can therefore not be
   carried from one run to another, and the first-edge run must use exactly
   the transistor run's presets. The first-edge runs now count the tank from
   3 to 4.5 ns, before the pump acts, against the placed band run over the
   same window, and move the presets by the gap until a run confirms the
   gap it was started for within 0.05 MHz. The divider's start needs a look
   by its owners, since the band search and the placement run the same
   start.

Transistor run started at rest
   At rest the loop holds its static error (9.9 ps at ss in the settling run)
   with no net charge a cycle, so a correction of the right sign is only seen
   while the error is still on its way to that point. The settling run reaches
   it from below, with charges of the error's sign. In the ``signoff sim`` run
   at ss on 0b7635f the settling run's last ten cycles read +9.35 to +9.48 ps
   with +0.03 to +0.15 fC each (settling_cycles_ok 0), and the transistor run's
   error went from 9.4 to 14.0 ps over its judged cycles, pulled out by a tank
   that ran faster than the settling run's fit. Its first judged cycle (+10.75
   ps) still carried +0.69 fC, most of it the wells' start-up charge, so
   lock_cycles read 9 (846.3 s of CPU, 761 s of wall time). The transistor run
   now starts on the C1 tail's last part: the reference's edge is placed 2.5 ps
   past the settling run's zero-charge error (each cycle's error plus its
   charge over the pump's gain, averaged over the last ten), and vfilt is
   preset above vctrl by the drop that the pump's mean current on that error
   makes across R (0.418 mV at ss). The judged cycles begin 1.4 start-up time
   constants in (35.1 ns at ss, the wells' charge down to a quarter) in place
   of one.

   =========================  =======  =======  =======  =======  =======
   ``signoff sim`` run        ss       ss       ss       tt       ff
   bench                      0b7635f  first    0e580d9  0e580d9  0e580d9
   =========================  =======  =======  =======  =======  =======
   lock_error_ps              14.13    14.08    17.48    18.48    19.30
   transistor_cycles_ok       9        10       10       10       10
   start error, ps            9.41     12.46    12.46    11.39    14.75
   slope, ps a cycle          +0.20    -0.06    +0.12    -0.24    -0.18
   judged charges, fC, from   +0.69    -0.51    -1.10    -1.38    -1.13
   judged charges, fC, to     -1.08    -1.28    -1.63    -2.78    -3.78
   presets moved by, mV                -0.42    +0.20    +0.42    +0.46
   =========================  =======  =======  =======  =======  =======

   The first version (column "first", a run of an uncommitted design state)
   moved the presets until the tank's count from 5 ns to fb's first edge read
   3.2 GHz, and preset vfilt at the placed preset. At tt one start put fb's
   first edge at 4.85 ns, inside the count, and the bench stopped. The count
   also reads the tank's start, which the placed band run shows 0.77 MHz above
   its own curve over 5 to 7.3 ns at tt, so the committed bench compares with
   that run over the same window. Its first-edge runs found the band runs'
   state at every corner, 0.06 to 0.17 MHz below the placed run, and raised the
   presets by 0.20 to 0.46 mV with vfilt a tail's drop above them. The tank
   then runs fast for the first cycles, and the error rises by 2.8 to 6.5 ps up
   to the first judged cycle, so lock_error_ps lies 0.7 to 2.5 ps under the
   row's 20 ps. The first version's start at ss, with vfilt on the placed
   preset, rose by 1.6 ps. The clean-clone CI run of 6c38c41 read 14.24 and
   17.25 ps at tt and ff with 10 of 10. A start at ff with vfilt on the placed
   preset and vctrl a tail's drop below it (``signoff sim`` run of 0e580d9 so
   changed, not kept) rose only from 14.75 to 17.4 ps but then fell past the
   zero-charge error to 12.2 ps, and its last five judged cycles carried +0.005
   to +0.164 fC, so it counted 5 of 10 with lock_error_ps 16.09.

Loop bench time
   By ngspice's analysis times at ss (``signoff sim`` run on 0b7635f), the
   placement's first run of 120 ns took 218 s, its three 35 ns runs 47 s
   each, the settling run 136 s, the transistor run 170 s and its first-edge
   run 20 s, and the model's inputs 208 s of wall time in their own thread.
   The first run now lasts 60 ns, two start-up time constants past the 10 ns
   from which the step is fitted, since it gives only the step and a secant
   point. The run from the final preset is dropped: the behavioural
   oscillator is fitted to the placed run and the secant's slope, so the
   settling run starts on its own line through 3.2 GHz (start_offset_mhz now
   reads 0). The transistor deck's first-edge runs (15 ns each) run beside
   the settling run, after the model's inputs, so that two simulations run
   at most.

   =============================  =======  =======  =======  =======  =======
   ``signoff sim`` run            ss       ss       ss       tt       ff
   bench                          0b7635f  first    0e580d9  0e580d9  0e580d9
   =============================  =======  =======  =======  =======  =======
   CPU of the bench, s            846.3    834.1    1016.1   830.8    1161.0
   wall time, s                   761      600      757      636      912
   analysis of the loop's runs    742.6    645.1    795.5    667.7    990.7
   model_error_pct                8.99     9.60     9.60     7.02     3.41
   settling_drift_ps_per_cycle    0.0217   0.0285   0.0285   0.0169   0.0005
   settling_lock_error_ps         9.48     9.50     9.50     8.83     12.50
   undershoot_ps                  -66.60   -65.55   -65.55   -72.57   -78.81
   kvco_mhz_v                     308.69   304.93   304.93   372.62   289.40
   vlock_v                        0.90121  0.90123  0.90123  0.92194  1.0014
   =============================  =======  =======  =======  =======  =======

   Against the clean-clone CI run of 6c38c41, model_error_pct read 8.06 and
   3.08 at tt and ff, the drift 0.0040 and 0.0006 ps a cycle, the settled error
   8.75 and 12.48 ps and the undershoot -73.2 and -81.2 ps. The settling run's
   figures moved by at most 1.04 points of model_error_pct, 0.013 ps a cycle of
   drift and 2.4 ps of undershoot, and the placement's Kvco at ss by 1.2%. The
   two ss runs on 0b7635f and of the first version ran under a load of about 5,
   and the new bench took 1.4% less CPU and a fifth less wall time there,
   although 75 ns of the placement's 225 ns of transistor deck were cut. The
   runs on 0e580d9 at ss and ff ran under a load of 13 to 14, where ngspice's
   analysis times grew by a quarter to a third for the same decks, so their CPU
   does not compare. The wall time is 0.72 to 0.79 of the CPU, against 0.90
   before, and the bench stays above the 700 s of CPU aimed for.

Charge tolerance in the model's detector deck
   The model's detector deck, which gives the model its pump gain at the
   zero-charge point and the gain bench its slope, ran under ngspice's default
   chgtol of 10 fC, which bent the detector bench's slope by a fifth at ss and
   27 C (Pump gain at ss and 27 C). With chgtol of 1 fC the gain bench at ss
   read a pump gain of 168.86 uA against 173.13 uA, a bandwidth of 2.4896
   against 2.5436 MHz and a margin of 54.824 against 54.393 degrees, for 88.8
   s of CPU against 79.9 s (``signoff sim`` runs on c0ff3af and on it with the
   deck changed). The deck now sets chgtol to 1 fC.

Pump gain of the transmission-gate pump
   With the pump's sources started by en_osc and only its transmission gates
   switched by en_cp, the detector bench's slope near the zero-charge point
   read 0.7346, 0.6814 and 0.7744 of the static current at tt, ss and ff
   (``signoff sim`` runs on dae3e5f), against 0.9529, 0.9465 and 0.9432 with
   the gate-switched pump. That bench stepped its error every 5 ns, and the
   new pump still moves its output some nanoseconds after a comparison, so
   each step's charge ran into the next one's window with the opposite sign.
   Stepping at the loop's own 10 ns gave 0.8498, 0.8306 and 0.868, still
   under row pump_gain's 0.85 at tt and ss, while the gain bench's single
   comparisons read 0.94, 0.93 and 0.95 (``signoff sim`` runs on dae3e5f and
   on it with the 10 ns step). The bench now steps at 10 ns. The pump's
   memory between comparisons is not yet traced, and the row stands open.

Charge held on the enable switches
   The transmission gates and bypasses sit on vctrl and on the gates' inner
   nodes uo and do, all on the pump's side of the bench's current probe, and
   their channels and junctions add to C2 there. An AC design deck of the idle
   pump with vctrl driven at mid-rail (tt, 10 MHz) read 608 fF at the pump's
   output, against 75 fF for the gate-switched pump of 6594e3d. A design deck
   of the detector bench's circuit at tt, with comparisons every 10 ns and one
   of them stepped by 4 ps, shows where the charge goes. Just after the
   comparison vctrl stood 0.58 mV off its unstepped run, 0.19 mV at the end of
   the judged window (7.5 ns later) and 0.13 mV 10 ns after that, as the
   charge spread into C3 and the control port and then through R into C1. The
   probe's charge plus 608 fF times vctrl's change stayed at -0.90 fC within
   0.03 fC from 0.5 to 27.5 ns after the comparison, so no other node carried
   a share of the step. At the window's end 12.6% of the step's charge was
   still held on the pump's own capacitance, and it reached the filter in the
   next two windows (0.059 and 0.036 fC). In the same run vbp moved by at most
   0.045 mV, and vbuf by +0.31 mV and then -0.26 mV 13 ns later. The memory
   therefore comes from the gates' capacitance on vctrl. The detector bench's
   alternating steps read it as a lower slope, while the gain bench's runs of
   equal comparisons collect the whole charge.

Narrower enable switches
   The up path's gate was cut from a 180 um PMOS with a 40 um NMOS to a 60 um
   PMOS with a 14 um NMOS, and the down path's from a 24 um NMOS with a 48 um
   PMOS to 12 um and 24 um. The bypasses, the dummy-side copies and the
   replica's eighths were cut alike. The AC deck then read 286 fF at the
   pump's output. The table gives ``signoff sim`` runs of this change
   (schematic). The figures before it come from the ``signoff sim`` runs of
   Pump gain of the transmission-gate pump and Pump recovery from en.

   ===========================  ===========  ========  ========  ======
   Row or figure                Corner       Before    After     CPU, s
   ===========================  ===========  ========  ========  ======
   pump_gain                    tt           0.8498    0.9198    79
   pump_gain                    ss, 125 C    0.8306    0.9216    72
   pump_gain                    ff, -40 C    0.868     0.9155    85
   pump_offset, ps              tt           9.29      9.29      87
   pump_offset, ps              ss           9.22      4.79      79
   pump_offset, ps              ff           13.10     14.22     82
   pump_offset_cold, ps         ss, -40 C    8.85      7.62      82
   spur, dBc                    tt           -72.01    -68.68
   spur, dBc                    ss           -75.37    -62.12
   spur, dBc                    ff           -73.66    -72.95
   wake_up_ns                   tt           1.34      0.68      25
   wake_dn_ns                   tt           1.00      0.50
   wake_up_ns_cold              tt           212.1     211.7
   wake_excursion, mV           ss           162.11    176.88    408
   pump_ripple, mV              ff, -40 C              1.234     94
   leak, nA                     ff, -40 C              0.773
   ===========================  ===========  ========  ========  ======

   Row pump_gain is met at tt, ss and ff with a margin of 0.065 or more.
   Rows pump_offset at tt and ss, pump_offset_cold, spur, wake_excursion,
   pump_ripple and leak hold. The offset at ff, already over its 10 ps, grew
   by 1.1 ps, and the spur at ss rose by 13 dB to -62.12 dBc, whose cause was
   not traced. At ss and -40 C the pump bench read
   a spur of -54.46 dBc against -52.43 dBc for the earlier pump in a
   ``signoff sim`` run of a43fc6f (80.5 s of CPU), and neither pump settled
   its preset within the bench's 1000 ns there (0.8479 V against 0.855 V in
   both runs). The gain bench at tt read a pump gain of 199.99 uA against
   189.18 uA before, a bandwidth of 2.397 MHz and a margin of 54.98 degrees
   (rows loop_gain_bw and loop_gain_pm met, 76.9 s of CPU). The pump bench's
   eight mismatch samples, the loop and model benches, the gain bench at ss
   and ff and the wake bench at tt and ff were not run with it.

Narrowed gates in the closed loop
   The clean-clone CI run of a5b60fe, which carries the narrowed gates, then
   ran the loop bench at every corner. Its transistor runs settled closer
   (lock_error_ps 6.24, 6.81 and 9.51 ps at tt, ss and ff, against 13.01,
   3.32 and 11.95 ps in the CI run of e8cc32b) but counted only 9, 4 and 6
   good cycles of ten, against 10 at every corner before, so rows
   lock_tt_cycles and lock_cycles, both met with the wider gates, failed.
   The transistor run's start on the C1 tail was set for the wider gates'
   charge per comparison, and with the smaller output capacitance the
   corrections near the start point no longer all carry the right sign. The
   gates were returned to their earlier widths (the pump of e8cc32b), and
   pump_gain stays open. A pump with the narrow gates needs the loop bench's
   start placed again for it, which was not done.

Wake bench started late in CI
   In the clean-clone CI run of e8cc32b the wake bench's three runs of about
   10 minutes each started about 15 minutes into the gopril spec pass, because
   signoff starts benches in the order of the rows that use them and the
   wake bench's only row followed the project's gain rows, so the wake runs
   ended the pass (1683 s). Its row now comes first among the project's rows.
   The CI run of 1c366ad, with the same netlists and benches, took 1453 s for
   the spec pass and 29 minutes in all, against 34.

Wakes and ramps from one band at each end
   At 125 C band 1010 counts 257.74 at mid-rail, at the search's keep limit,
   so the RTL's search kept it while the model's, whose counter read one
   more, kept 1001, and the model bench ran its wakes and ramps from 1001
   alone. The model bench now runs them from every band that the search can
   keep at each end (both counter readings). With the typical parameters the
   worst wake rose from 2.04 to 2.19 us (band 1010 chosen at 125 C, woken at
   -40 C), with no ramp drop (design run of the model's time domain with
   the change that became 0923109), and CI e8cc32b read 2.58 us at worst at ss.
