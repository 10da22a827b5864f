Gopril datasheet
================

Gopril is a 3.2 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies
a 100 MHz reference by 32 in a capacitive-feedback (K-block) LC oscillator and
gives the PHY 1.6 GHz from its first divide-by-2. A 4-bit MIM bank sets the band
and three AC-coupled varactor slices on vctrl carry the fine tuning and the
temperature drift.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 125 C
   * - Reference
     - 100 MHz through 50 ohm, 100 ps edges
   * - Output
     - 3.2 GHz in the tank, 1.6 GHz clk_phy into 50 fF
   * - Loop
     - N = 32, Icp = 200 uA, R = 8.5 kohm, C1 = 60 pF, C2 = 0.70 pF, and a
       third pole of R3 = 2.0 kohm and C3 = 0.10 pF at the varactor row

Analog ports
------------

The analog top ``gopril_analog`` contains every block. The control logic
``gopril_logic`` (see the Control logic document) drives its enables, band and
preset from the reference clock. The two are not yet joined in one top, so the
analog benches drive these ports themselves.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ref_in
     - input
     - 100 MHz reference, after the 50 ohm source
   * - clk_phy
     - output
     - 1.6 GHz PHY clock
   * - fb
     - output
     - divided clock, 100 MHz
   * - b0 to b3
     - input
     - band code, frequency rising with the code
   * - en_bias, en_osc, en_div, en_cp
     - input
     - enables of the bias, the oscillator and buffer, the dividers and the
       pump. en_div low also holds the detector's two states reset
   * - preset
     - input
     - drives vctrl and the filter's capacitor node to mid-rail
   * - pwin
     - output
     - set at each comparison and held until the next: high when the phase
       error exceeded the window, low below it. The window lies between
       177 and 397 ps (pfd bench, schematic, every corner at -40 and 125 C,
       CI run of 3ab4e89)
   * - vctrl, vfilt
     - analog
     - control voltage and the filter's capacitor node
   * - outp, outn
     - analog
     - tank nodes

Start-up, standby and relock
----------------------------

After rst_n is released the bias starts and the sequencer waits 128 reference
cycles. It then enables the oscillator with vctrl and the filter held at
mid-rail, waits 32 cycles and releases the dividers on a reference edge. div8
is preset while disabled, so fb first rises one reference period after the
release. The band search takes four steps of 8 + 256 cycles, then preset is
released and the pump enabled. In the model the loop reaches lock with the
phase error under 20 ps 13.15 to 13.56 us after rst_n at tt, ss and ff.

In standby the pump is off and in preset, the oscillator, buffer and dividers
are off, and the bias stays on, so that vctrl and the filter's capacitor node
sit at mid-rail and the band code is kept. lock falls without setting lol. When
standby falls with a valid band, the oscillator is enabled, the dividers are
released on a reference edge 32 cycles later, and one cycle after that preset
is released and the pump enabled. The loop then settles from mid-rail in the
stored band. In the model it relocks with the error under 20 ps within 2.15 us
at ff and 2.44 us at tt, from the dividers' measured restart phase, also when
the band was chosen at one temperature end and the wake comes at the other. At
ss the wake from a band chosen at 125 C into -40 C takes 3.21 us, over the
specification's 3 us, and is listed as open.

The model figures come from the model bench in the clean-clone CI run of commit
3ab4e89, whose block measurements include the drawn cells extracted.

The reference keeps running through standby while fb is stopped, so the
detector is held cleared while en_div is low. Its first comparison after the
release then starts from the idle state, and no charge armed during standby
reaches the filter. The wake bench runs the first 300 ns after the dividers'
release with every block on transistors and the enables driven in the logic's
order (results in the README). Note that the pump's up source comes on only
90 to 120 ns after en_cp's rise. For the first 8 to 11 comparisons the pump
only sinks the reset overlap's charge while fb lags, so the error grows before
the loop answers it, and vctrl departs from its preset by 251.6 mV at tt,
455.1 mV at ss and 358.0 mV at ff (wake bench, schematic with the drawn
prescaler extracted, CI run of 3ab4e89). The model's wake does not yet include
this delay.

