# Gopril

Gopril is a 3.2 GHz integer-N charge-pump PLL for the PHY of a wide
stacked-memory interface, on SKY130 at 1.8 V. A 100 MHz reference is multiplied
by 32 in a capacitive-feedback (K-block) LC oscillator, and the PHY receives
1.6 GHz from the first divide-by-2. A 4-bit switched MIM bank sets the band and
MOS varactors on the control voltage carry the fine tuning and the temperature
drift. The loop is type II, third order, with a 2 MHz bandwidth.

```
ref_in -50R-> [pfd] -up/dn-> [cp] --vctrl--+--> [vco] -outp/outn-> [cml2cmos] -> [tspc_div2] -+-> clk_phy (1.6 GHz)
                ^    \-pwin--> logic       |      ^ band[3:0], en                             |
                |                        [lpf]    |                                           v
                +---------- fb (100 MHz) <-- [div8] <-- [tspc_div2] (0.8 GHz) <--------------+
[bias] feeds vco, cml2cmos and cp.
```

## Results

Every figure below comes from ngspice runs of the bench named beside it, with
the SKY130 models, or from the phase-domain model fed by block runs at the same
corner. "Schematic" means the blocks' hand-written transistor netlists with
junction areas and estimated wire loads. The oscillator's buffer cml2cmos and
the TSPC divide-by-2 tspc_div2 are drawn in Magic, and every bench that contains
them simulates their extracted netlists (both divide-by-2 instances use the
drawn cell). In the gopril configuration that netlist is Magic's extraction
with each transistor's parallel fingers merged into one device, which gives the
same bench figures with fewer device evaluations. The figures below were made
before that merge, on Magic's netlist as written. The Source column marks such
figures "with drawn prescaler".
"Extracted" means the two drawn cells alone. "Model" means the NumPy and SciPy
model in `model/`, whose inputs the model bench measures at each corner on the
same netlists. Jitter and phase noise are estimates from the impulse
sensitivity function and .noise, because ngspice has no periodic noise
analysis. A figure at several corners gives the worst one and where it falls.

