# pump status
- pfd/cp/lpf usable in spice/ (loop can be closed on them); pfd pwin fixed (was stuck at lock).
- Bench benches/pump.sp + pump_post.py (+ tests/test_pump_post.py) complete.
- Final corner runs (tt, ss, ff) in progress with the pwin fix; mismatch run at ss not started.
