Gopril datasheet
================

Gopril is a 3.2 GHz integer-N charge-pump PLL for the PHY of a wide
stacked-memory interface, on SKY130 at 1.8 V. It multiplies a 100 MHz reference
by 32 in a capacitive-feedback (K-block) LC oscillator and gives the PHY
1.6 GHz from its first divide-by-2. A 4-bit switched MIM bank sets the band,
which a successive-approximation search chooses at start-up, and three
AC-coupled varactor slices on the control voltage carry the fine tuning and the
whole temperature drift, so the loop holds lock from -40 to 125 C without a
band change. The loop is type II and third order, and its bandwidth lies
between 1.5 and 3 MHz at every corner. In standby the oscillator and dividers stop, the band code is kept and
the control voltage is held at mid-rail, so a wake needs no band search. You
receive two parts: the analog top ``gopril_analog`` in SPICE and the control
logic ``gopril_logic`` in SystemVerilog, which you connect as described under
Connecting the two parts.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 15 55 30

   * - Block
     - Function
     - Design values
   * - bias
     - Beta multiplier with start-up. Feeds the oscillator, the buffer and
       the pump, and stays on in standby.
     - ib_cp for the pump, ib_buf for the buffer
   * - vco
     - K-block LC oscillator. The coil is a pi model inside the block. A
       4-bit binary MIM bank (b0 the smallest step) and three varactor
       slices, AC-coupled and biased from their own tap string, tune it.
     - 2 nH, Q = 11 at 27 C, 16 bands of about 0.8%
   * - cml2cmos
     - CML pair on the tank and a self-biased inverter to rail-to-rail CMOS.
       Drawn in Magic.
     - see Drawn cells
   * - tspc_div2
     - TSPC divide-by-2, used twice: 3.2 to 1.6 GHz, which also drives
       clk_phy, and 1.6 to 0.8 GHz. Drawn in Magic.
     - see Drawn cells
   * - div8
     - Static divide-by-8 to fb. Its count is preset while it is disabled, so
       fb restarts at a known phase.
     - 100 MHz out
   * - pfd
     - Reference and feedback receivers, tristate NAND detector with a reset
       delay stage, and the phase window flag pwin. en_div low holds both
       states reset.
     - reset delay of two inverters
   * - cp
     - Current-steering pump with a unity-gain buffer for matching. Its
       current is set by a fraction of vdd across res_high_po, so that
       Icp·R of the filter holds over process and temperature. preset drives
       vctrl and vfilt to mid-rail.
     - Icp = 200 uA
   * - lpf
     - Second-order passive filter with a third pole at the varactor row, of
       res_high_po and cap_mim_m3_1.
     - R = 8.1 kohm, C1 = 52 pF, C2 = 0.70 pF, R3 = 2.0 kohm, C3 = 0.10 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Note
   * - Supply vdd
     - 1.71
     - 1.80
     - 1.89
     - V
     - analog top and control logic
   * - Temperature
     - -40
     - 27
     - 125
     - C
     -
   * - Reference frequency
     -
     - 100
     -
     - MHz
     - N = 32 is fixed
   * - Reference source
     -
     - 50
     -
     - ohm
     - 0 to vdd with 100 ps edges, into about 300 fF of pad, as in the
       benches
   * - clk_phy load
     -
     - 50
     -
     - fF
     - the PHY's clock input
   * - Control voltage window
     - vdd/2 - 0.45
     -
     - vdd/2 + 0.45
     - V
     - the pump is designed to hold its current within 10% over it

The figures of this datasheet come from three corners of process, supply and
temperature. The oscillator, divider, prescaler, detector, leakage and bias
benches also run each corner at -40 and 125 C. Each block's shortest bench was
run once at the crossings that the three corners leave out (slow and cold,
fast and hot at low supply, and passives against transistors), with results in
the Corner crossings document.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.71 V
     - 125 C
     - high
   * - ff
     - fast
     - 1.89 V
     - -40 C
     - low

Analog top ports
----------------

``gopril_analog`` (``spice/gopril_analog.spice``) contains every analog block.

