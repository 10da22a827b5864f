Control logic
=============

The control logic starts the PLL, chooses its oscillator band, watches lock
and parks the loop in standby. It is synthesisable SystemVerilog in ``rtl/``,
clocked by the 100 MHz reference (``clk``) and reset by ``rst_n``, which is
asserted asynchronously and released through a two-flop synchronizer. The
divided clock ``fb`` is asynchronous to the reference and clocks only the band
counter. ``standby`` and ``pwin`` each pass a two-flop synchronizer. The
register port is sampled on the reference clock.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Contents
   * - ``gopril_logic``
     - top level
   * - ``sequencer``
     - start-up, standby, ``band_valid``, band commands and lock states
   * - ``band_search``
     - band register and successive-approximation search
   * - ``fb_counter``
     - fb counter with its synchronised gate
   * - ``lock_detect``
     - lock and loss-of-lock detection
   * - ``registers``
     - write port and register map
   * - ``sync2``, ``reset_sync``
     - synchronizers

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - reference clock, 100 MHz
   * - ``rst_n``
     - in
     - reset, active low
   * - ``standby``
     - in
     - park the loop while high
   * - ``reg_we``, ``reg_addr[2:0]``, ``reg_wdata[7:0]``
     - in
     - register write port
   * - ``fb``
     - in
     - divided oscillator clock
   * - ``pwin``
     - in
     - detector's phase window flag
   * - ``en_bias``, ``en_osc``, ``en_div``, ``en_cp``
     - out
     - enables of the bias, oscillator, dividers and pump
   * - ``preset``
     - out
     - hold vctrl and the filter at mid-rail
   * - ``band[3:0]``
     - out
     - oscillator band code (pins ``b0`` to ``b3`` of the analog top)
   * - ``lock``, ``lol``, ``cal_fail``
     - out
     - status

Every output leaves a flop. During reset all enables are low, ``preset`` is
high, the band is 0000 and the status outputs are low.

Cold start
----------

After reset the sequencer enables the bias and waits 128 cycles. It then
enables the oscillator with ``preset`` high and waits 32 cycles, so that the
oscillator has started before the dividers run. ``en_div`` is then released on
a reference edge, so that fb returns at a known phase, and the band search
starts on the same edge. When the search succeeds, ``preset`` is released and
the pump is enabled on the same edge, and the loop waits for lock. The search ends
about 12.5 us after reset, or 15.2 us when code 0000 is counted. When a forced
band replaces the search, the dividers are released as at a wake, one cycle
ahead of the pump.

Band search
-----------

The search is a 4-bit successive approximation, MSB first, with the frequency
rising with the code. Each step sets the trial code, waits 8 cycles and counts
fb edges over a window of 256 reference cycles, so that 256 counts is
3.2 GHz and one count is 12.5 MHz. The bit is kept while the count is 257 or
less. If no trial was kept, code 0000 is counted once more. ``cal_fail`` is set
when the chosen code's own count (the last kept trial's, or that of code 0000)
is more than 3 from 256, and lock is then never asserted. An oscillator that
does not start gives counts of 0, so the search ends on 1111 with ``cal_fail``.

The counter runs on fb. The gate is a reference-domain flop that passes a
two-flop synchronizer clocked by fb, and the count is read only while the
counter is stopped: its start value is taken while the gate is closed, and its
end value 6 cycles after the gate closes. The count is within one of the band's
frequency times 256 over 3.2 GHz. A step takes 271 cycles. For timing, fb is a
second clock, asynchronous to the reference, and the count bus crosses to the
reference domain only while it is static.

Lock and loss of lock
---------------------

While the loop waits for lock, ``lock`` is asserted after 32 consecutive
cycles of ``pwin`` low. While locked, the counter measures fb over back-to-back
windows, and lock is lost after 4 consecutive cycles of ``pwin`` high or on a
count outside 254 to 258. Both thresholds are in the lock thresholds register.
A loss of lock sets ``lol`` and drops ``lock``. ``lol`` stays set until it is
written clear. With search on lol set, a new band search starts at once.
Otherwise the loop goes back to waiting for lock on the same band, and
``lock`` can return while ``lol`` stays set.

