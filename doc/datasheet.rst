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
     - N = 32, Icp = 200 uA, R = 10 kohm, C1 = 34 pF, C2 = 0.9 pF, and a third
       pole of R3 = 3.0 kohm and C3 = 0.5 pF at the varactor row

Analog ports
------------

The analog top ``gopril_analog`` contains every block. The control logic that
drives its enables, band and preset is not built yet, so these ports are driven
by the testbenches.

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
     - enables of the bias, the oscillator and buffer, the dividers and the pump
   * - preset
     - input
     - drives vctrl and the filter's capacitor node to mid-rail
   * - pwin
     - output
     - high after a comparison whose phase error exceeded about 300 ps (design
       runs only; no bench judges it yet)
   * - vctrl, vfilt
     - analog
     - control voltage and the filter's capacitor node
   * - outp, outn
     - analog
     - tank nodes

Standby and relock
------------------

In standby the pump is off and in preset, the oscillator, buffer and dividers
are off, and the bias stays on, so that vctrl and the filter's capacitor node
sit at mid-rail and the band code is kept. On wake the oscillator is enabled,
preset is released after 32 reference cycles and the pump is enabled, and the
loop settles from mid-rail in the stored band. The wake time is a row of the
phase-domain model, which is not built yet.

Performance
-----------

The figures, each with its corner, its source and the bench that made it, are
in the results table of the README. All of them come from transistor-level
schematics with estimated wire loads. None comes from an extracted layout or
from the model yet.

Power
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Power at tt
     - Source
   * - Active, every block running near 3.2 GHz
     - 13.89 mW
     - schematic, power bench at tt
   * - Standby, bias, pump buffer and preset on
     - 0.474 mW
     - schematic, power bench at tt