.. list-table::
   :header-rows: 1
   :widths: 14 9 9 28 40

   * - Port
     - Direction
     - Type
     - Allowed range
     - Description
   * - vdd
     - input
     - supply
     - 1.71 to 1.89 V
     - supply of every analog block
   * - vss
     - input
     - supply
     - 0 V
     - ground
   * - ref_in
     - input
     - digital
     - 0 to vdd, 100 MHz, 100 ps edges, from a 50 ohm source
     - reference to the detector's receiver
   * - clk_phy
     - output
     - digital
     - 0 to vdd, 1.6 GHz, 50 fF load
     - PHY clock from the first divide-by-2
   * - fb
     - output
     - digital
     - 0 to vdd, 100 MHz
     - divided clock for the logic's fb input. The top already carries its
       15 fF of wiring to the detector, and no further load has been
       simulated.
   * - b0, b1, b2, b3
     - input
     - digital
     - 0 or vdd, from the logic's band outputs
     - band code, b0 the least significant bit, frequency rising with the
       code
   * - en_bias
     - input
     - digital
     - 0 or vdd
     - enables the bias
   * - en_osc
     - input
     - digital
     - 0 or vdd
     - enables the oscillator and its buffer, and starts the pump's sources
       and bias loops
   * - en_div
     - input
     - digital
     - 0 or vdd
     - enables the dividers. While low it presets div8 and holds the
       detector's states reset.
   * - en_cp
     - input
     - digital
     - 0 or vdd
     - connects the pump's outputs to the filter through its transmission
       gates
   * - preset
     - input
     - digital
     - 0 or vdd
     - drives vctrl and vfilt to mid-rail while high
   * - pwin
     - output
     - digital
     - 0 to vdd, changes once a reference cycle
     - set at each comparison and held until the next. High when the phase
       error exceeded the window, low below it.
   * - vctrl
     - output
     - analog
     - vdd/2 ± 0.45 V in lock
     - control voltage. Leave it unconnected, because a probe's capacitance
       adds to C2 (0.70 pF) and its leakage to the node's budget of 40 nA.
   * - vfilt
     - output
     - analog
     - within the vctrl window in lock
     - the filter's capacitor node. Leave it unconnected.
   * - outp, outn
     - output
     - analog
     - tank nodes at 3.2 GHz
     - for observation only. Leave them unconnected, because any load moves
       the band table.

Control logic ports
-------------------

``gopril_logic`` (``rtl/gopril_logic.sv``) is clocked by the reference. Every
output leaves a flop. The flow's constraints give every input except the two
clocks an input delay of 2 ns and every output an output delay of 2 ns on
``clk``, so drive the register port from ``clk`` and take the outputs on the
next edge. During reset every enable is low, preset is high, the band is 0000
and the status outputs are low. The routed block takes its supply on the
stock flow's grid (VDD and VSS) at the same 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 18 9 9 28 36

   * - Port
     - Direction
     - Type
     - Allowed range
     - Description
   * - clk
     - input
     - digital
     - 100 MHz, 0 to vdd
     - reference clock, the same reference as ref_in
   * - rst_n
     - input
     - digital
     - asynchronous
     - reset, active low, released through a two-flop synchronizer
   * - standby
     - input
     - digital
     - asynchronous
     - parks the loop while high, through a two-flop synchronizer
   * - reg_we
     - input
     - digital
     - synchronous to clk
     - write enable, one write for each clock edge on which it is high
   * - reg_addr[2:0]
     - input
     - digital
     - synchronous to clk, 0 to 7
     - register address
   * - reg_wdata[7:0]
     - input
     - digital
     - synchronous to clk
     - write data
   * - fb
     - input
     - digital
     - 100 MHz, asynchronous to clk
     - divided clock from the analog top, clocking the band counter only
   * - pwin
     - input
     - digital
     - asynchronous
     - phase window flag from the analog top, through a two-flop
       synchronizer
   * - en_bias, en_osc, en_div, en_cp
     - output
     - digital
     - 0 or vdd
     - enables of the bias, oscillator, dividers and pump
   * - preset
     - output
     - digital
     - 0 or vdd
     - holds vctrl and vfilt at mid-rail
   * - band[3:0]
     - output
     - digital
     - 0000 to 1111
     - band code
   * - lock
     - output
     - digital
     - 0 or vdd
     - high while the loop is locked
   * - lol
     - output
     - digital
     - 0 or vdd
     - loss of lock, held until written clear
   * - cal_fail
     - output
     - digital
     - 0 or vdd
     - the band search found no band within 3 counts of 256. lock is never
       asserted while it is high.

Connecting the two parts
------------------------

The two parts are not joined in one netlist, and no run has simulated the
routed logic with the analog top. The logic bench joins the RTL with the
model's plant. Connect them as follows.

