# bolster-ring

bolster-ring is a clock generator IP for SKY130 at 1.8 V. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 12 to 20 and gives 600 to 1000 MHz from a three-stage current-starved ring with eight capacitor bands. The pump current is trimmed for each band so that Ip·Kvco/N, and with it the loop bandwidth, stays constant over process, voltage and temperature. A SystemVerilog controller and a standby state that keeps the codes and relocks fast are planned on top of the loop.

```
            +---------+ up/dn +--------+ vctrl +------------------+  ring  +--------+ clk_out
  ref ----->| pll_pfd |======>| pll_cp |---+-->| pll_vco          |------->| pll_buf|--------->
  50 MHz    +---------+       +--------+   |   | 3 stages, 3-bit  |        +--------+
             ^ fb  | slip       ^ code[5:0]|   | MIM bank         |             | clk_div
             |     |            | preset   | +-------+ band[2:0]  |             v
             |     |            |          +-|pll_lf | (R2,C2,C3) |        +---------+
             +------------------------------------------------------------| pll_div | n[4:0]
                   |            |                                          +---------+
   pll_bias: beta multiplier, resistor-referenced pump current, ratiometric presets
```

## Results

Every figure below is from the schematic (no layout is drawn yet) and comes from one `signoff run signoff/pll.toml` on a clean clone. The bench that made each figure is named in the row. Rows of the specification that are not built yet are listed in `signoff/pending`.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| output range, lowest band at 0.6 V·VDD/1.8 | at most 600 MHz | 465.4 | 407.0 | 549.2 | vco |
| output range, highest band at 1.2 V·VDD/1.8 | at least 1000 MHz | 1337.8 | 1108.4 | 1675.7 | vco |
| smallest band overlap over the accepted lock window | at least 10% | 34.7 | -13.3 (missed) | 55.3 | vco |
| largest band step at 0.9 V·VDD/1.8 | 21% (plan) | 17.3 | 17.1 | 17.8 | vco |
| local slope against the 0.7 to 1.1 V chord | reported | 0.94 to 1.01 | 0.93 to 1.03 | 0.94 to 1.01 | vco |
| output duty cycle, 20 mismatch samples at tt | 45 to 55% | 49.40 to 51.17 | | | duty |
| lock from preset codes and a 2 ns phase error | at most 2 us | 0.59 | 0.97 | 0.37 | loop |
| cycles held in lock with N output cycles each | at least 20 | 20 | 20 | 20 | loop |
| reference spur | at most -35 dBc | -64.4 | -57.7 | -63.4 | loop |
| power in lock at 1000 MHz | at most 14 mW at tt | 3.91 | 3.57 | 4.65 | loop |
| static phase error (fb minus ref) | reported | -64.9 ps | -117.5 ps | -98.3 ps | loop |
| C2 error after 3 us of preset with cp_en low (mid, lo, hi), project row | within 5 mV | -1.17, 0.74, -2.91 | -4.17, 1.94, -3.94 | -0.82, 0.26, -2.98 | preset |

The loop bench chose band 6 and pump code 29 at tt (d = 324 counts, estimated lock point 0.790 V), band 7 and code 50 at ss_hot (d = 192, 0.733 V), and band 4 and code 21 at ff_cold (d = 451, 0.924 V). The first phase error after the release was 2.31, 2.48 and 2.10 ns. Power is that of pll_top with its 0.2 pF output load.

The tuning curves and the lock transient at tt are in `doc/plots/` (tuning_tt.png and lock_tt.png, drawn by `bolster_ring/plots.py` from the same run).

Loop bandwidth, phase margin, jitter and relock come from the discrete-time model, and standby power from the standby bench. Neither is built yet, so those rows are pending. The band overlap at ss_hot is missed and pending; `doc/notes/band-overlap.md` gives the cause and the options.

## Blocks

| block | file | ports |
|---|---|---|
| pll_pfd | circuits/pll_pfd.spice | ref fb rstb up upb dn dnb slip vdd vss |
| pll_cp | circuits/pll_cp.spice | up upb dn dnb en preset0 preset1 code0..code5 iref vref_lo vref_mid vref_hi vctrl vdd vss |
| pll_lf | circuits/pll_lf.spice | vctrl vss |
| pll_vco | circuits/pll_vco.spice | vctrl band0 band1 band2 en ring vdd vss |
| pll_buf | circuits/pll_buf.spice | ring en clk_out clk_div vdd vss |
| pll_div | circuits/pll_div.spice | clk_div n0..n4 rstb fb vdd vss |
| pll_bias | circuits/pll_bias.spice | en iref vref_lo vref_mid vref_hi vdd vss |
| pll_top | circuits/pll_top.spice | ref clk_out fb slip band0..2 code0..5 n0..4 preset0 preset1 pfd_rstb cp_en vco_en buf_en div_rstb bias_en vdd vss |

