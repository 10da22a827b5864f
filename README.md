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
junction areas and estimated wire loads. "Model" means the NumPy and SciPy model
in `model/`, whose inputs the model bench measures on the schematic at each
corner. Jitter and phase noise are estimates from the impulse sensitivity
function and .noise, because ngspice has no periodic noise analysis. Nothing is
extracted from a layout yet. A figure at several corners gives the worst one and
where it falls.

@RESULTS@

The loop bench picks its band with the search's rule from short runs of the
whole analog top, presets vctrl, the filter node and the varactor row to the
lock voltage, starts the detector idle, applies a 0.5 ns phase step and runs
1.2 us with every analog block on transistors at 50 points a tank cycle. It
measures the model's inputs for that corner beside the run and compares the
model's response to the same step:

@LOOP@

The error still moves on C1's tail when the run ends, by the slope in the
table, so the lock figures are taken on that tail (item `loop-settling` in
`signoff/pending`). The lock transient at tt is in `doc/plots/lock_tt.png`,
drawn by `scripts/plot_lock.py` (`make plots`) from the bench's cycle table.

The model bench measures every block at the corner (the band table at -40, 27
and 125 C, the pump's currents, the filter, the control port, the detector, the
start times, the dividers' restart phase and the noise sources) and runs the
model:

@MODEL@

The phase noise by source at tt is in `doc/plots/phase_noise.png`, drawn by
`scripts/plot_noise.py` from the table that the model bench writes.

Each block's shortest bench was also run once at the crossings of the
specification's ranges (slow and cold, fast and hot at low supply, and passives
against transistors). The results and what missed there are in
`doc/crossings.rst`.

## Using it

You need the `signoff` command, the project's sign-off tool, on your path, with
ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
open list in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | runs the closed loop on transistors at the typical corner, prints its figures and draws `doc/plots/lock_tt.png` |
| `make test` | runs the unit tests (the measurements, the model, the logic's lint and harness) and `signoff run` on each configuration in `signoff/` |
| `make lint` | runs Verilator's lint on the control logic |
| `make -j4 crossings` | runs each block's shortest bench at the crossing corners of `benches/crossings.toml`, outside CI, into `build/crossings/` |

`make test` is the test command that CI runs. `.ci/run` installs the Python
packages, runs it, prints `signoff/pending` and ends with its elapsed and CPU
minutes. One bench at one corner runs with
`signoff sim signoff/gopril.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and `gopril_analog.spice`, which only instantiates them |
| `spice/behavioural/` | behavioural oscillator and dividers for a split loop run |
| `benches/` | ngspice testbenches, the model and loop bench `pll.py` with its deck templates, and the logic bench `logic.py` |
| `model/` | the phase-domain model: plant, logic rules, open-loop gain, noise, and the block measurements that feed it |
| `rtl/` | the control logic in SystemVerilog, one module a file |
| `tb/` | the logic's cocotb testbench around the model's plant, and its Icarus reset test |
| `gopril/` | waveform reading, loop measurements and the ngspice runner, with their tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | datasheet, design review, design failures, control logic, crossings and plots |
