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

Every figure below comes from ngspice runs of the bench named beside it, with the
SKY130 models. "Schematic" means the blocks' hand-written transistor netlists
with junction areas and estimated wire loads. Nothing is extracted from a layout
yet. Figures at several corners give the worst one and where it falls. Each was
made by a whole `.ci/run` in a clean clone on the committed netlists, and the
lock, pump, div and power figures were first seen in single-bench runs
(`signoff sim signoff/gopril.toml BENCH --corner CORNER`) that gave the same
values. The phase-domain model, the control
logic and the layout are not built yet, so their rows have no figure and stand
in `signoff/pending`.

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| lock_tt | at most 20 ps | 1.52 ps | tt | schematic, loop bench, worst of the last 20 cycles, 1.5 us after a 0.5 ns step, 1402 s of CPU |
| lock_tt_cycles | at least 10 cycles | 10 cycles | tt | schematic, loop bench |
| lock | at most 20 ps | 6.12 ps | ff (tt 1.52, ss 1.55) | schematic, loop bench at each corner |
| lock_cycles | at least 10 cycles | 0 cycles, unmet | ff (10 at tt and ss) | schematic, loop bench |
| vco_low | at most 3.12 GHz | 3.051 GHz | ff, -40 C | schematic, vco bench, 6 corner points and tt at 27 C |
| vco_high | at least 3.28 GHz | 3.396 GHz | ss, -40 C | schematic, vco bench |
| vco_overlap | at least 0.333 steps | 4.92 steps | ss, -40 C | schematic, vco bench |
| vco_start (own) | at most 100 ns | 33.1 ns | ss, 125 C | schematic, vco bench, start from en |
| div_range | at least 3.6 GHz | 4.3 GHz | ss, -40 C | schematic, div bench, bisection to 0.1 GHz |
| phy_duty | 45 to 55% | 47.25 to 49.61% | ss, -40 C to ff, 125 C | schematic, div bench |
| bias_start | at most 1.0 us | 0.069 us | ss | schematic, bias bench |
| bias_start_ends (own) | at most 1.0 us | 0.076 us | ss, -40 C | schematic, bias bench, start from en and from a supply ramp |
| bias_start_slow (own) | at most 1.0 us | 0 us | every point | schematic, bias bench, 100 us supply ramp |
| spur | at most -40 dBc | -79.26 dBc | ss (tt -81.71, ff -81.27) | schematic, pump bench with its own Kvco run |
| spur_mismatch | at most -40 dBc | -75.34 dBc | ss, worst of 8 samples | schematic, pump bench |
| pump_offset | at most 10 ps | 7.36 ps | ss, mid-rail (tt 4.89, ff 6.85) | schematic, pump bench, worst of the low, mid and high window points |
| power | at most 36 mW | 13.89 mW | tt | schematic, power bench, whole top near 3.2 GHz |
| standby_power (stretch) | at most 0.5 mW | 0.474 mW | tt | schematic, power bench |

The loop bench picks its band with the search's rule from short oscillator runs,
presets vctrl, the filter node and the varactor row to the lock voltage, applies a
0.5 ns phase step and runs 1.5 us with every analog block on transistors. Beside
its rows it prints the error at the detector's core, the slope of the error over
the last 20 cycles and the tank ripple at the pump's node:

| Figure | tt | ss | ff |
|---|---|---|---|
| error at the pins, ps | 1.52 | 1.55 | 6.12 |
| error at the detector's core, ps | 7.13 | 8.14 | 11.62 |
| slope over the last 20 cycles, ps a cycle | 0.091 | 0.158 | 0.025 |
| 6.4 GHz ripple at the pump's node, mV peak to peak | 0.75 | 0.39 | 1.30 |
| CPU, s, alone and in CI | 1402, 1510 | 1319, 1414 | 1519, 1630 |

At tt and ss the error is still creeping up when the run ends, as the filter's
C1 charges through R. The pump bench puts the zero-charge point, where the loop
will settle, at 2.8 ps at tt and 7.4 ps at ss, so lock_cycles at ss holds at the
end of the run only because the error has not yet left the 5 ps band that the
cycle count allows. At ff the loop has settled at 6.1 ps and the last ten
charges share the error's sign, so no cycle counts. The lock transient at tt is
in `doc/plots/lock_tt.png`, drawn by `scripts/plot_lock.py` (`make plots`) from
the bench's cycle table.

## Using it

You need the `signoff` command, the project's sign-off tool, on your path, with
ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
open list in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | runs the closed loop on transistors at the typical corner, prints its figures and draws `doc/plots/lock_tt.png` |
| `make test` | runs the measurement tests and `signoff run` on each configuration in `signoff/` |

`make test` is the test command that CI runs. `.ci/run` installs the Python
packages, runs it, prints `signoff/pending` and ends with its elapsed and CPU
minutes. One bench at one corner runs with
`signoff sim signoff/gopril.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and `gopril_analog.spice`, which only instantiates them |
| `spice/behavioural/` | behavioural oscillator and dividers for the split loop run |
| `benches/` | ngspice testbenches, and the closed-loop bench `loop.py` with its deck templates |
| `gopril/` | waveform reading and loop measurements, with their tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | design review, design failures, control logic and plots |