pll_bias has no ibias_amp port. The pump derives its amplifier bias from iref, and no other block needs a second bias line.

## Calibration

The pump code is set by the controller's trim, which is written once in `bolster_ring/trim.py` and used by the loop bench. At vref_mid the band search counts fb over 256 reference cycles for each step of a binary search and then counts the neighbouring band on the other side of the target, keeping the count nearer 256. In the chosen band, vctrl is preset to vref_lo and vref_hi and fb is counted over 2048 cycles each. The difference d is proportional to Kvco/N, and the pump code is round(K_target/d), clamped to 1 to 63. K_target is 9524, the product of code and d that gives a 3 MHz unity-gain frequency with the design values of the loop filter and a 4 uA code step. The estimated lock point 0.7 V + 0.4 V·(2048 − count_lo)/d must lie within 0.6 to 1.2 V (scaled with the supply), or the search steps one band.

## Verification

Sign-off is the `signoff` command, which this project needs on the machine (it is installed on the project's machines, not by this repository). `signoff run signoff/pll.toml` runs every bench at the three corners of the locked limits (tt; ss at 1.71 V and 125 C; ff at 1.89 V and -40 C) and holds every figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

| bench | kind | what it runs |
|---|---|---|
| vco | command, `bolster_ring.bench_vco` | every band over vctrl 0.5 to 1.3 V in 50 mV steps on pll_vco with pll_buf and a divider load; range at the controller's accepted lock points (0.6 and 1.2 V scaled by VDD/1.8), overlap, largest band step, local slope against the trim chord |
| duty | deck `benches/duty.sp` | ring and buffer at band 4 and vctrl 0.9·VDD/1.8, 20 mismatch samples |
| preset | deck `benches/preset.sp` | pll_bias, pll_cp and pll_lf with cp_en low, presets mid, lo and hi for 3 us each from 0 V, as in band search and trim (project rows preset_mid, preset_lo, preset_hi) |
| loop | command, `bolster_ring.bench_loop` | band search and trim on the ring's frequencies at the corner, then the whole transistor loop from the preset codes and vctrl with about 2 ns of phase error at N = 20: 50 reference cycles at 20 ps steps, then 20 cycles at 5 ps steps |

The loop bench starts the divider 2 ns after a reference edge and releases the PFD reset and the pump on the falling reference edge that follows, as the controller will. Its lock time counts from that release. The last 20 reference cycles run at 5 ps steps because a pulse source in the bench places a breakpoint every 5 ps there. Power is the average supply power of pll_top over those cycles, with the 0.2 pF output load.

One planted fault is listed in the configuration. `tests/faults/preset_amplifier_on_pump_enable.patch` lets the replica amplifier follow cp_en alone, and the preset rows must then fail. The other three faults of the specification come with the model, the controller and the layout.

`benches/loop_behavioural.sp` closes the same loop with behavioural blocks (XSPICE gates and dividers, an ideal pump and oscillator) around the real filter values. It is the reference for block swaps and never stands in the product or in sign-off. At tt it locks to within 50 ps in 0.68 us.

Block benches for design work are plain decks in `benches/` and run with `python -m bolster_ring.spice DECK --dir RUNDIR --header HEADER`, where HEADER is a corner header written by `signoff sim`.

## Set-up and commands

On a fresh machine with the project's tools (ngspice 45, signoff and the SKY130 kit under PDK_ROOT), two commands do all set-up and work:

| command | what it does |
|---|---|
| `make signoff` | makes the Python environment in `.venv` and runs `signoff run signoff/pll.toml` |
| `make test` | the test command: pytest on the measurement, trim and loop-gain code, then `signoff run signoff/pll.toml` |

CI runs `.ci/run`, which calls `make test`. A whole CI run on a clean clone took 1547 s (about 26 minutes) on 8 cores, with the three corners run side by side. The longest run is the oscillator sweep at ff_cold (136 points with the divider as load, about 25 minutes); the loop bench takes about 12 minutes of CPU time at tt (78,880 time points).

`make plots` redraws `doc/plots/` from the last sign-off run at tt.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the tests that cover them.
- `doc/notes/`: design failures met on the way, with cause and fix.
