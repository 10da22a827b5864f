# Gopril

Gopril is a 3.2 GHz integer-N charge-pump PLL for the PHY of a wide
stacked-memory interface, on SKY130 at 1.8 V. A 100 MHz reference is multiplied
by 32 in a capacitive-feedback (K-block) LC oscillator, and the PHY receives
1.6 GHz from the first divide-by-2. A 4-bit switched MIM bank sets the band and
MOS varactors on the control voltage carry the fine tuning and the temperature
drift. The loop is type II, third order, with a 2 MHz bandwidth. In standby
the oscillator and dividers stop and the band code is kept, so a wake needs no
band search.

```
ref_in -50R-> [pfd] -up/dn-> [cp] --vctrl--+--> [vco] -outp/outn-> [cml2cmos] -> [tspc_div2] -+-> clk_phy (1.6 GHz)
                ^    \-pwin--> logic       |      ^ band[3:0], en                             |
                |                        [lpf]    |                                           v
                +---------- fb (100 MHz) <-- [div8] <-- [tspc_div2] (0.8 GHz) <--------------+
[bias] feeds vco, cml2cmos and cp.
```

The analog top `gopril_analog` is hand-written SPICE, and the control logic
`gopril_logic` is SystemVerilog. The Gopril datasheet gives the ports,
registers, sequences and every figure with its corners.

## Results

Each figure comes from the clean-clone CI run (`.ci/run`) of commit e8cc32b,
in which the prescaler configuration ended in `SIGNOFF PASS` and the gopril
configuration in `SIGNOFF OPEN`, missing exactly pump_offset and pump_gain,
which the open list holds. The clean-clone CI run of 1c366ad gave the same
figures and verdicts. Row vco_stress was added to the limits after that run,
and it stands open until the vco bench prints its figure (design review R34).

"Schematic" means ngspice runs of the blocks' hand-written netlists with the
SKY130 models, junction areas and estimated wire loads. "With drawn
prescaler" means that the buffer cml2cmos and the divide-by-2 tspc_div2, drawn
in Magic, are simulated from their extracted netlists with parallel fingers
merged (`make extracted`). "Model" means the NumPy and SciPy model in `model/`,
whose inputs the bench measures at the same corner. A figure at several corners
gives the worst one, where it falls and the range, and "(own)" marks the
project's own rows. How the closed-loop, model and wake figures are made, and
why jitter and phase noise are estimates, is in the Verification document.