Each figure below is from the clean-clone CI run (`.ci/run`) of commit
d116ee1. Its gopril configuration ended in `SIGNOFF FAIL`, only because the
leak bench's run at tt and -40 C stopped in its operating point (the leak
bench now uses KLU, see the design failures), and its prescaler configuration
in `SIGNOFF PASS`. "(own)" marks the project's own rows.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| lock_tt | at most 20 | 11.91 ps | tt | schematic with drawn prescaler, loop bench |
| lock_tt_cycles | at least 10 | 10 cycles | tt | schematic with drawn prescaler, loop bench |
| lock | at most 20 | 12.07 ps | ss (3 values, 2.3972 to 12.074) | schematic with drawn prescaler, loop bench |
| lock_cycles | at least 10 | 10 cycles | tt (3 values, 10 to 10) | schematic with drawn prescaler, loop bench |
| model_agreement | at most 20 | 27.62 %, unmet | ff (3 values, 11.06 to 27.62) | model against schematic with drawn prescaler, loop bench |
| vco_low | at most 3.12 | 3.007 GHz | ff, -40 C (6 values, 2.833 to 3.007) | schematic with drawn prescaler, vco bench |
| vco_high | at least 3.28 | 3.442 GHz | ss, -40 C (6 values, 3.442 to 3.565) | schematic with drawn prescaler, vco bench |
| vco_overlap | at least 0.3333 | 6.173 steps | ss, -40 C (6 values, 6.173 to 8.79) | schematic with drawn prescaler, vco bench |
| cold_lock | at most 20 | 13.82 us | ss (3 values, 13.47 to 13.82) | model on schematic with drawn prescaler, model bench |
| wake_lock | at most 3 | 2.36 us | ss (3 values, 1.53 to 2.36) | model on schematic with drawn prescaler, model bench |
| ramp_lock_drops | at most 0 | 0 | tt (3 values, 0 to 0) | model on schematic with drawn prescaler, model bench |
| ramp_band_changes | at most 0 | 0 | tt (3 values, 0 to 0) | model on schematic with drawn prescaler, model bench |
| bandwidth | at least 1.5, at most 3 | 2.438 MHz | ss (3 values, 2.1053 to 2.4381) | model on schematic with drawn prescaler, model bench (open-loop crossover), with the pump's static current as the loop's gain |
| phase_margin | at least 50 | 54.82 deg | tt (3 values, 54.822 to 55.415) | model on schematic with drawn prescaler, model bench, with the pump's static current as the loop's gain |
| jitter | at most 1.5 | 0.3907 ps | tt | model, estimate from ISF and .noise on schematic with drawn prescaler |
| jitter_stretch (stretch) | at most 1.1 | 0.3907 ps | tt | model, estimate from ISF and .noise on schematic with drawn prescaler |
| vco_phase_noise (stretch) | at most -110 | -116.7 dBc/Hz | ss | model, estimate from ISF and .noise on schematic with drawn prescaler |
| spur | at most -40 | -71.79 dBc | ss (3 values, -76.75 to -71.79) | schematic with drawn prescaler, pump bench with its own Kvco run |
| spur_mismatch | at most -40 | -70.13 dBc | ss sample 4 (8 values, -77.22 to -70.13) | schematic with drawn prescaler, pump bench, 8 mismatch samples |
| pump_offset | at most 10 | 6.508 ps | ff (3 values, 6.2813 to 6.5085) | schematic with drawn prescaler, pump bench, worst of low, mid and high |
| div_range | at least 3.6 | 4.2 GHz | ss, -40 C (6 values, 4.2 to 6.3) | schematic with drawn prescaler, div bench |
| phy_duty | at least 45, at most 55 | 47.48 % | ss, -40 C (6 values, 47.48 to 51.768) | schematic with drawn prescaler, div bench |
| bias_start | at most 1 | 0.06909 us | ss (3 values, 0.060585 to 0.069092) | schematic, bias bench |
| power | at most 36 | 16.23 mW | tt | schematic with drawn prescaler, power bench |
| standby_power (stretch) | at most 0.5 | 0.4388 mW | tt | schematic with drawn prescaler, power bench |
| logic_bench | at most 0 | 0 | tt | cocotb on Icarus around the model plant, logic bench |
| logic_checks | at least 20 | 353 | tt | logic bench |
| logic_reset | at most 0 | 0 | tt | Icarus reset test, logic bench |
| prescaler_fmax | at least 3.6 | 4.0 GHz | ss, -40 C (6 values, 4.0 to 7.2) | extracted cml2cmos and tspc_div2, prescaler bench |
| flow_violations | at most 0 | 0 | tt | stock OpenROAD flow on sky130hd, routing, antennas and KLayout DRC, flow bench, `signoff sim` run of cbe751b |
| flow_setup | at least 0 ns | 1.729 ns | tt (slow cell corner) | as for flow_violations, 5% derate |
| flow_hold | at least 0 ns | 0.103 ns | tt (fast cell corner) | as for flow_violations, 5% derate |
| vco_start (own) | at most 100 | 34.37 ns | ss, 125 C (6 values, 12.921 to 34.374) | schematic with drawn prescaler, vco bench |
| bias_start_ends (own) | at most 1 | 0.07588 us | ss, -40 C (6 values, 0.051936 to 0.075876) | schematic, bias bench |
| bias_start_slow (own) | at most 1 | 0 us | tt, -40 C (6 values, 0 to 0) | schematic, bias bench |
| loop_gain_bw (own) | at least 1.5, at most 3 | 4.402 MHz, unmet | ss (3 values, 3.6119 to 4.402) | model on schematic with drawn prescaler, gain bench, `signoff sim` runs of 67d4e5f (not in that CI run) |
| loop_gain_pm (own) | at least 50 | 38.77 deg, unmet | ss (3 values, 38.774 to 45.467) | as for loop_gain_bw |
| pwin_low (own) | at least 150 | 183.1 ps | ff, -40 C (6 values, 183.1 to 384.03) | schematic, pfd bench |
| pwin_high (own) | at most 450 | 410 ps | ss, -40 C (6 values, 186.34 to 409.95) | schematic, pfd bench |
| varactor_lag (own) | at most 3 | 1.89 deg | ss (3 values, 1.7965 to 1.8895) | schematic with drawn prescaler, port bench |
| leak (own) | at most 40 | 1.835 nA | tt, -40 C (6 values, 0.1615 to 1.835) | schematic with drawn prescaler, leak bench with KLU, `signoff sim` design runs at tt, ss and ff after d116ee1 (that CI run had no value at tt, -40 C) |
| pump_ripple (own) | at most 2 | 1.552 mV | ff, -40 C (6 values, 0.3394 to 1.552) | as for leak |
| wake_excursion (own) | at most 340 | 461.7 mV, unmet | ss (3 values, 258.7 to 461.71) | schematic with drawn prescaler, wake bench, `signoff sim` design runs at tt, ss and ff with the detector's clear of a25e446 |