.. list-table::
   :header-rows: 1

   * - gopril_logic
     - gopril_analog
   * - clk
     - the reference that drives ref_in, as a CMOS clock
   * - fb, pwin
     - fb, pwin
   * - en_bias, en_osc, en_div, en_cp, preset
     - the ports of the same names
   * - band[0], band[1], band[2], band[3]
     - b0, b1, b2, b3

Registers
---------

The register port has no read side. A write takes effect on the clock edge on
which ``reg_we`` is high. lock, lol, cal_fail and band are read on their pins.

.. list-table::
   :header-rows: 1
   :widths: 8 16 7 9 14 46

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Description
   * - 0
     - restart
     - 0
     - 0
     - write, command
     - starts a band search
   * - 0
     - force_band
     - 1
     - 0
     - write, command
     - applies the forced band without a search. A write that sets both
       command bits is taken as force_band.
   * - 0
     - search_on_lol
     - 2
     - 0
     - write
     - starts a new search on loss of lock. Every write to address 0 also
       writes this bit, so set it with each command that should keep it.
   * - 0
     - lol_clear
     - 3
     - 0
     - write one to clear
     - clears lol
   * - 0
     - unused
     - 7 to 4
     - 0
     - ignored
     -
   * - 1
     - forced_band
     - 3 to 0
     - 0000
     - write
     - band applied by force_band, as it stands when the command acts
   * - 1
     - unused
     - 7 to 4
     - 0
     - ignored
     -
   * - 3
     - lock_cycles
     - 4 to 0
     - 31
     - write
     - consecutive cycles of pwin low for lock, minus one (32 cycles at
       reset)
   * - 3
     - lol_cycles
     - 7 to 5
     - 3
     - write
     - consecutive cycles of pwin high for loss of lock, minus one (4
       cycles at reset)
   * - 2, 4 to 7
     - none
     - 7 to 0
     -
     - ignored
     - writes have no effect

The pump current has no trim. The Control logic document gives the rules by
which band commands are held or act in each state.

Sequences
---------

This section follows the loop from reset through standby and back. The cycles
are those of the RTL at 100 MHz. The measured times name their source and run
(see Runs).

Start-up and band search
~~~~~~~~~~~~~~~~~~~~~~~~

After ``rst_n`` is released the logic enables the bias and waits 128 cycles.
It then enables the oscillator with preset high and waits 32 cycles, and
releases the dividers on a reference edge. The band search starts on that
edge. Each step sets a trial code, MSB first, waits 8 cycles and counts fb
over 256 reference cycles, so 256 counts is 3.2 GHz and one count is
12.5 MHz. A bit is kept while its count is 257 or less, which leaves the chosen
band between 12.5 MHz below and 25 MHz above 3.2 GHz. If no trial was kept,
code 0000 is counted once more. When the search succeeds, preset is released
and the pump enabled on one edge, and the loop waits for lock.

.. list-table::
   :header-rows: 1
   :widths: 22 16 28 34

   * - Step
     - Cycles
     - Time or figure
     - Source, run
   * - bias wait
     - 128 (1.28 us)
     - bias settled after |bias_min| to |bias_max| us
     - schematic, CI e8cc32b (row bias_start_ends)
   * - oscillator wait
     - 32 (0.32 us)
     - oscillator and buffer running |osc_min| to |osc_max| ns after en
     - extracted, CI e8cc32b (row vco_start)
   * - dividers' release, on the edge that starts the search
     -
     - fb's first rise |restart_min| to |restart_max| ns after en_div
     - extracted, model bench, CI e8cc32b
   * - band search, each step
     - 271 (2.71 us)
     - 4 steps, or 5 when code 0000 is counted
     - RTL
   * - end of the search
     - about 1250 (12.5 us) after reset, about 1520 (15.2 us) with code
       0000
     -
     - RTL
   * - lock asserted
     - 32 cycles of pwin low
     - 1289 cycles (12.9 us) after reset
     - RTL on the model's plant, logic 0d7e0ab
   * - lock asserted and the phase error under 20 ps
     -
     - |cold_min| to |cold_max| us after reset over tt, ss and ff
     - model, CI e8cc32b (row cold_lock)

Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~