Standby and wake
----------------

While ``standby`` is high the pump is off, ``preset`` is high, the oscillator
and dividers are off, the bias stays on and the band code is kept. ``lock``
falls without setting ``lol``. Standby acts in every state, also during a
search or a start-up wait and while ``rst_n`` is released.

When ``standby`` falls with ``band_valid`` set, the oscillator is enabled with
``preset`` high, and after 32 cycles the dividers are released on a reference
edge. The pump is enabled and ``preset`` released one cycle later, because fb's
first edge comes about one reference period after the release. The detector is
held cleared while ``en_div`` is low, so the reference edges of standby arm
nothing, and the first comparison is fb's first edge against the reference edge
that follows the release. Without ``band_valid`` the whole cold sequence runs,
bias wait included.

.. list-table:: Wake with a valid band
   :header-rows: 1

   * - Edge
     - ``en_osc``
     - ``en_div``
     - ``en_cp``
     - ``preset``
   * - before 0
     - 0
     - 0
     - 0
     - 1
   * - 0 to 31
     - 1
     - 0
     - 0
     - 1
   * - 32
     - 1
     - 1
     - 0
     - 1
   * - 33 on
     - 1
     - 1
     - 1
     - 0

Edges are counted from the one on which the sequencer first sees ``standby``
low, which is the third reference edge after ``standby`` falls at the pin
because of its synchronizer. Each row gives the outputs as they stand just
after that edge.

``band_valid`` is set by a search that ends without ``cal_fail`` and by a
forced band. It is cleared by reset and at the start of every search, whether
the search follows a cold start, a restart write or a loss of lock. A search
that fails or is cut short by standby therefore leaves it clear, and the next
wake runs the cold sequence.

Registers
---------

The write port has no read side. A write takes effect on the reference edge
on which ``reg_we`` is high.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - control
     - 0: restart search (command). 1: force band (command). 2: search on
       lol. 3: clear ``lol`` (write one to clear). 7 to 4: unused.
     - 0
   * - 1
     - forced band
     - 3 to 0: band code applied by force band
     - 0
   * - 3
     - lock thresholds
     - 4 to 0: cycles of ``pwin`` low for lock, minus one. 7 to 5: cycles of
       ``pwin`` high for loss of lock, minus one.
     - 31 and 3 (32 and 4 cycles)
   * - 2, 4 to 7
     - none
     - writes are ignored
     -

The pump current is fixed by the pump's own reference and cannot be trimmed.
Every write to the control register also writes search on lol, so you must
set bit 2 with each command that should keep it. A forced band uses the
forced band register as it stands when the command acts.

Band commands
-------------

Restart and force band move the band. The logic holds one command, the latest
written, and a write that sets both bits is taken as force band. A command acts
as follows:

.. list-table::
   :header-rows: 1

   * - State
     - Restart search
     - Force band
   * - locked, waiting for lock, failed search, after lol
     - at once
     - at once
   * - band search, bias wait, oscillator wait (cold or wake), the dividers'
       first cycle
     - held until it ends
     - held until it ends
   * - standby
     - held until standby falls
     - stored at once (code and ``band_valid``)

A forced band clears ``cal_fail``, sets ``band_valid`` and leaves the loop
waiting for lock with the pump enabled. A restart clears ``cal_fail`` and
``band_valid`` and starts a search. A band move that the logic makes while
locked drops ``lock`` without setting ``lol`` and goes back to waiting for
lock, so that the phase step of a new band cannot set ``lol`` or start a search
on lol. A forced band that cannot lock leaves the loop waiting for lock, where
the next command acts at once.