The loop bench picks its band with the search's rule from short runs of the
whole analog top, and places the lock point from band runs with the pump idle.
As the tank starts, the varactors' wells take a charge that lifts vctrl and the
varactor row by about 35 mV, and it leaks into C1 through R in about 24 ns. A
first run of 120 ns from the plain filter preset measures that step and how
long the frequency takes to settle, and every later run starts vctrl and the
row low by the step, so that it settles on the tank's amplitude alone. A secant
through two runs places vctrl, one secant step from a run there gives the
preset, and a run from that preset gives the start's frequency offset
(start_offset_mhz), which must be under 1 MHz. The loop starts from the same
preset with the detector idle, applies a 0.5 ns phase step and runs 1.2 us with
every analog block on transistors at 50 points a tank cycle. It measures the
model's inputs for that corner beside the run, and starts the model's response
to the same step from the same frequency offset. After the run it prints
loop_offset_mhz, the gap between the start's vctrl and the vctrl at which the
loop settles, through the local Kvco.

| Placement at tt (design run with `signoff sim`) | Value |
|---|---|
| settling from the plain filter preset, within 0.1 MHz, ns | 104 |
| start-up step on vctrl, mV, and its time constant, ns | 35.0 and 23.7 |
| settling of a run started low by the step, ns | 28 to 32 |
| lock voltage, V | 0.9219 |
| local Kvco at the lock voltage, MHz/V | 378 |
| start offset, MHz | +0.009 |

A design run of the loop bench at tt from this start, cut to 0.6 us with
`--stop` (`signoff sim`), gave the figures below. The transistors undershoot to
-82.3 ps against the model's -76.9 ps, and the model meets model_agreement at
3.35% of the step where the CI run of d116ee1 read 21.2%. The error still moves
0.36 ps a cycle at 0.6 us, and the run took 2960 s of CPU on a loaded machine.

| Figure at tt, 0.6 us design run | Value |
|---|---|
| error at the pins, worst of the last 20 cycles, ps | 16.20 |
| slope over the last 20 cycles, ps a cycle | 0.360 |
| good cycles of the last 10 | 10 |
| loop_offset_mhz, from where the loop settles | 0.219 |
| undershoot, transistors and model, ps | -82.3 and -76.9 |
| model against transistors, % of the step | 3.35 |

The model's band table is counted from 4.5 ns after the kick. One 50 ns run at
each temperature measures how far band 8 at mid-rail moves from that count to
its settled frequency (-1.83 MHz at 27 C, -1.27 MHz at -40 C and -1.29 MHz at
125 C, model bench design run at tt), and every point of the table is moved by
it.

