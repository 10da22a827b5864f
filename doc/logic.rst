Control logic
=============

The control logic is SystemVerilog clocked by the 100 MHz reference. It is not
built yet, and stands as ``logic`` in ``signoff/pending``. This page is its
design, which its self-checking bench will hold it to.

Sequencer
---------

After ``rst_n`` is released the bias is enabled and the sequencer waits 128
reference cycles, longer than the bias start-up allows. It then enables the
oscillator and dividers with the pump in preset, waits 32 cycles, runs the band
search, releases preset, enables the pump and waits for lock.

Band search
-----------

The search is a 4-bit successive approximation, MSB first, with frequency
rising with the code. Each step sets the code, waits 8 cycles and counts fb over
256 reference cycles, so that one count is 12.5 MHz. The bit is kept while the
count is 257 or less. Every trial's count is kept, and code 0000 is counted once
more if no trial was kept. ``cal_fail`` is set, and lock never asserted, when
the chosen code's own count is more than 3 from 256.

``band_valid`` is cleared at the start of every search, whatever started it
(cold start, restart write or lol), and is set only by a search that ends
without ``cal_fail`` or by a forced band. Reset clears it too. A wake without
``band_valid`` runs the whole cold sequence, so a code left by a failed search
is never reused.

Lock detect
-----------

``lock`` is asserted after 32 consecutive cycles with ``pwin`` low. ``lol`` is
asserted after 4 consecutive cycles with ``pwin`` high, or a count outside
256 ± 2 while locked, and stays set until it is written clear. A register bit
chooses a new band search on lol.

Standby
-------

With ``standby`` high the pump is off and in preset, the oscillator and
dividers are off, the bias stays on and the band code is kept. ``lock`` falls
without setting ``lol``. When ``standby`` falls with ``band_valid`` set, the
oscillator is enabled, preset is released after 32 cycles and the pump is
enabled. Without ``band_valid`` the cold sequence runs.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Contents
   * - 0
     - control
     - restart search, force band, search on lol
   * - 1
     - forced band
     - band code used by force band
   * - 2
     - pump trim
     - pump current trim
   * - 3
     - lock thresholds
     - cycles for lock and lol

A command that moves the band (restart, force band) takes effect at once while
the loop is locked, parked in standby, failed, waiting for lock, or after lol.
It is held only during a band search or a timed start-up wait, and then acts
when that ends. A forced band that cannot lock therefore never blocks the next
band command.

Bench cases
-----------

The logic bench closes its loops around the model. Besides the cold start,
wake and ramp cases it must hold these:

* a band just above and just below the count threshold, a top band short by
  more than the varactor reach (``cal_fail``), and a table fast everywhere
  (code 0000 counted);
* standby during each search step, standby held through ``rst_n`` release, and
  a restart write in standby;
* a forced band that cannot lock, followed by a write of the right band, and
  by a restart write, each of which must lead to lock;
* a lasting loss of lock with search on lol off, followed by a restart write;
* a failed search started by lol, followed by standby and wake, which must run
  the cold sequence.
