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
yet. Figures at several corners give the worst one and where it falls. The
phase-domain model, the control logic and the layout are not built yet, so their
rows have no figure and stand in `signoff/pending`.

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| vco_low | at most 3.12 GHz | 3.051 GHz | ff, -40 C | schematic, vco bench, 6 corner points and tt at 27 C |
| vco_high | at least 3.28 GHz | 3.396 GHz | ss, -40 C | schematic, vco bench |
| vco_overlap | at least 0.333 steps | 4.92 steps | ss, -40 C | schematic, vco bench |
| vco_start (own) | at most 100 ns | 33.4 ns | ss, 125 C | schematic, vco bench, start from en |
| div_range | at least 3.6 GHz | 4.3 GHz | ss, -40 C | schematic, div bench |
| phy_duty | 45 to 55% | 47.25 to 49.61% | ss, -40 C to ff, 125 C | schematic, div bench |
| bias_start | at most 1.0 us | 0.069 us | ss | schematic, bias bench |
| bias_start_ends (own) | at most 1.0 us | 0.076 us | ss, -40 C | schematic, bias bench, start from en and from a supply ramp |
| bias_start_slow (own) | at most 1.0 us | 0 us | every point | schematic, bias bench, 100 us supply ramp |
| spur | at most -40 dBc | -82.95 dBc | ff | schematic, pump bench with its own Kvco run |
| spur_mismatch | at most -40 dBc | -82.0 dBc | ss, 8 samples | schematic, pump bench |
| pump_offset | at most 10 ps | 12.1 ps, unmet | ss, low window end | schematic, pump bench |
| power | at most 36 mW | 13.87 mW | tt | schematic, power bench, whole top near 3.2 GHz |
| standby_power (stretch) | at most 0.5 mW | 0.483 mW | tt | schematic, power bench |
| lock_tt | at most 20 ps | 36.5 ps, unmet | tt | schematic, loop bench, 1.5 us after a 0.5 ns step, 2348 s of CPU |
| lock_tt_cycles | at least 10 cycles | 10 cycles | tt | schematic, loop bench |
| lock | at most 20 ps | 42.1 ps, unmet (31.0 at ff) | ss | schematic, loop bench |
| lock_cycles | at least 10 cycles | 0 cycles, unmet | ss and ff | schematic, loop bench |

The rows marked (own) are the project's own. The loop bench
picks its band with the search's rule from short oscillator runs, presets vctrl
and the filter node to the lock voltage, applies a 0.5 ns phase step and runs
1.5 us with every analog block on transistors. Its lock transient at tt is in
`doc/plots/lock_tt.png`, drawn by `scripts/plot_lock.py` (`make plots`) from the
bench's cycle table.


## Using it

You need the `signoff` command, the project's sign-off tool, on your path, with
ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
open list in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | runs the closed loop on transistors at the typical corner, prints its figures and draws `doc/plots/lock_tt.png` |
| `make test` | runs the measurement tests and `signoff run` on each configuration in `signoff/` |

`make test` is the test command that CI runs. One bench at one corner runs with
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