``lock`` is asserted after 32 consecutive cycles of ``pwin`` low. The window
between the errors that keep ``pwin`` low and those that raise it is given in
the performance table (rows pwin_low and pwin_high). While locked, the logic
counts fb over back-to-back windows of 256 cycles, and it drops ``lock`` and
sets ``lol`` after 4 consecutive cycles of ``pwin`` high or on a count outside
254 to 258. The two cycle thresholds are in register 3. ``lol`` stays set
until you write lol_clear. With search_on_lol set, a new band search starts at
once (2.71 us a step, as at start-up). Otherwise the loop waits for lock again
on the same band, and ``lock`` can return while ``lol`` stays set. No model or
transistor run records the time of a relock after ``lol``.

Standby
~~~~~~~

While ``standby`` is high the pump is off, preset is high, the oscillator and
dividers are off and the bias stays on, so vctrl and vfilt sit at mid-rail and
the band code is kept. ``lock`` falls without setting ``lol``. The enables
change on the third reference edge after ``standby`` rises at the pin, because
of its synchronizer. Standby acts in every state, also during a search or a
start-up wait, and a search cut short by standby leaves no valid band, so the
next wake runs the whole cold sequence. The power in standby is under Power.

Wake and relock
~~~~~~~~~~~~~~~

When ``standby`` falls with a valid band, the logic enables the oscillator
with preset high, releases the dividers on a reference edge 32 cycles later,
and enables the pump and releases preset one cycle after that, because fb's
first edge comes about one reference period after the release. The detector is
held cleared while ``en_div`` is low, so the reference edges of standby arm
nothing. The loop then settles from mid-rail in the stored band. Edges below
are counted from the one on which the logic first sees ``standby`` low, the
third reference edge after it falls at the pin.

.. list-table::
   :header-rows: 1
   :widths: 22 16 28 34

   * - Step
     - Edge
     - Measured figure
     - Source, run
   * - oscillator enabled, preset high
     - 0
     - oscillator running |osc_min| to |osc_max| ns after en
     - extracted, CI e8cc32b (row vco_start)
   * - dividers released
     - 32
     - fb's first rise |restart_min| to |restart_max| ns later
     - extracted, model bench, CI e8cc32b
   * - pump enabled, preset released
     - 33
     - vctrl departs from its preset by |exc_min| mV at tt and up to
       |exc_max| mV in the 300 ns after the dividers' release
     - extracted, CI e8cc32b (row wake_excursion)
   * - lock asserted
     - 32 cycles of pwin low
     - 71 cycles (0.71 us) after standby falls
     - RTL on the model's plant, logic 0d7e0ab
   * - lock asserted and the phase error under 20 ps
     -
     - |wake_min| to |wake_max| us after edge 0, worst case over the band
       chosen at one temperature end and woken at the other
     - model, CI e8cc32b (row wake_lock)

The pump's sources and bias loops start with en_osc, at least 320 ns before
en_cp rises, so en_cp only closes the pump's transmission gates to the filter.
Its up and down currents are then within 2% of their final values about 1 to
1.7 ns after en_cp rises, except the down current at ss, which takes 16.4 ns
(schematic, pump_wake c158937).

Power
-----

The power bench measures the supply current of the whole IP at tt, active
with every block enabled, band 7 with vctrl at mid-rail (near 3.2 GHz) and
clk_phy into 50 fF, and in standby with the bias and preset on and the
oscillator, dividers and pump off.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 42

   * - Block
     - Active, mW
     - Standby, mW
     - Source, run
   * - Whole IP (oscillator, buffer, dividers, detector and pump, bias)
     - |power_active|
     - |power_standby|
     - extracted, power bench, CI e8cc32b (rows power and standby_power)

The split of that power by block is not yet measured. The specification
bounds the active power at 36 mW at tt, and the standby power is a stretch row
of 0.5 mW at tt. No run records the power at ss or ff.

Performance
-----------

The table gives every figure over the corners of its run. Minimum and maximum
are the lowest and highest values over every corner and temperature that the
run covers, and typical is the value at tt and 27 C. A typical marked "not
run" belongs to a bench that runs each corner at -40 and 125 C only. The
conditions give where the figure is worst. The limit is the specification's,
or the project's own where it is marked "own", and a figure that misses it is
marked "unmet".

The source says how the figure was made. "Extracted" is a transistor run in
which the drawn cml2cmos, and tspc_div2 where the bench has the divider, are
simulated from their extracted netlists (Magic's capacitance extraction with
parallel fingers merged), while every other block is its schematic with
junction areas and estimated wire loads. "Schematic" is a run of schematics
alone. "Model" is the phase-domain model in NumPy and SciPy, fed by block runs
of the same corner that contain the extracted cells. Jitter and phase noise are
estimates, as the Verification document explains.

