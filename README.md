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
drawn cell), with each transistor's parallel fingers merged into one device
(`make extracted`). The Source column marks such figures "with drawn
prescaler". "Extracted" means the two drawn cells alone. "Model" means the
NumPy and SciPy model in `model/`, whose inputs the model bench measures at
each corner on the same netlists. Jitter and phase noise are estimates from the
impulse sensitivity function and .noise, because ngspice has no periodic noise
analysis. A figure at several corners gives the worst one and where it falls,
and "(own)" marks the project's own rows.

Each figure is from the clean-clone CI run (`.ci/run`) of commit e8cc32b, in
which the prescaler configuration ended in `SIGNOFF PASS` and the gopril
configuration in `SIGNOFF OPEN`, missing exactly pump_offset (13.10 ps at ff)
and pump_gain (0.8498 and 0.8306 at tt and ss), the two rows that the open list
holds. That run took 34 minutes on 8 cores and 219.9 CPU-minutes. The
clean-clone CI run of 1c366ad, with the same netlists and the wake bench's row
put first so that its long runs start earlier, gave the same figures and the
same verdicts in 29 minutes and 197.8 CPU-minutes.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| lock_tt | at most 20 | 13.0119 ps | tt | schematic with drawn prescaler, loop bench, transistor run of the split run |
| lock_tt_cycles | at least 10 | 10 cycles | tt | schematic with drawn prescaler, loop bench, transistor run of the split run |
| lock | at most 20 | 13.0119 ps | tt (3 values, 3.3245 to 13.012) | schematic with drawn prescaler, loop bench, transistor run of the split run |
| lock_cycles | at least 10 | 10 cycles | tt (3 values, 10 to 10) | schematic with drawn prescaler, loop bench, transistor run of the split run |
| model_agreement | at most 20 | 10.2012 % | ss (3 values, 2.4814 to 10.201) | model against the settling run of the split run (behavioural oscillator and dividers, the rest schematic), loop bench |
| vco_low | at most 3.12 | 3.007 GHz | ff, -40 C (6 values, 2.833 to 3.007) | schematic with drawn prescaler, vco bench |
| vco_high | at least 3.28 | 3.434 GHz | ss, -40 C (6 values, 3.434 to 3.562) | schematic with drawn prescaler, vco bench |
| vco_overlap | at least 0.3333 | 5.996 steps | ss, -40 C (6 values, 5.996 to 8.794) | schematic with drawn prescaler, vco bench |
| cold_lock | at most 20 | 13.45 us | ss (3 values, 13.09 to 13.45) | model on schematic with drawn prescaler, model bench |
| wake_lock | at most 3 | 2.58 us | ss (3 values, 1.52 to 2.58) | model on schematic with drawn prescaler, model bench |
| ramp_lock_drops | at most 0 | 0 | tt (3 values, 0 to 0) | model on schematic with drawn prescaler, model bench |
| ramp_band_changes | at most 0 | 0 | tt (3 values, 0 to 0) | model on schematic with drawn prescaler, model bench |
| bandwidth | at least 1.5, at most 3 | 2.0764 MHz | ff (3 values, 2.0764 to 2.2834) | model on schematic with drawn prescaler, model bench |
| phase_margin | at least 50 | 54.12 deg | ff (3 values, 54.12 to 56.939) | model on schematic with drawn prescaler, model bench |
| jitter | at most 1.5 | 0.3651 ps | tt | model on schematic with drawn prescaler, model bench |
| jitter_stretch | at most 1.1 | no figure | | model on schematic with drawn prescaler, model bench |
| vco_phase_noise | at most -110 | no figure | | model on schematic with drawn prescaler, model bench |
| spur | at most -40 | -72 dBc | tt (3 values, -75.37 to -72) | schematic, pump bench |
| spur_mismatch | at most -40 | -74.67 dBc | ss | schematic, pump bench |
| pump_offset | at most 10 | 13.1036 ps, unmet | ff (3 values, 9.2121 to 13.104) | schematic, pump bench |
| div_range | at least 3.6 | 4.2 GHz | ss, -40 C (6 values, 4.2 to 6.2) | schematic with drawn prescaler, div bench |
| phy_duty | at least 45, at most 55 | 47.3788 % | ss, -40 C (6 values, 47.379 to 51.787) | schematic with drawn prescaler, div bench |
| bias_start | at most 1 | 0.06909206 us | ss (3 values, 0.060585 to 0.069092) | schematic, bias bench |
| power | at most 36 | 16.0458 mW | tt | schematic with drawn prescaler, power bench |
| standby_power | at most 0.5 | no figure | | schematic with drawn prescaler, power bench |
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