Performance
-----------

The figures, each with its corner, its source and the bench that made it, are
in the results table of the README. They come from transistor-level schematics
with estimated wire loads, or from the phase-domain model fed by those
schematics at the same corner. The buffer cml2cmos and both divide-by-2 cells
are drawn, so every bench that contains them simulates their extracted
netlists, and a figure that includes them says so. Jitter and phase noise are
estimates from the impulse sensitivity function and .noise.

Drawn cells
-----------

The oscillator's buffer cml2cmos and the TSPC divide-by-2 tspc_div2 are drawn
in Magic from the kit's device generators, one script each in ``layout/``
(``make layout``). Both pass the kit's DRC decks and netgen LVS, and Magic's
capacitance extraction replaces their estimated wire loads. Both divide-by-2
instances use the drawn tspc_div2. The plot ``doc/plots/prescaler_layout.png``
shows the two cells.

The benches of the gopril configuration simulate Magic's extraction with each
group of parallel fingers merged into one device of m fingers
(``make extracted``). It keeps each finger's width, every resistor segment and
every wiring capacitor, and has 48 devices in cml2cmos and 26 in tspc_div2,
against Magic's 78 and 47. The prescaler configuration signs off Magic's
netlist as written.

.. list-table::
   :header-rows: 1

   * - Figure
     - cml2cmos
     - tspc_div2
     - Source
   * - Area
     - 720 um2 (40.0 x 18.0 um)
     - 201 um2 (18.2 x 11.0 um)
     - layout, prescaler configuration, the clean-clone CI run of d116ee1
   * - Extracted wiring capacitance
     - 108.5 fF
     - 54.1 fF
     - extracted, prescaler configuration, the clean-clone CI run of d116ee1
   * - DRC errors, LVS
     - 0, matched
     - 0, matched
     - prescaler configuration, the clean-clone CI run of d116ee1

The prescaler bench drives the extracted buffer from a tank stand-in (220 ohm a
side, the smallest amplitude of the corners at the run's temperature), loads
the extracted first divide-by-2 with 50 fF of clk_phy and the extracted second
one, and finds the highest input frequency that is divided by exactly 2. Its
scan climbs from 3.6 GHz in 0.4 GHz steps and stops at 7.2 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmax at -40 C
     - fmax at 125 C
   * - tt, 1.8 V
     - 5.1 GHz
     - 5.5 GHz
   * - ss, 1.71 V
     - 4.0 GHz
     - 4.2 GHz
   * - ff, 1.89 V
     - 7.2 GHz (scan end)
     - 7.2 GHz (scan end)

These are extracted figures from the prescaler bench in the clean-clone CI run of d116ee1. The
specification asks for at least 3.6 GHz. With the divider chain in the div
bench (extracted buffer and divide-by-2 cells, schematic div8) the chain
divides by 32 up to 4.2 GHz at worst, and clk_phy's duty cycle lies
between 47.5 and 51.8% (same run).

Control logic
-------------

The control logic ``gopril_logic`` is synthesised and laid out by the stock
OpenROAD flow on sky130hd (``make flow``, see the Control logic layout
document). In the flow bench of the clean-clone CI run of 3ab4e89 it takes
8707 um2 of cells (1054 cells without fillers), routes with no routing, antenna
or KLayout DRC violation, and keeps 2.752 ns of setup slack and 0.117 ns of hold
slack at its slow and fast cell corners with a 5% derate. Its registers are
listed in the Control logic document. The pump current is not trimmable.

Power
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Power at tt
     - Source
   * - Active, every block running near 3.2 GHz
     - 16.23 mW
     - schematic with the drawn prescaler extracted, power bench at tt,
       clean-clone CI run of d116ee1
   * - Standby, bias, pump buffer and preset on
     - 0.439 mW
     - schematic with the drawn prescaler extracted, power bench at tt,
       clean-clone CI run of d116ee1