The figures below come from the CI run of d116ee1, before the start was placed
from settled runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| band chosen by the search rule | 8 | 10 | 5 |
| lock voltage, V | 0.900 | 0.890 | 0.970 |
| Kvco from the two fit runs, MHz/V | 338 | 325 | 304 |
| first error at the pins, ps | 565.0 | 565.0 | 565.1 |
| error at the pins, worst of the last 20 cycles, ps | 11.91 | 12.07 | 2.40 |
| error at the detector core, ps | 12.51 | 14.37 | 3.45 |
| slope over the last 20 cycles, ps a cycle | 0.255 | 0.214 | 0.220 |
| 6.4 GHz ripple at the pump node, mV peak to peak | 1.65 | 0.88 | 2.93 |
| good cycles of the last 10 | 10 | 10 | 10 |
| undershoot after the step, transistors, ps | -183 | -125 | -211 |
| undershoot after the step, model, ps | -77 | -70 | -75 |
| model against transistors, % of the step | 21.2 | 11.1 | 27.6 |
| CPU, s | 1264 | 1182 | 1322 |

The loop's CPU includes the model's input runs beside it, and the drawn
buffer and divide-by-2 cells run extracted in it. The model misses the
transistors by more than 20% of the step at tt and ff (row model_agreement,
open in `signoff/pending`), because the transistor loop undershoots about twice
as far as the model. The 6.4 GHz ripple at the pump's node reads 2.93 mV at ff
in the loop, above the 2 mV that the leak bench holds (row pump_ripple, 1.55 mV
worst).

The error still moves on C1's tail when the run ends, by the slope in the
table, so the lock figures are taken on that tail (item `loop-settling` in
`signoff/pending`). The lock transient at tt is in `doc/plots/lock_tt.png`,
drawn by `scripts/plot_lock.py` (`make plots`) from the bench's cycle table of
the same CI run.