The closed-loop rows come from the loop bench's split run, which the
specification allows in place of the whole transistor loop: a settling run
with the oscillator and dividers behavioural, then ten judged reference cycles
of every analog block on transistors, started in lock. The Verification
document describes both runs and their limits.

.. Figures used in more than one table of this document
.. |bias_min| replace:: 0.052
.. |bias_max| replace:: 0.076
.. |osc_min| replace:: 12.9
.. |osc_max| replace:: 34.4
.. |restart_min| replace:: 9.97
.. |restart_typ| replace:: 10.18
.. |restart_max| replace:: 10.48
.. |cold_min| replace:: 13.09
.. |cold_typ| replace:: 13.09
.. |cold_max| replace:: 13.45
.. |wake_min| replace:: 1.52
.. |wake_typ| replace:: 2.12
.. |wake_max| replace:: 2.58
.. |exc_min| replace:: 84.1
.. |exc_max| replace:: 162.1
.. |offset_tt| replace:: 9.29
.. |offset_ss| replace:: 9.21
.. |offset_max| replace:: 13.10
.. |power_active| replace:: 16.05
.. |power_standby| replace:: 0.415

.. csv-table::
   :header-rows: 1
   :widths: 20 20 7 7 7 7 12 8 12

   Parameter (row),Conditions,Min,Typ,Max,Unit,Limit,Source,Run
   Lowest frequency of the band table (vco_low),"every corner at -40 and 125 C, over the window, worst at ff, -40 C",2.833,not run,3.007,GHz,at most 3.12,extracted,CI e8cc32b
   Highest frequency of the band table (vco_high),"every corner at -40 and 125 C, worst at ss, -40 C",3.434,not run,3.562,GHz,at least 3.28,extracted,CI e8cc32b
   Overlap of adjacent bands (vco_overlap),"every corner at -40 and 125 C, worst at ss, -40 C",6.00,not run,8.79,steps,at least 0.333,extracted,CI e8cc32b
   Largest terminal voltage of a 1.8 V oscillator device (vco_stress),"every corner at -40 and 125 C, over the band table's runs",,,open,V,at most 1.95,extracted,not yet printed
   Oscillator and buffer start from en (vco_start),"every corner at -40 and 125 C, no initial condition, worst at ss, 125 C",|osc_min|,not run,|osc_max|,ns,at most 100 (own),extracted,CI e8cc32b
   Kvco at the lock point,"tt, ss, ff, highest at ss",284,336,350,MHz/V,,extracted,CI e8cc32b
   Varactor lag at 2.2 MHz (varactor_lag),"tt, ss, ff, worst over the window, worst at ss",1.80,1.87,1.89,deg,at most 3 (own),extracted,CI e8cc32b
   Pump current at the lock point,"tt, ss, ff",159.5,201.1,252.6,uA,,schematic,CI e8cc32b
   Pump gain near lock over its current (pump_gain),"tt, ss, ff, within 4 ps of the zero-charge point, error stepped every 10 ns, worst at ss","0.8306, unmet","0.8498, unmet",0.8680,ratio,0.85 to 1.15 (own),schematic,CI e8cc32b
   "Open-loop crossover at the lock point (bandwidth, loop_gain_bw)","tt, ss, ff, with the pump's gain near lock, model and gain benches alike, lowest at ff",2.08,2.28,2.28,MHz,1.5 to 3,model,CI e8cc32b
   Open-loop crossover over the lock points that drift reaches,"tt, ss, ff, lowest at ss, highest at ff",1.65,1.99 to 2.49,2.58,MHz,,model,CI e8cc32b
   Closed-loop -3 dB point,"tt, ss, ff, model bench",3.60,3.99,3.99,MHz,,model,CI e8cc32b
   "Phase margin at the lock point (phase_margin, loop_gain_pm)","tt, ss, ff, model and gain benches alike, worst at ff",54.1,55.7,56.9,deg,at least 50,model,CI e8cc32b
   Lowest phase margin over the lock points that drift reaches,"tt, ss, ff, worst at ff",51.8,54.4,56.9,deg,,model,CI e8cc32b
   "Phase error at the pins in lock (lock, lock_tt)","tt, ss, ff, worst of the ten judged cycles of the split run's transistor run, started in lock, worst at tt",3.32,13.01,13.01,ps,at most 20,extracted,CI e8cc32b
   "Good cycles of the ten judged (lock_cycles, lock_tt_cycles)","tt, ss, ff, same run",10,10,10,cycles,at least 10,extracted,CI e8cc32b
   Model against the settling run on the step (model_agreement),"tt, ss, ff, largest gap in % of the step, settling run with behavioural oscillator and dividers, worst at ss",2.48,9.78,10.20,%,at most 20,model and schematic,CI e8cc32b
   Slope of the settling run's error over its last 20 cycles (loop_settled),"tt, ss, ff, same settling run, size of the slope, worst at ss",0.0015,0.0024,0.0128,ps a cycle,at most 0.05 (own),schematic,CI e8cc32b
   6.4 GHz ripple at the pump's node in the closed loop,"tt, ss, ff, split run's transistor run, worst at ff",0.66,1.22,2.03,mV pp,,extracted,CI e8cc32b
   Cold start to lock with the error under 20 ps (cold_lock),"tt, ss, ff, from the release of rst_n, worst at ss",|cold_min|,|cold_typ|,|cold_max|,us,at most 20,model,CI e8cc32b
   Wake to lock with the error under 20 ps (wake_lock),"tt, ss, ff, band chosen at either temperature end and woken at either, worst at ss",|wake_min|,|wake_typ|,|wake_max|,us,at most 3,model,CI e8cc32b
   Departure of vctrl from its preset at wake (wake_excursion),"tt, ss, ff, 300 ns after the dividers' release, worst at ss",|exc_min|,|exc_min|,|exc_max|,mV,at most 340 (own),extracted,CI e8cc32b
   Restart latency of the dividers,"tt, ss, ff, from en_div to fb's first rise",|restart_min|,|restart_typ|,|restart_max|,ns,,extracted,CI e8cc32b
   Lock drops on 10 C/ms ramps (ramp_lock_drops),"tt, ss, ff, -40 to 125 C and back, band chosen at either end, run as a staircase while locked",0,0,0,,at most 0,model,CI e8cc32b
   Band changes on the same ramps (ramp_band_changes),"tt, ss, ff",0,0,0,,at most 0,model,CI e8cc32b
   "Integrated jitter, 10 kHz to 50 MHz (jitter, jitter_stretch)","tt, ss, ff, estimate, largest at ss",0.348,0.365,0.489,ps rms,"at most 1.5 at tt, stretch 1.1",model,CI e8cc32b
   Oscillator phase noise at 1 MHz (vco_phase_noise),"tt, ss, ff, estimate, worst at ff",-119.3,-119.3,-108.4,dBc/Hz,stretch at most -110 at ss (-116.8),model,CI e8cc32b
   Reference spur (spur),"tt, ss, ff, untrimmed, worst at tt",-75.37,-72.00,-72.00,dBc,at most -40 at ss,extracted,CI e8cc32b
   Reference spur over 8 mismatch samples (spur_mismatch),"ss, fixed seed",-87.1,,-74.7,dBc,at most -40,extracted,CI e8cc32b
   Static phase offset of detector and pump (pump_offset),"tt, ss, ff, worst of the window's low, mid and high points, worst at ff",|offset_ss|,|offset_tt|,"|offset_max|, unmet",ps,at most 10,schematic,CI e8cc32b
   "Static phase offset, slow and cold (pump_offset_cold)","ss devices, passives high, 1.71 V, -40 C",,,8.85,ps,at most 10 (own),schematic,CI e8cc32b
   Smallest error that raises pwin (pwin_low),"every corner at -40 and 125 C, either sign, worst at ff, -40 C",176.6,not run,390.5,ps,at least 150 (own),schematic,CI e8cc32b
   Largest error that raises pwin (pwin_high),"every corner at -40 and 125 C, either sign, worst at ss, -40 C",196.1,not run,390.5,ps,at most 450 (own),schematic,CI e8cc32b
   Leakage into the control node (leak),"every corner at -40 and 125 C, pump idle, oscillator running, worst at ss, 125 C",0.773,not run,1.597,nA,at most 40 (own),extracted,CI e8cc32b
   6.4 GHz ripple at the pump's node (pump_ripple),"every corner at -40 and 125 C, worst at ff, -40 C",0.252,not run,0.995,mV,at most 2 (own),extracted,CI e8cc32b
   Highest input divided by exactly 32 (div_range),"every corner at -40 and 125 C, worst at ss, -40 C",4.2,not run,6.2,GHz,at least 3.6,extracted,CI e8cc32b
   clk_phy duty cycle (phy_duty),"every corner at -40 and 125 C, worst at ss, -40 C",47.38,not run,51.79,%,45 to 55,extracted,CI e8cc32b
   Highest input divided by exactly 2 by the drawn pair (prescaler_fmax),"every corner at -40 and 125 C, worst at ss, -40 C, 5.1 and 5.5 GHz at tt, -40 and 125 C, scan ends at 7.2 GHz",4.0,not run,7.2 or more,GHz,at least 3.6,extracted,CI e8cc32b
   "Bias start, supply ramp or en (bias_start)","tt, ss, ff, worst at ss",0.061,0.065,0.069,us,at most 1,schematic,CI e8cc32b
   Bias start at both temperature ends (bias_start_ends),"every corner at -40 and 125 C, worst at ss, -40 C",|bias_min|,not run,|bias_max|,us,at most 1 (own),schematic,CI e8cc32b
   Bias settling after a 100 us supply ramp ends (bias_start_slow),"every corner at -40 and 125 C, en high",0,not run,0,us,at most 1 (own),schematic,CI e8cc32b
   Active power (power),tt,,|power_active|,,mW,at most 36,extracted,CI e8cc32b
   Standby power (standby_power),tt,,|power_standby|,,mW,stretch at most 0.5,extracted,CI e8cc32b
   "Failed checks of the logic bench (logic_bench, logic_checks)",RTL in Icarus around the model's plant,,0 of 412,,checks,"0 failed, at least 20 made",RTL,CI e8cc32b
   Unknown output bits after reset (logic_reset),Icarus,,0,,bits,0,RTL,CI e8cc32b
   "Routing, antenna and DRC violations (flow_violations)",stock OpenROAD flow on sky130hd,,0,,,0,routed,CI e8cc32b
   Worst setup slack (flow_setup),"slow and fast cell corners, 5% derate",2.752,,,ns,at least 0,routed,CI e8cc32b
   Worst hold slack (flow_hold),"slow and fast cell corners, 5% derate",0.117,,,ns,at least 0,routed,CI e8cc32b

