Control logic layout
====================

The control logic ``gopril_logic`` is placed and routed on the sky130hd
standard cells by the stock OpenROAD flow (``$FLOW_HOME``). Its design folder
``flow/`` contains the flow's configuration, the timing constraints, a hook
that reports each corner, and the script that runs it all. The flow reads every
file in ``rtl/`` through the slang frontend built into Yosys, so it always takes
the RTL as it stands.

Running the flow
----------------

``make flow`` runs ``flow/flow.tcl``. The script clears ``build/flow``, runs
the flow's targets ``synth``, ``floorplan``, ``place``, ``cts``, ``route`` and
``finish``, then its KLayout DRC (``drc``), and prints each target with its
time. It takes as many cores as ``nproc`` gives, but at most two, because other
runs share the machine. Note that ``nproc`` follows ``OMP_NUM_THREADS``, which
signoff sets to 1, so the flow runs on one core inside a sign-off run. The
flow's own output goes to ``build/flow/flow.log``. Its results, reports and
logs are under ``build/flow/results``, ``build/flow/reports`` and
``build/flow/logs``, each in ``sky130hd/gopril_logic/base``, and the final
layout is ``6_final.gds``.

The sign-off bench ``flow`` runs ``benches/flow.py``, which runs the script and
then reads the reports. ``python3 benches/flow.py --reports-only`` reads the
reports of the last run again without running the flow. A missing or garbled
report fails the bench.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
   * - ``clk``
     - ``clk``
     - 10 ns
   * - ``fb``
     - ``fb``
     - 10 ns

The two clocks are set as asynchronous groups, because fb has no phase
relation to the reference. Only the synchronizers and the stopped count cross
between them, and no other path is relaxed. Every other input and every output
has a delay of 2 ns on ``clk``, including the asynchronous inputs ``rst_n``,
``standby`` and ``pwin``. Every cell and net delay is derated by 5% at both
corners (0.95 on early paths and 1.05 on late ones).

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process, temperature, supply
     - Cell Liberty
   * - slow
     - ss, -40 C, 1.60 V
     - ``sky130_fd_sc_hd__ss_n40C_1v60``
   * - fast
     - ff, -40 C, 1.95 V
     - ``sky130_fd_sc_hd__ff_n40C_1v95``

The kit has no cell views at the IP's supply ends of 1.71 and 1.89 V, so each
corner lies just outside the supply range. At 1.60 V the cells are slower at
-40 C than at 100 C, so the slow corner is the cold one (Design failures, Slow
corner at the wrong temperature). The flow repairs both corners, with a hold
margin of 0.1 ns and a setup margin of 0.2 ns. Synthesis maps to the typical
cells, as the stock flow does, and leaves the adders to ABC (``ADDER_MAP_FILE``
is empty) because the kit's full adders are too slow at the slow corner.

The rows are filled with filler cells. The flow's metal density fill
(``USE_FILL``) stays off, as in its stock setting, because in a trial run it
wrote its shapes to GDS layers 7/28, 9/28, 11/28 and 13/28, which the kit's
KLayout layer table does not list, in place of the metal fill layers (36/28 for
met1, for example). Metal fill is left to the chip.

Results
-------

The flow's final report gives only the worse corner of each path group, so
the hook ``flow/corners.tcl`` lists the worst setup and hold paths of each
corner after the final extraction, into ``6_corners.rpt``. The bench prints
the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Read from
     - Value
   * - ``violations`` (row flow_violations)
     - the sum of the three below
     - 0
   * - ``route_violations``
     - the router's DRC report and its last iteration in ``5_2_route.log``
     - 0
   * - ``antenna_violations``
     - the antenna check after routing in ``5_2_route.log``, nets and pins
     - 0
   * - ``drc_violations``
     - KLayout's DRC database of the final GDS, ``6_drc.lyrdb``
     - 0
   * - ``setup_slack_ns`` (row flow_setup)
     - ``6_corners.rpt``, worse of the two corners
     - 1.729 (slow)
   * - ``hold_slack_ns`` (row flow_hold)
     - ``6_corners.rpt``, worse of the two corners
     - 0.103 (fast)
   * - ``setup_slack_fast_ns``, ``hold_slack_slow_ns``
     - ``6_corners.rpt``
     - 7.269, 0.142
   * - ``area_um2``
     - ``6_report.json``, cell area without filler cells
     - 8791
   * - ``cells``
     - ``6_report.json``, cells without filler cells
     - 1047
   * - ``die_area_um2``
     - ``6_report.json``
     - 21467

The figures come from the flow bench in the run ``signoff sim
signoff/gopril.toml flow`` at commit cbe751b. That run took 12.6 minutes and
12.0 CPU-minutes on one core, 9.3 minutes of it in routing, while other runs
shared the machine. The cell count includes 154 flip-flops and 270 tap cells,
and the die is 146.5 um square. The slack figures include the derate. With the
derate set to 1.0 on the same routed database and extraction, OpenSTA gives a
setup slack of 2.141 ns and a hold slack of 0.128 ns.