| Row | Limit | Figure | Where | Source |
| --- | --- | --- | --- | --- |
| lock_tt | at most 20 | 13.0119 ps | tt | schematic with drawn prescaler, loop bench, transistor run of the split run |
| lock_tt_cycles | at least 10 | 10 cycles | tt | schematic with drawn prescaler, loop bench, transistor run of the split run |
| lock | at most 20 | 13.0119 ps | tt (3 values, 3.3245 to 13.012) | schematic with drawn prescaler, loop bench, transistor run of the split run |
| lock_cycles | at least 10 | 10 cycles | tt (3 values, 10 to 10) | schematic with drawn prescaler, loop bench, transistor run of the split run |
| model_agreement | at most 20 | 10.2012 % | ss (3 values, 2.4814 to 10.201) | model against the settling run of the split run (behavioural oscillator and dividers, the rest schematic), loop bench |
| vco_low | at most 3.12 | 3.007 GHz | ff, -40 C (6 values, 2.833 to 3.007) | schematic with drawn prescaler, vco bench |
| vco_high | at least 3.28 | 3.434 GHz | ss, -40 C (6 values, 3.434 to 3.562) | schematic with drawn prescaler, vco bench |
| vco_overlap | at least 0.3333 | 5.996 steps | ss, -40 C (6 values, 5.996 to 8.794) | schematic with drawn prescaler, vco bench |
| vco_stress | at most 1.95 | open, not yet printed | every corner, -40 and 125 C | schematic with drawn prescaler, vco bench |
| cold_lock | at most 20 | 13.45 us | ss (3 values, 13.09 to 13.45) | model on schematic with drawn prescaler, model bench |
| wake_lock | at most 3 | 2.58 us | ss (3 values, 1.52 to 2.58) | model on schematic with drawn prescaler, model bench |
| ramp_lock_drops | at most 0 | 0 | tt (3 values, 0 to 0) | model on schematic with drawn prescaler, model bench |
| ramp_band_changes | at most 0 | 0 | tt (3 values, 0 to 0) | model on schematic with drawn prescaler, model bench |
| bandwidth | at least 1.5, at most 3 | 2.0764 MHz | ff (3 values, 2.0764 to 2.2834) | model on schematic with drawn prescaler, model bench |
| phase_margin | at least 50 | 54.12 deg | ff (3 values, 54.12 to 56.939) | model on schematic with drawn prescaler, model bench |
| jitter | at most 1.5 | 0.3651 ps (estimate) | tt | model on schematic with drawn prescaler, model bench |
| jitter_stretch | at most 1.1 (stretch) | 0.3651 ps (estimate) | tt | model on schematic with drawn prescaler, model bench |
| vco_phase_noise | at most -110 (stretch) | -116.8 dBc/Hz (estimate) | ss | model on schematic with drawn prescaler, model bench |
| spur | at most -40 | -72 dBc | tt (3 values, -75.37 to -72) | schematic, pump bench |
| spur_mismatch | at most -40 | -74.67 dBc | ss | schematic, pump bench |
| pump_offset | at most 10 | 13.1036 ps, unmet | ff (3 values, 9.2121 to 13.104) | schematic, pump bench |
| div_range | at least 3.6 | 4.2 GHz | ss, -40 C (6 values, 4.2 to 6.2) | schematic with drawn prescaler, div bench |
| phy_duty | at least 45, at most 55 | 47.3788 % | ss, -40 C (6 values, 47.379 to 51.787) | schematic with drawn prescaler, div bench |
| bias_start | at most 1 | 0.06909206 us | ss (3 values, 0.060585 to 0.069092) | schematic, bias bench |
| power | at most 36 | 16.0458 mW | tt | schematic with drawn prescaler, power bench |
| standby_power | at most 0.5 (stretch) | 0.415 mW | tt | schematic with drawn prescaler, power bench |
| logic_bench | at most 0 | 0 | tt | logic bench |
| logic_checks | at least 20 | 412 | tt | logic bench |
| logic_reset | at most 0 | 0 | tt | logic bench |
| flow_violations | at most 0 | 0 | tt | stock OpenROAD flow on sky130hd, flow bench |
| flow_setup | at least 0 | 2.752 ns | tt | stock OpenROAD flow on sky130hd, flow bench |
| flow_hold | at least 0 | 0.117 ns | tt | stock OpenROAD flow on sky130hd, flow bench |
| wake_excursion (own) | at most 340 | 162.11 mV | ss (3 values, 84.08 to 162.11) | schematic with drawn prescaler, wake bench |
| loop_settled (own) | at most 0.05 | 0.0128 ps/cycle | ss (3 values, 0.0015 to 0.0128) | settling run of the split run (behavioural oscillator and dividers, the rest schematic), loop bench |
| loop_gain_bw (own) | at least 1.5, at most 3 | 2.0764 MHz | ff (3 values, 2.0764 to 2.2834) | model on schematic with drawn prescaler, gain bench |
| loop_gain_pm (own) | at least 50 | 54.12 deg | ff (3 values, 54.12 to 56.939) | model on schematic with drawn prescaler, gain bench |
| vco_start (own) | at most 100 | 34.3863 ns | ss, 125 C (6 values, 12.927 to 34.386) | schematic with drawn prescaler, vco bench |
| bias_start_ends (own) | at most 1 | 0.07587602 us | ss, -40 C (6 values, 0.051936 to 0.075876) | schematic, bias bench |
| bias_start_slow (own) | at most 1 | 0 us | tt, -40 C (6 values, 0 to 0) | schematic, bias bench |
| pwin_low (own) | at least 150 | 176.621 ps | ff, -40 C (6 values, 176.62 to 390.51) | schematic, pfd bench |
| pwin_high (own) | at most 450 | 390.51 ps | ss, -40 C (6 values, 196.06 to 390.51) | schematic, pfd bench |
| varactor_lag (own) | at most 3 | 1.88952 deg | ss (3 values, 1.7965 to 1.8895) | schematic with drawn prescaler, port bench |
| leak (own) | at most 40 | 1.59711 nA | ss, 125 C (6 values, 0.77287 to 1.5971) | schematic with drawn prescaler, leak bench |
| pump_ripple (own) | at most 2 | 0.995317 mV | ff, -40 C (6 values, 0.25233 to 0.99532) | schematic with drawn prescaler, leak bench |
| pump_offset_cold (own) | at most 10 | 8.84914 ps | ss, -40 C | schematic, pump bench |
| pump_gain (own) | at least 0.85, at most 1.15 | 0.8306 ratio, unmet | ss (3 values, 0.8306 to 0.868) | schematic, pfd bench |