Open items
----------

The rows below miss their limits or are not yet measured, and stand in the
open list.

.. list-table::
   :header-rows: 1
   :widths: 16 12 30 42

   * - Row
     - Limit
     - Figure, run
     - Cause
   * - pump_offset, unmet
     - at most 10 ps
     - |offset_tt| ps at tt, |offset_ss| ps at ss, |offset_max| ps at ff
       (schematic, CI e8cc32b)
     - The up current exceeds the down current by 1.5 to 2.0% at ff, and
       every change of the detector's timing that was tried moves slow and
       cold 1.5 to 1.7 times as far as ff, so the pump's spread over process
       and temperature must come down (design review R32).
   * - pump_gain, unmet (own)
     - 0.85 to 1.15
     - 0.8498 at tt, 0.8306 at ss, 0.8680 at ff (schematic, CI e8cc32b)
     - The transmission gates between the pump and vctrl hold part of each
       comparison's charge into the next, so comparisons in a row fall short
       of single ones (0.94, 0.93 and 0.95 in the same run, design review
       R32).
   * - vco_stress, open
     - at most 1.95 V
     - not yet printed by the vco bench
     - An off bank switch's plates ride on the tank's swing above vdd, which
       put 2.50 V (tt) and 2.62 V (ff) across it at -40 C in a design run of
       the oscillator (design review R34).