### Closed loop on transistors

The loop bench picks its band with the search's rule from short runs of the
whole analog top, and places the lock point from band runs with the pump idle.
As the tank starts, the varactors' wells take a charge that lifts vctrl and the
varactor row by about 35 mV, which leaks into C1 through R in about 24 ns. A
first run of 60 ns from the plain filter preset measures that step, every later
run starts low by it, and a secant through two runs places vctrl (design review
R28). The bench measures the model's inputs for the corner beside these runs.

The whole transistor deck takes about 2.5 s of CPU for each simulated
nanosecond, and 1.2 us after the 0.5 ns phase step its error still moved 0.14
to 0.16 ps a cycle, because the C1 tail of the filter's zero (then 310 kHz)
decays in about 0.5 us (runs on 9ecc125). At every corner it would need far
more than 30 minutes, so the loop bench runs the split run that the
specification allows in its place. Each figure's name gives its run:

| Run | Deck | Figures |
|---|---|---|
| settling run (`settling_` figures, model_error_pct) | oscillator and dividers behavioural (`spice/behavioural/`), detector, pump, filter and bias on transistors, 2.5 us from the 0.5 ns step at a 100 ps step | settled error and zero-charge error, slope over the last 20 cycles (row loop_settled), the model's agreement from the same step |
| transistor run (lock_error_ps, transistor_cycles_ok, ripple_mv) | every analog block on transistors at 50 points a tank cycle, started in lock | error, count and correction of ten judged reference cycles, 6.4 GHz ripple |