A held restart at the end of a cold oscillator wait is taken by the search
that starts there. A held force band at that point replaces the search. A
restart held through standby runs a search after the wake's oscillator wait,
or with the cold sequence when ``band_valid`` is clear.

Verification
------------

The testbench in ``tb/`` runs the logic in Icarus through cocotb, around the
plant of the model (``model.plant``) with its typical parameters. These are
the parameters that the model bench measured on the built design at tt, kept in
``tests/cases/model/typical_parameters.json`` with the run that made them, and
a unit test fails when their filter differs from the netlist's. Every
reference cycle it reads the logic's outputs, advances the plant by one cycle,
and drives the returned fb edges and ``pwin``. Tables for the special cases
are shifted copies of the typical band table, the table that is slow
everywhere, and stepped tables that change during a run when the plant's
temperature moves from 27 to 28 C. In the ramp cases the plant's temperature
follows the ramp, and its band table is interpolated between the tables
measured at -40, 27 and 125 C. Every check is counted, and a case that
fails or stops early counts as a failure. The bench is run by the ``logic``
command bench (``benches/logic.py``), which also runs the Icarus reset test
(``tb/reset_tb.sv``) and prints ``failures``, ``checks`` and
``reset_unknowns``.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - What it holds
   * - ``cold_start_typical``
     - bias wait, oscillator wait, MSB-first search with every count within one
       of the table, expected code, lock with an error under 20 ps, no
       loss of lock over two count windows
   * - ``wake_typical``
     - parked outputs, wake without a search or the bias wait, dividers 32
       cycles after the oscillator and on a reference edge, pump and
       ``preset`` exactly one cycle later, lock within 3 us
   * - ``registers_thresholds``
     - a lock threshold of 8 cycles
   * - ``lol_without_search``
     - a 50 MHz step: ``lol`` after 4 cycles of ``pwin`` high, relock on the
       same band, ``lol`` held until cleared
   * - ``lol_from_count``
     - three fb edges dropped by the testbench while the plant stays locked:
       ``lol`` from the count alone, relock on the same band
   * - ``lol_with_search``
     - a 150 MHz step with search on lol: a new search, ``band_valid``
       cleared at its start and set on success, lock
   * - ``lasting_lol_then_restart``
     - a step beyond the pump's compliance: no lock and no search until a
       restart write, then a search and lock
   * - ``failed_lol_search_then_wake``
     - a step to the slow table with search on lol: ``cal_fail``,
       ``band_valid`` clear, then standby and a wake that runs the cold
       sequence
   * - ``standby_in_step_1`` to ``_4``
     - standby in each search step: parked outputs, ``band_valid`` clear, cold
       sequence at the wake
   * - ``standby_through_reset``
     - standby held while ``rst_n`` is released, then the cold sequence
   * - ``restart_in_standby``
     - a restart written in standby is held, then a search after the wake
   * - ``force_in_standby``
     - a forced band written in standby is stored at once, and the wake uses
       it without a search, with the wake's order of release
   * - ``force_in_cold_start``
     - a forced band written during the bias wait replaces the search, and
       the dividers are released one cycle ahead of the pump
   * - ``force_while_locked``
     - a forced band while locked with search on lol set: lock drops without
       ``lol``, no search, relock on the forced band
   * - ``forced_cannot_lock_then_band``
     - band 0000 forced where it cannot lock, then the right band forced
   * - ``forced_cannot_lock_then_restart``
     - band 0000 forced where it cannot lock, then a restart
   * - ``threshold_below``, ``threshold_above``
     - the chosen band at 256.9 counts is kept, at 258.1 counts dropped
   * - ``top_band_short``
     - the slow table: code 1111, ``cal_fail``, lock never asserted
   * - ``fast_everywhere``
     - band 0000 at 263 counts: code 0000 counted, ``cal_fail``, no lock
   * - ``fast_within_reach``
     - band 0000 at 258.4 counts: code 0000 counted and kept, lock
   * - ``top_band_within_cal_limit``
     - band 1111 at 253.4 counts: chosen without ``cal_fail``, lock
   * - ``top_band_beyond_cal_limit``
     - band 1111 at 251.6 counts: ``cal_fail``, no lock
   * - ``oscillator_never_starts``
     - fb never runs: every trial counts 0, code 1111 with ``cal_fail``
   * - ``ramp_from_cold``, ``ramp_from_hot``
     - a search at one temperature end with search on lol set, then a
       10 C/ms ramp to the other end: ``lock`` held, no ``lol``, the band
       unchanged and vctrl within the window on every cycle run, and the
       model's own ramp from the same band dropping at the same stair and
       ending within 1 mV of the logic's vctrl