The pump bench measures the offset with the oscillator off. The pump's down
current at ss takes 16.4 ns to settle after en_cp rises, for a reason not yet
traced. CI 1c366ad took 29 minutes and 197.8 CPU-minutes, against 30 minutes
and 180 CPU-minutes aimed for.

Drawn cells
-----------

The oscillator's buffer cml2cmos and the TSPC divide-by-2 tspc_div2 are drawn
in Magic from the kit's device generators, one script each in ``layout/``
(``make layout``). Both pass the kit's DRC decks and netgen LVS. Both
divide-by-2 instances use the drawn tspc_div2. The benches of the IP simulate
Magic's extraction with each group of parallel fingers merged into one device
of m fingers (``make extracted``), which keeps each finger's width, every
resistor segment and every wiring capacitor, with 48 devices in cml2cmos and 26
in tspc_div2 against Magic's 78 and 47. The prescaler configuration signs off
Magic's netlist as written.

.. list-table::
   :header-rows: 1

   * - Figure
     - cml2cmos
     - tspc_div2
     - Source, run
   * - Area
     - 720 um2 (40.0 x 18.0 um)
     - 201 um2 (18.2 x 11.0 um)
     - layout, CI e8cc32b
   * - Extracted wiring capacitance
     - 108.5 fF
     - 54.1 fF
     - extracted, CI e8cc32b
   * - DRC errors, LVS
     - 0, matched
     - 0, matched
     - layout, CI e8cc32b