The model bench measures every block at the corner (the band table at -40, 27
and 125 C, the pump's currents, the filter, the control port, the detector, the
start times, the dividers' restart phase and the noise sources) and runs the
model (same CI run):

| Figure | tt | ss | ff |
|---|---|---|---|
| open-loop crossover at the lock point, MHz (row bandwidth) | 2.38 | 2.44 | 2.11 |
| closed-loop -3 dB point, MHz | 4.19 | 4.29 | 3.64 |
| phase margin at the lock point, deg (row phase_margin) | 54.8 | 55.4 | 55.4 |
| crossover over the reachable lock points, MHz | 2.13 to 2.65 | 1.85 to 2.44 | 1.75 to 2.76 |
| lowest margin over the reachable lock points, deg | 52.8 | 55.4 | 51.4 |
| Kvco at the lock point, MHz/V | 323 | 349 | 264 |
| b = C1/C2 with the row and port | 21.0 | 26.7 | 16.8 |
| third pole, MHz | 37.4 | 39.5 | 37.6 |
| jitter 10 kHz to 50 MHz, ps rms (estimate) | 0.391 | 0.633 | 0.406 |
| jitter of the oscillator / pump / filter / edges, ps | 0.130 / 0.319 / 0.181 / 0.041 | 0.100 / 0.577 / 0.234 / 0.062 | 0.225 / 0.311 / 0.130 / 0.029 |
| oscillator phase noise at 1 MHz, dBc/Hz (estimate) | -112.1 | -116.7 | -107.8 |
| cold start to lock under 20 ps, us | 13.72 | 13.82 | 13.47 |
| wake to lock under 20 ps, worst case, us | 1.74 | 2.36 | 1.53 |
| dividers restart latency, ns | 10.18 | 10.48 | 9.97 |
| oscillator start from en, ns | 19.8 | 34.4 | 13.1 |
| lock drops and band changes on the ramps | 0 and 0 | 0 and 0 | 0 and 0 |
| CPU, s | 470 | 427 | 531 |

The phase noise by source at tt is in `doc/plots/phase_noise.png`, drawn by
`scripts/plot_noise.py` from the table that the model bench wrote in the same
CI run.

The bandwidth and margin of that CI run took the mean of the pump's DC up and
down currents at the lock point as the loop's gain. The loop's small-signal
gain is the slope of the pump's charge against error at the zero-charge point,
which the detector deck of the model bench now measures in 2 ps steps to 6 ps
either side of that point (design review R27). With the pump of that run the
slope is close to twice the static current, and both rows miss (open in
`signoff/pending`). In a `signoff sim` run of the model bench at tt of commit
67d4e5f (model on schematic with drawn prescaler) the slope reads 370.0 uA
against 199.6 uA, the crossover 3.94 MHz (3.55 to 4.31 MHz over the reachable
lock points), the margin 42.6 degrees (39.7 at worst over those points) and the
jitter estimate 0.293 ps, the pump's share falling to 0.232 ps because in band
its noise current is divided by the larger gain. That run took 1353 s of CPU on
the shared machine and needed a longer time-out than the bench's 15 minutes,
which was raised for it alone.

The gain bench runs the same script (`benches/pll.py gain`) for the two rows
loop_gain_bw and loop_gain_pm. It measures only what the frequency domain needs
at the corner: the pump's DC currents, the filter, the band table at the
corner's temperature, from which the search's rule picks the band and its lock
point, the control port at that point, and the detector's zero-charge point
with the slope there. It then prints the bandwidth and margin through the same
functions as the model bench, and the planted C1 fault is aimed at its margin
row. Its figures come from `signoff sim` runs at each corner of commit 67d4e5f
(model on schematic with drawn prescaler):

| Figure | tt | ss | ff |
|---|---|---|---|
| band chosen by the search rule | 9 | 11 | 6 |
| lock voltage, V | 0.842 | 0.811 | 0.916 |
| Kvco at the lock point, MHz/V | 322.9 | 348.7 | 264.1 |
| pump's static current at the lock point, uA (icp_ua) | 199.6 | 158.5 | 250.9 |
| pump's gain at the zero-charge point, uA (pump_gain_ua) | 370.0 | 334.0 | 478.1 |
| open-loop crossover, MHz (row loop_gain_bw) | 3.94 | 4.40 | 3.61 |
| phase margin, deg (row loop_gain_pm) | 42.6 | 38.8 | 45.5 |
| CPU, s | 109 | 132 | 203 |

The CPU figures were taken on a machine shared with other runs. The same
bench at tt on a copy with the C1 fault planted did the same work in 209 s.

The wake bench runs the first 300 ns after the dividers' release with every
analog block on transistors. It picks its band with the search's rule from
short runs of the analog top, drives en_div, preset and en_cp from 200 ohm
sources in the logic's order (en_div 0.3 ns after a reference edge, preset
released and the pump enabled one cycle later), and starts the tank with a
kick 40 ns before the release in place of the 32-cycle wait. The band only
moves the lock point, and the excursion is taken from vctrl's preset value.
The charge of each cycle is C1, C2 and the varactor row with the port
(measured at the corner) times the change of vfilt, vctrl and the row over
whole tank periods before each comparison. The figures come from `signoff sim`
design runs with the detector's clear of commit a25e446:

| Figure | tt | ss | ff |
|---|---|---|---|
| band chosen by the search rule | 8 | 10 | 5 |
| band's offset from 3.2 GHz at mid-rail, MHz | -0.07 | -11.28 | -7.73 |
| highest level on up and dn over 5 reference edges with en_div low, mV | 2 | 3 | 2 |
| fb's first edge after the release, ns | 10.08 | 10.53 | 9.99 |
| first error at the pins, ps | -365.5 | -817.8 | -284.3 |
| comparisons after en_cp's rise with a charge of the wrong sign | 8 | 11 | 8 |
| largest error, ps | -862 | -2025 | -1039 |
| largest departure in the quiet windows, mV | 113.0 | 268.5 | 143.7 |
| largest departure of vctrl from its preset, mV (row wake_excursion) | 258.7 | 461.7 | 361.5 |
| CPU, s | 1114 | 1018 | 1261 |