## Using it

You need the `signoff` command, the project's sign-off tool, on your path, with
ngspice, Magic, netgen, KLayout, Yosys, the OpenROAD flow scripts under
`$FLOW_HOME` and the SKY130 PDK under `$PDK_ROOT`. CI runs `make test`, which
runs `signoff run` on each configuration in `signoff/` (`gopril.toml` for the
whole IP, `prescaler.toml` for the drawn cells). A run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is a row
of the open list in `signoff/pending`, which CI prints with its reason, and no
release is cut while one stands. Any other failure ends the run in
`SIGNOFF FAIL`. One bench at one corner runs with
`signoff sim signoff/gopril.toml BENCH --corner tt`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt`, builds and extracts the drawn cells, and runs the loop bench's split run at tt (`CORNER=ff` for another corner), about 20 minutes of CPU at tt in CI e8cc32b |
| `make loop-full` | runs the whole transistor loop from the 0.5 ns step at tt outside CI, into `build/signoff/loop_full/`, and draws `doc/plots/lock_tt.png` (3437 s of CPU at tt on 9ecc125) |
| `make test` | installs the packages, runs the unit tests, builds and extracts the layout and runs `signoff run` on each configuration side by side |
| `make unit` | runs the unit tests in `tests/` |
| `make lint` | runs Verilator's lint on the control logic |
| `make flow` | takes the control logic through the stock OpenROAD flow on sky130hd into `build/flow/` |
| `make layout` | builds the drawn cells' GDS and .mag in `build/layout/` from the Magic scripts in `layout/` |
| `make extracted` | extracts the drawn cells, merges their parallel fingers into `build/reduced/` and matches them against the schematics |
| `make plots` | draws the lock plot from the last `make loop-full` run |
| `make plot-layout` | draws `doc/plots/prescaler_layout.png` from the GDS |
| `make plot-tuning` | runs the vco bench at tt and three temperatures and draws `doc/plots/tuning.png` |
| `make -j4 crossings` | runs each block's shortest bench at the crossing corners of `benches/crossings.toml`, outside CI, into `build/crossings/` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and `gopril_analog.spice`, which only instantiates them |
| `spice/behavioural/` | behavioural oscillator and dividers for the split loop run |
| `layout/` | one Magic script a drawn cell (cml2cmos, tspc_div2) |
| `benches/` | ngspice testbenches, the model, loop and gain bench `pll.py`, the wake bench and the logic bench |
| `model/` | the phase-domain model and the block measurements that feed it |
| `rtl/` | the control logic in SystemVerilog, one module a file |
| `flow/` | the control logic's configuration, constraints and script for the stock OpenROAD flow |
| `tb/` | the logic's cocotb testbench around the model's plant, and its Icarus reset test |
| `gopril/` | waveform reading, loop measurements and the ngspice runner |
| `tests/` | unit tests, their cases and the planted faults |
| `signoff/` | the sign-off configurations, their locked limits and the open list |
| `doc/` | datasheet, verification, design review, design failures, control logic, control logic layout, corner crossings and plots |
