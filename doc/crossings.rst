Corner crossings
================

Each block's shortest bench was run once, outside CI, at the crossings that the
specification's ranges allow and that the three sign-off corners leave out. The
corners are in ``benches/crossings.toml``, and ``make -j4 crossings`` runs them
into ``build/crossings/``. A bench whose rows are held at both temperature ends
runs both ends at every crossing, so the column gives the worse end.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ss_passive_low
     - ss
     - 1.71 V
     - 125 C
     - low
   * - ff_passive_high
     - ff
     - 1.89 V
     - -40 C
     - high

Results
-------

These crossings predate the present pump, detector and filter, and are being
rerun on them.

Every figure is schematic. The vco, pump, bias, pfd, port and leak benches ran
on the design with the 80 pF filter, before C1 was cut to 60 pF and before div8
got its preset, and the div bench ran with both. The filter change moves only
the pump bench among them, which carries the filter as its load.

Two items missed at ss_cold. The pump's static offset read 35.8 ps at the
window's high point against the 10 ps row. One of the eight mismatch samples
of the pump bench stopped with a time step too small in the varactor during
the bench's own Kvco run. The offset was mended in the pump's buffer and is
held by the row pump_offset_cold (see the design failures, Charge pump). The
eight mismatch samples were rerun there with the split pump bench on b78184b
and all ran, with the spur at -72.13 dBc at worst and the offset at worst
29.96 ps in one sample, which no row holds (see the design failures, Mismatch
samples at ss_cold). div_range met its 3.6 GHz at
ss_passive_low with no margin at the bench's 0.1 GHz resolution.

.. include:: crossings_table.rst
