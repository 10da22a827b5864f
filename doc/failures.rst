Design failures
===============

Each failure met while designing the blocks is kept here with its cause and its
fix, so that it is not met again.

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
   23 mW. The second cut gives the core a defined current.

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
   volts across it. This was seen at 5 ps steps and during the operating point
   of the whole top, where the dividers push ngspice into gmin stepping.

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
