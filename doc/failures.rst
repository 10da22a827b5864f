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
