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

@RESULTS@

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
