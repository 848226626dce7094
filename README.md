# bolster-ring

bolster-ring is a clock generator IP for SKY130 at 1.8 V. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 12 to 20 and gives 600 to 1000 MHz from a three-stage current-starved ring. The ring has four ranges of starving current and eight capacitor bands in each. A SystemVerilog controller selects the range and band by counting, trims the pump code so that Ip·Kvco/N and with it the loop bandwidth stays constant, presets the loop filter and releases the loop. A standby state keeps every code and relocks fast.

```
            +---------+ up/dn +--------+ vctrl +------------------+  ring  +--------+ clk_out
  ref ----->| pll_pfd |======>| pll_cp |---+-->| pll_vco          |------->| pll_buf|--------->
  50 MHz    +---------+       +--------+   |   | 3 stages, 3-bit  |        +--------+
             ^ fb  | slip       ^ code[5:0]|   | MIM bank, 4      |             | clk_div
             |     |            | preset   |   | current ranges   |             v
             |     |            |          | +-------+  band[2:0] |        +---------+
             |     |            |          +-|pll_lf | range[1:0] |        | pll_div | n[4:0]
             +------------------------------------------------------------|         |
                   |            |                                          +---------+
   pll_bias: beta multiplier, resistor-referenced pump current, ratiometric presets
   pll_ctrl: range and band search, trim, preset and release, lock, standby (rtl/)
```

## Results

@RESULTS@

## Blocks

| block | file | ports |
|---|---|---|
| pll_pfd | circuits/pll_pfd.spice | ref fb rstb up upb dn dnb slip vdd vss |
| pll_cp | circuits/pll_cp.spice | up upb dn dnb en preset0 preset1 code0..code5 iref vref_lo vref_mid vref_hi vctrl vdd vss |
| pll_lf | circuits/pll_lf.spice | vctrl vss |
| pll_vco | circuits/pll_vco.spice | vctrl band0 band1 band2 range0 range1 en ring vdd vss |
| pll_buf | circuits/pll_buf.spice | ring en clk_out clk_div vdd vss |
| pll_div | circuits/pll_div.spice | clk_div n0..n4 rstb fb vdd vss |
| pll_bias | circuits/pll_bias.spice | en iref vref_lo vref_mid vref_hi vdd vss |
| pll_top | circuits/pll_top.spice | ref clk_out fb slip band0..2 range0 range1 code0..5 n0..4 preset0 preset1 pfd_rstb cp_en vco_en buf_en div_rstb bias_en vdd vss |
| pll_ctrl | rtl/pll_ctrl.sv | see rtl/README.md |

Each block's design notes and the failures met on the way are in `doc/notes/`.

## Calibration

The controller's decisions are written once in `bolster_ring/model/trim.py`, and its constants reach the RTL through a generated header (rtl/README.md). After the bias has settled, the range search counts fb with band 7 at vref_hi in ranges 0 to 3 over 256 reference cycles and keeps the first range whose count reaches the target for N. The band search then runs a binary search at vref_mid with 256-cycle counts and checks the neighbouring band. The trim counts fb over 2048 cycles at vref_lo and vref_hi. The difference d is proportional to Kvco/N, and the pump code is round(K_TARGET/d), clamped to 1 to 63. The estimated lock point 0.7 V + 0.4 V·(2048 − count_lo)/d must lie within 0.6 to 1.2 V (all scaled by VDD/1.8), or the trim steps one band. The controller then presets the one of vref_lo, vref_mid and vref_hi nearest the estimated lock point for 150 reference cycles, releases the divider on a rising reference edge and the PFD and pump on the falling edge 1.5 cycles later.

## Model

`bolster_ring/model/` is the discrete-time model of the loop (its README gives the equations). Its parameters are measured at each corner by the bench that runs it: the ring's frequency against vctrl for every band in use, the pump's up and dn currents, R2, C2 and C3 with the parasitics on vctrl, the detector's reset overlap, the leakage on vctrl and the slip window. The sampled model gives bandwidth and phase margin for every N from 12 to 20 at the band and code that the trim picks. The exact model runs cold start, standby with relock, and the transistor loop's own start, and it is the analog chip of the controller's testbench. The noise budget (`bolster_ring/devicenoise.py`, `bolster_ring/model/noise.py`) combines the ring's impulse sensitivity from charge kicks in one transient, device noise from .noise at the cycle's bias points, the pump, R2, the reference and the divider, shaped by the sampled loop. Its jitter is an estimate from simulated sensitivities and device noise.

## Verification

Sign-off is the `signoff` command, which this project needs on the machine; it is installed with the machine's tools, not by this repository. `signoff run signoff/pll.toml` runs every bench at the three corners of the locked limits (tt; ss at 1.71 V and 125 C with high resistors and capacitors; ff at 1.89 V and -40 C with low ones) and holds every figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending` with its reason. `signoff/pending` also lists the rows, cells and faults that are not built yet.

@BENCHES@

Three planted faults are listed in the configuration, each a patch in `tests/faults/` that sign-off applies to a copy of the project:

| fault | what it plants | must fail |
|---|---|---|
| preset_amplifier_on_pump_enable | the replica amplifier follows cp_en alone | preset_mid |
| standby_write_not_stale | a write of band, range or code during standby no longer marks the calibration stale | logic_bench |
| r2_half_length | R2 drawn at half its length | bandwidth_low |

The fault of the drawn layout comes with the layout.

Crossed corners (ss at -40 C, ff at 125 C and 1.71 V, and the passives against the transistors) are run outside CI by `make crossings`. The results and the misses are in `doc/crossings.md`.

`benches/loop_behavioural.sp` closes the same loop with behavioural blocks around the real filter values. It is a reference for block swaps and never stands in the product or in sign-off.

## Set-up and commands

On a machine with the project's tools (ngspice 45, Icarus Verilog, signoff and the SKY130 kit under PDK_ROOT), `make` does all set-up in `.venv`.

| command | what it does |
|---|---|
| `make test` | the test command: pytest on the measurement, model, trim and logic-bench code, then `signoff run signoff/pll.toml` |
| `make signoff` | `signoff run signoff/pll.toml` alone |
| `make logic` | the controller's logic bench outside sign-off |
| `make curves` | the 50 mV tuning curves at tt and `doc/plots/tuning_tt.png` |
| `make chip-cases` | the model bench at tt, ss_hot and ff_cold, writing `tests/cases/chip_CORNER.json` for the logic bench |
| `make crossings` | each block's shortest bench and the oscillator bench at the crossed corners, and the transistor loop at N = 12 at ff_cold |
| `make plots` | `doc/plots/lock_tt.png` from the last sign-off run |

CI runs `.ci/run`, which calls `make test`. @CI_TIME@

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the tests that cover them.
- `doc/crossings.md`: the crossed corners.
- `doc/notes/`: design notes and the failures met on the way, with cause and fix.
- `rtl/README.md`, `bolster_ring/model/README.md`, `benches/logic/README.md`: the controller, the model and the logic bench.
