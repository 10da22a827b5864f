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