Every case also checks that the bias is on whenever the oscillator is, that
the dividers run only with the oscillator, that the pump is never on in
preset, and that ``lock`` is never asserted with ``cal_fail``.

A ramp across the range takes 16.5 ms, or 1.65 million reference cycles, so
the ramp cases run it as a staircase of 66 stairs of 2.5 C. Each stair that
starts with ``lock`` asserted moves the plant's temperature over its first
24700 cycles at once, with the logic's clock held, and then clocks the logic
and the plant through its last 300 cycles at the ramp's rate. The skipped
cycles are sound because the locked loop follows a 10 C/ms ramp closely. In
design runs of the model's loop with every cycle of the ramp run, on the same
parameters, the phase error stayed between 13.43 and 13.49 ps from -40 C
(band 1000) and between 13.49 and 13.66 ps from 125 C (band 1001), moving
only with the lock point, far below the 269 ps at which ``pwin`` rises.
Through such cycles ``pwin`` stays low and every count is within one of 256,
so the lock detector's state does not change. Between two measured
temperatures the lock point's vctrl moves in one direction, so its extremes
fall at the ends of stairs, which are run. Near 27 C they can be missed by
the drift over one stair, which is under 1 MHz (about 4 mV). The jump at the
start of a stair adds a phase transient of up to about 10 ps (model design
runs), which can only make a case harsher. The 300 cycles run are longer than
a count window of 256 cycles, so every stair ends at least one count while
locked. A case checks that each stair ends with its error spread under 0.1 ps
over the last 20 cycles, so that the next skip starts at the lock point. A
stair that starts out of lock runs whole, and the ramp stops 2000 cycles
after the first drop, which leaves time for ``lol``, a search and a relock.

The search chooses the band as the chip would, so a band whose count lies
within one of the keep threshold can be chosen or not, depending on fb's
phase at the gate. The model's own ramp is therefore started from the band
that the logic chose.

The results below come from a design run of the logic bench (``signoff sim``)
at commit c865e74, which took 48 s of CPU. Its plant ran on the parameters of
the model bench run of commit 9a477eb at tt (model on the schematic with the
drawn prescaler).

.. list-table:: Results on the built loop
   :header-rows: 1

   * - Result
     - Figure
     - Bench limit
   * - failed checks
     - 0 of 412
     - 0
   * - unknown output bits after reset
     - 0
     - 0
   * - cold start, ``lock`` asserted after reset
     - 1327 cycles (13.3 us)
     - 2000 cycles
   * - wake, ``lock`` asserted after ``standby`` falls
     - 96 cycles (0.96 us)
     - 300 cycles
   * - ramp from -40 C, band and vctrl
     - 1000, 0.8831 to 0.9709 V
     - 0.45 to 1.35 V
   * - ramp from 125 C, band and vctrl
     - 1010, 0.7132 to 0.8376 V
     - 0.45 to 1.35 V
   * - ramps, lock drops and band changes
     - 0 and 0
     - 0 and 0
   * - ramps, cycles run of 1.65 million
     - 19800 each
     -

You can run the bench with ``python3 benches/logic.py`` and one case with
``python3 benches/logic.py CASE``, and lint the RTL with ``make lint``
(Verilator, ``-Wall``).