The behavioural oscillator is fitted to the placed band run at the corner (its
frequency at the placed vctrl and the secant's Kvco), and the divider's edge to
fb's 10 to 90% rise time in the same run, because a slower fb edge delays the
detector's receiver and moves the settled error. The transistor deck's tank
runs a little faster than the fitted oscillator, so the runs that find fb's
first edge also count the tank early against the placed band run and move the
presets to the transistor deck's own lock. The transistor run then starts on
the last part of the filter's C1 tail: the reference is placed 2.5 ps past the
settling run's zero-charge error, and vfilt above vctrl by the drop of the
pump's mean current across R there, so that each judged cycle carries a
correction that can be read. Cycles within 1.4 start-up time constants of the
tank's start are skipped, and the next ten are judged. The figures come from
the clean-clone CI run of e8cc32b (schematic with drawn prescaler, thirteen-unit
filter, the pump whose sources run from en_osc):

| Figure | tt | ss | ff |
|---|---|---|---|
| band chosen by the search rule | 8 | 10 | 5 |
| lock voltage, V | 0.9219 | 0.9012 | 1.0013 |
| fb rise time in the start run, ps | 43.9 | 53.8 | 37.6 |
| settling run: error at the end, ps | 7.97 | 8.01 | 11.75 |
| settling run: zero-charge error, ps | 8.09 | 8.64 | 11.74 |
| settling run: slope over the last 20 cycles, ps a cycle (row loop_settled) | 0.0024 | 0.0128 | 0.0015 |
| settling run: undershoot after the step, ps | -86.9 | -80.9 | -86.2 |
| model: undershoot after the same step, ps | -70.6 | -57.3 | -83.2 |
| model against the settling run, % of the step (row model_agreement) | 9.78 | 10.20 | 2.48 |
| transistor deck's own lock against the placed band run, MHz | 1.233 | 0.546 | 0.986 |
| transistor run: error at its start, ps | 10.59 | 11.14 | 14.24 |
| transistor run: error, worst of the ten judged cycles, ps (rows lock_tt, lock) | 13.01 | 3.32 | 11.95 |
| transistor run: error at the detector core, ps | 13.63 | 5.61 | 12.99 |
| transistor run: slope over the judged cycles, ps a cycle | -0.52 | +0.24 | -0.61 |
| transistor run: good cycles of ten (rows lock_tt_cycles, lock_cycles) | 10 | 10 | 10 |
| transistor run: 6.4 GHz ripple at the pump node, mV peak to peak | 1.22 | 0.66 | 2.03 |
| CPU of the whole bench, s | 1218 | 1095 | 1367 |

At a loop that rests on its static error, each cycle's net charge is close to
zero, so a correction of the right sign shows only while the error still moves
toward that point (Design failures, Split loop run, Transistor run started at
rest). The whole transistor deck can start its tank in one of two states about
1 to 2 MHz apart, and a change of a preset by 10 uV can switch between them
(open item loop-start-states).

The whole transistor run from the step stays available outside CI as
`make loop-full` (`CORNER=ff` for another corner), which runs the loop bench
with `--run full` from its own configuration and draws the lock transient.
Its figures come from the `signoff sim` run of the loop bench at every corner
on commit 9ecc125, before the split run:

| Figure | tt | ss | ff |
|---|---|---|---|
| band chosen by the search rule | 8 | 10 | 5 |
| lock voltage, V | 0.9219 | 0.9012 | 1.0013 |
| start offset from 3.2 GHz, MHz (under 1) | +0.009 | -0.041 | -0.186 |
| first error at the pins, ps | 565.0 | 565.0 | 565.0 |
| error at the pins, worst of the last 20 cycles, ps | 4.26 | 2.45 | 9.76 |
| error at the detector core, ps | 3.71 | 2.97 | 8.69 |
| slope over the last 20 cycles, ps a cycle | 0.159 | 0.163 | 0.139 |
| 6.4 GHz ripple at the pump node, mV peak to peak | 1.65 | 0.88 | 2.93 |
| good cycles of the last 10 | 10 | 10 | 0 |
| gap between the start and where the loop settles, MHz | 0.029 | 0.206 | -0.214 |
| undershoot after the step, transistors, ps | -69.4 | -51.4 | -76.7 |
| undershoot after the step, model, ps | -63.0 | -49.8 | -71.7 |
| model against transistors, % of the step | 4.40 | 5.40 | 5.63 |
| CPU, s | 3437 | 3316 | 3569 |

In that run the loop settled within 10 ps at every corner, but at ff the error
still grew by 0.14 ps a cycle at the end, toward the offset of the detector and
pump, so each of the last ten cycles carried charge of the error's sign and
none counted as good. The lock transient at tt is in `doc/plots/lock_tt.png`,
drawn by `scripts/plot_lock.py` (`make plots`) from the cycle table of the same
run.

### Loop gain near lock

The loop's small-signal gain is the slope of the pump's charge against phase
error at the zero-charge point, which the model takes for the bandwidth, the
margin and the noise transfer (design review R27). The detector once made its up
and down widths differ by 1.7 to 2.1 times the error, because its state nodes
carried the pump's drivers and stopped short of the rail, so the loop's gain
near lock was about 1.8 times the pump's current. Each state now drives its own
buffer and the reset reads the states through small inverters. The pfd bench
prints the slope over the pump's static current (row pump_gain), and the short
gain bench runs the same functions as the model bench for the rows loop_gain_bw
and loop_gain_pm, at which the planted C1 fault is aimed (CI run of e8cc32b,
with the thirteen-unit filter and the pump whose sources run from en_osc):

| Figure | tt | ss | ff |
|---|---|---|---|
| pump's static current at the lock point, uA | 201.1 | 159.5 | 252.6 |
| slope at the zero-charge point, uA (model's detector deck, single comparisons) | 189.2 | 147.8 | 239.2 |
| slope over the static current, pfd bench, comparisons every 10 ns (row pump_gain) | 0.850 | 0.831 | 0.868 |
| open-loop crossover, MHz (row loop_gain_bw) | 2.28 | 2.22 | 2.08 |
| phase margin, deg (row loop_gain_pm) | 55.7 | 56.9 | 54.1 |
| gain bench CPU, s | 116 | 114 | 134 |

The pump whose sources run from en_osc still moves its output a few
nanoseconds after a comparison, so comparisons in a row give a lower slope
than single ones, and row pump_gain is open at tt and ss (design failures,
Pump gain of the transmission-gate pump). The same pump brought pump_offset
to 9.29, 9.21 and 13.10 ps at tt, ss and ff, against 10.50, 10.91 and 14.07 ps
with the gate-switched pump (CI run of 6c38c41). It stays open at ff, because
every change of the detector's timing that was tried moves ss at -40 C 1.5 to
1.7 times as far as ff, so the spread between those two has to come down in
the pump (design failures, Offset after the buffered states).

### Model

The model bench measures every block at the corner (the band table at -40, 27
and 125 C, moved by the settled tank's drift, the pump's currents and gain, the
filter, the control port, the detector, the start times, the dividers' restart
phase and the noise sources) and runs the model. It counts, at each
temperature, the band search's trials, code 0 and one 7-point curve from rail
to rail, and fits the other bands from them. Wakes and ramps run from every
band that the search can keep at each end, since a count at its limit reads
either way (CI run of e8cc32b):

| Figure | tt | ss | ff |
|---|---|---|---|
| open-loop crossover at the lock point, MHz (row bandwidth) | 2.28 | 2.22 | 2.08 |
| closed-loop -3 dB point, MHz | 3.99 | 3.86 | 3.60 |
| phase margin at the lock point, deg (row phase_margin) | 55.7 | 56.9 | 54.1 |
| crossover over the reachable lock points, MHz | 1.99 to 2.49 | 1.65 to 2.22 | 1.71 to 2.58 |
| lowest margin over the reachable lock points, deg | 54.4 | 56.9 | 51.8 |
| Kvco at the lock point, MHz/V | 336 | 350 | 284 |
| b = C1/C2 with the row and port | 19.0 | 23.2 | 14.6 |
| third pole, MHz | 39.8 | 39.6 | 37.9 |
| jitter 10 kHz to 50 MHz, ps rms (estimate) | 0.365 | 0.489 | 0.348 |
| jitter of the oscillator / pump / filter / edges, ps | 0.069 / 0.302 / 0.188 / 0.042 | 0.102 / 0.407 / 0.243 / 0.059 | 0.211 / 0.237 / 0.139 / 0.030 |
| oscillator phase noise at 1 MHz, dBc/Hz (estimate) | -119.3 | -116.8 | -108.4 |
| cold start to lock under 20 ps, us | 13.09 | 13.45 | 13.43 |
| wake to lock under 20 ps, worst case, us | 2.12 | 2.58 | 1.52 |
| dividers restart latency, ns | 10.18 | 10.48 | 9.97 |
| oscillator start from en, ns | 19.8 | 34.4 | 13.1 |
| lock drops and band changes on the ramps | 0 and 0 | 0 and 0 | 0 and 0 |
| CPU, s | 423 | 395 | 493 |

The worst wake at ss is band 1011, which the search can keep at 125 C, woken
at -40 C, whose lock point lies 125 mV below mid-rail. After the control
reaches the lock point, the C1 tail sets the rest of the time. With the
fifteen-unit filter (R C1 0.68 us at ss) the worst wake read 3.21 us (CI run
of 3ab4e89), and with thirteen units and 8.1 kohm (R C1 0.56 us) it reads 2.58
us (row wake_lock, met). The phase noise by source at tt is in
`doc/plots/phase_noise.png`, drawn by `scripts/plot_noise.py` from the table
that the model bench wrote in the same CI run, and the band table at tt is in
`doc/plots/tuning.png` (`make plot-tuning`).

### Wake

The wake bench runs the first 300 ns after the dividers' release with every
analog block on transistors. It picks its band with the search's rule from
short runs of the analog top, starts its operating point from a 1 us run of the
standby state, drives en_div, preset and en_cp from 200 ohm sources in the
logic's order (en_div 0.3 ns after a reference edge, preset released and the
pump enabled one cycle later), and starts the tank with a kick 40 ns before the
release in place of the 32-cycle wait. The detector's clear holds at every
corner (up and dn stay at 0 mV over five reference edges with en_div low). The
pump's sources and bias loops start with en_osc, at least 320 ns before en_cp
rises, so en_cp only closes its transmission gates to vctrl, and its currents
settle within 2% 1.0 to 1.7 ns later (16.4 ns for the down current at ss;
pump_wake bench, schematic, `signoff sim` runs on c158937). The figures come
from the CI run of e8cc32b:

| Figure | tt | ss | ff |
|---|---|---|---|
| largest departure of vctrl from its preset, mV (row wake_excursion, 340 mV) | 84.1 | 162.1 | 120.5 |
| CPU, s | 664 | 601 | 700 |

With the gate-switched pump, whose up source came on 90 to 120 ns after en_cp,
the row read 248.9, 449.0 and 354.6 mV (CI run of 6c38c41). Drain switches,
kick cancellers and sources left running through standby were tried before
(design failures, Charge pump and Pump recovery from en).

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
| `make` | installs the Python packages of `requirements.txt`, builds and extracts the drawn cells, then runs the loop bench's split run at the typical corner (`CORNER=ff` for another), printing the bench's progress and its figures (about 20 minutes of CPU in the CI run of e8cc32b) |
| `make loop-full` | runs the whole transistor loop from the 0.5 ns step for 1.2 us at the typical corner (`CORNER=ff` for another), outside CI, into `build/signoff/loop_full/`, and draws `doc/plots/lock_tt.png` (`lock_ff.png` at ff) from its cycle table (about an hour of CPU) |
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