The prescaler bench drives the extracted buffer from a tank stand-in (220 ohm
a side, with the smallest amplitude of the corners at the run's temperature),
loads the extracted first divide-by-2 with 50 fF of clk_phy and the extracted
second one, and finds the highest input frequency that is divided by exactly 2.
Its scan climbs from 3.6 GHz in 0.4 GHz steps and stops at 7.2 GHz. The
performance table gives its figures (row prescaler_fmax).

Control logic
-------------

The stock OpenROAD flow on sky130hd takes ``gopril_logic`` from its RTL to a
routed block (``make flow``, see the Control logic layout document). In CI
e8cc32b the block took 8707 um2 of cells (1054 cells without fillers). Its
timing was closed at the kit's slow cells at 1.60 V and -40 C and fast cells
at 1.95 V and -40 C, the cell views nearest the supply range, with a 5%
derate. Its verification figures are in the performance table.

Plots
-----

.. figure:: plots/tuning.png

   Band table at tt: the 16 bands at the window's low, mid and high points at
   -40, 27 and 125 C, from a ``signoff sim`` run of the vco bench at tt at
   the three temperatures on 59e1146, whose oscillator and buffer netlists
   are those of CI e8cc32b (extracted). Drawn by ``scripts/plot_tuning.py``
   (``make plot-tuning``).

.. figure:: plots/lock_tt.png

   Closed loop on transistors at tt from a 0.5 ns phase step: the error at
   the pins and vctrl at each reference edge (extracted, loop 9ecc125). Drawn
   by ``scripts/plot_lock.py`` from the bench's cycle table (``make plots``
   after ``make``).

.. figure:: plots/phase_noise.png

   Phase noise at the output by source at tt, an estimate from the impulse
   sensitivity function and .noise (model, from the table that the model
   bench wrote in CI e8cc32b). Drawn by ``scripts/plot_noise.py`` from the
   ``phase_noise.csv`` that the model bench writes beside its log.

.. figure:: plots/prescaler_layout.png

   The drawn cml2cmos and tspc_div2 at one scale, from the GDS that
   ``make layout`` builds (layout of CI e8cc32b). Drawn by
   ``scripts/plot_layout.py`` (``make plot-layout``).

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Run
     - What was run
   * - CI e8cc32b
     - The clean-clone CI run (``.ci/run``) of commit e8cc32b, every bench of
       both configurations at tt, ss and ff, with the thirteen-unit filter
       and the pump whose sources start with en_osc. The prescaler
       configuration ended in ``SIGNOFF PASS``, the gopril configuration's
       faults pass met all 4 of its items, and its spec pass missed exactly
       pump_offset and pump_gain. It took 34 minutes on 8 cores and 219.9
       CPU-minutes. Every figure of the Performance table comes from it.
   * - CI 1c366ad
     - The clean-clone CI run of commit 1c366ad, with the netlists and benches
       of e8cc32b. Every figure and verdict was the same. It took 29 minutes
       on 8 cores and 197.8 CPU-minutes.
   * - vco 59e1146
     - ``signoff sim`` of the vco bench at tt and -40, 27 and 125 C on commit
       59e1146, whose oscillator and buffer netlists are those of CI e8cc32b.
       It gives the tuning plot.
   * - loop 9ecc125
     - ``signoff sim`` of the loop bench at tt, ss and ff on commit 9ecc125,
       whose whole transistor run of 1.2 us from the 0.5 ns step gives the
       lock plot. It predates the split run and the present filter.
   * - pump_wake c158937
     - ``signoff sim`` of the pump_wake development bench at tt, ss and ff and
       with ss devices at -40 C on commit c158937, the pump of CI e8cc32b.
   * - logic 0d7e0ab
     - ``signoff sim`` of the logic bench at commit 0d7e0ab, its plant on the
       parameters that a model bench run at tt measured on commit 676c8b7,
       before the detector's states were buffered.