The detector's clear holds at every corner, and the first comparison after the
release starts from the idle state. With the clear in place the pfd bench gives
pwin's threshold between 183.1 and 409.95 ps at tt, ss and ff and both
temperature ends, as before, and the pump bench's offset is 6.17, 6.28 and 6.64
ps at tt, ss and ff (`signoff sim` design runs without the mismatch samples).
The pump's up source, though, comes on only 90 to 120 ns after en_cp's rise, so
the error grows before the loop answers it and vctrl overshoots past 340 mV at
ss and ff (row wake_excursion, open in `signoff/pending`, see the design
failures).

Each block's shortest bench was also run once at the crossings of the
specification's ranges (slow and cold, fast and hot at low supply, and passives
against transistors). The results and what missed there are in
`doc/crossings.rst`.

## Using it

You need the `signoff` command, the project's sign-off tool, on your path, with
ngspice, Magic, netgen, KLayout, Yosys, the OpenROAD flow scripts under `$FLOW_HOME` and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
open list in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt`, builds and extracts the drawn cells, then runs the closed loop on transistors at the typical corner, printing the bench's progress and its figures, and draws `doc/plots/lock_tt.png` (about 20 minutes of CPU) |
| `make test` | installs the same packages, runs the unit tests (the measurements, the model, the logic's lint and harness), builds and extracts the layout and runs `signoff run` on each configuration in `signoff/` side by side (`gopril.toml` for the whole IP, `prescaler.toml` for the drawn cells), each output line marked with its configuration |
| `make lint` | runs Verilator's lint on the control logic |
| `make flow` | takes the control logic through the stock OpenROAD flow on sky130hd into `build/flow/` (see the Control logic layout document) |
| `make layout` | builds the drawn cells' GDS and .mag in `build/layout/` from the Magic scripts in `layout/` |
| `make extracted` | extracts the drawn cells with `signoff extract`, merges their parallel fingers into `build/reduced/` and matches the result against the schematics (`make test` and `make` run it first) |
| `make plot-layout` | draws `doc/plots/prescaler_layout.png` from that GDS with the klayout module of `$PYTHON_EXE` |
| `make plot-tuning` | runs the vco bench at tt and both temperature ends and draws the band table's tuning curves, `doc/plots/tuning.png` |
| `make -j4 crossings` | runs each block's shortest bench at the crossing corners of `benches/crossings.toml`, outside CI, into `build/crossings/` |

`make test` is the test command that CI runs. `.ci/run` installs the Python
packages, runs it, prints `signoff/pending` and ends with its elapsed and CPU
minutes. One bench at one corner runs with
`signoff sim signoff/gopril.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and `gopril_analog.spice`, which only instantiates them |
| `layout/` | one Magic script a drawn cell (cml2cmos, tspc_div2), placing the kit's device generators and drawing the wiring |
| `spice/behavioural/` | behavioural oscillator and dividers for a split loop run |
| `benches/` | ngspice testbenches, the model and loop bench `pll.py` with its deck templates, and the logic bench `logic.py` |
| `model/` | the phase-domain model: plant, logic rules, open-loop gain, noise, and the block measurements that feed it |
| `rtl/` | the control logic in SystemVerilog, one module a file |
| `flow/` | the control logic's configuration, constraints and script for the stock OpenROAD flow |
| `tb/` | the logic's cocotb testbench around the model's plant, and its Icarus reset test |
| `gopril/` | waveform reading, loop measurements and the ngspice runner, with their tests in `tests/` |
| `signoff/` | the sign-off configurations of the IP and of the drawn cells, their locked limits and the open list |
| `doc/` | datasheet, design review, design failures, control logic, control logic layout, crossings and plots |
