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

The ring pll_vco is drawn in Magic. The oscillator rows (range_low to Kvco/f) are from the oscillator bench on its extracted netlist, with pll_buf and pll_div as schematics. Every other figure is from the schematics of the version before the ring was drawn, which still had a 2 um fixed capacitor on each ring node, and was not run again on the drawn ring. Each was made by a local run of the bench named in its row at the corner's own header (`python -m bolster_ring.bench_vco --local`, `bench_model --local`, `bench_loop --local`, `benches.logic.run`, or `signoff sim signoff/pll.toml BENCH --corner CORNER` for the decks), on the circuits of this version. Sign-off reruns them all. The kind column says whether a figure comes from the schematic, from the extracted layout or from the discrete-time model on block simulations (model).

| row | limit | tt | ss_hot | ff_cold | bench | kind |
|---|---|---|---|---|---|---|
| range_low, band 0 at 0.6 V·VDD/1.8 (MHz) | at most 600 | 492.1 | 591.7 | 516.8 | vco | extracted |
| range_high, band 7 at 1.2 V·VDD/1.8 (MHz) | at least 1000 | 1015 | 1147 | 1096 | vco | extracted |
| band_overlap over the accepted lock window | at least 10% | 47.6% | 20.8% | 50.9% | vco | extracted |
| largest band step at 0.9 V·VDD/1.8 | 17% (plan) | 11.4% | 10.7% | 12.4% | vco | extracted |
| Kvco/f at 0.9 V·VDD/1.8 (per volt) | 0.37 (plan) | 0.307 to 0.342 | 0.203 to 0.237 | 0.323 to 0.372 | vco | extracted |
| duty, 20 mismatch samples | 45 to 55% | 50.52 to 53.27% | 50.20 to 52.77% | 51.23 to 54.39% | duty | schematic |
| bandwidth_low, lowest over N = 12 to 20 (MHz) | at least 2.25 | 2.95 | 2.92 | 3.03 | model | model |
| bandwidth_high, highest over N = 12 to 20 (MHz) | at most 3.75 | 3.06 | 3.00 | 3.15 | model | model |
| phase_margin, lowest (degrees) | at least 55 | 68.6 | 69.2 | 66.6 | model | model |
| jitter, 10 kHz to 25 MHz at N = 20 (ps rms) | at most 12, stretch 9 | 7.44 | 7.49 | 6.56 | model | model, estimate from simulated device noise and ISF |
| relock after 100 us of standby (us) | at most 2, stretch 1 | 0.86 | 1.00 | 0.72 | model | model |
| cold_start, search, trim, preset and lock (us) | reported | 113.7 | 119.2 | 113.4 | model | model |
| lock from the preset and the release (us) | at most 2 | 0.97 | 0.47 | 0.43 | loop | schematic |
| lock_held, cycles in lock at the end | at least 20 | 20 | 20 | 20 | loop | schematic |
| spur (dBc) | at most -35 | -57.7 | -56.9 | -56.9 | loop | schematic |
| power in lock at 1000 MHz (mW) | at most 14 at tt | 4.01 | 3.68 | 4.71 | loop | schematic |
| standby_power (uW) | at most 100 at tt | 47.19 | 42.59 | 57.08 | standby | schematic |
| droop of vctrl over 100 us of standby at N = 20 (mV) | reported, 3 in the plan's relock budget | 0.23 | -0.15 | 0.09 | standby | schematic |
| restart_count, clk_div cycles from the divider's release to the first fb edge after a standby exit | exactly 20, project row | 20 | 20 | 20 | standby | schematic |
| first phase error after a standby exit (ns) | reported | 0.28 | 1.03 | -0.17 | standby | schematic |
| restart_error, share against the model relock's 3 ns, project row | at most 0.2 | 0.91 (missed) | 0.66 (missed) | 1.06 (missed) | standby | schematic and model |
| static_phase, fb minus ref (ps) | reported | 7.3 | -8.0 | 24.0 | loop | schematic |
| model_agreement, step_error_pct | at most 20% | 229.6 (missed) | 13.0 | 6.7 | loop | schematic and model |
| C2 error after 3 us of preset mid, lo, hi (mV), project rows | within 5 | -1.16, 0.74, -2.97 | -3.93, 1.90, -3.74 | -0.83, 0.26, -3.01 | preset | schematic |
| logic_bench failures, logic_scenarios, logic_reset unknown outputs | 0, at least 6, 0 | 0, 28, 0 | | | logic | RTL in Icarus with the model |

On the extracted ring the oscillator bench's search chose range 1 at tt, range 3 at ss_hot and range 0 at ff_cold. range_high at tt and range_low at ss_hot hold by only 1.5% and 1.4%: the search takes the lowest range whose band 7 reaches 1000 MHz at vref_hi, and at tt range 1 does so by 0.8% while at ss_hot range 2 misses by 1.4%, so range 3 runs its band 0 high.

The loop bench's trim chose range 0, band 7 and code 34 at tt (preset vref_hi, estimated lock point 1.076 V), range 1, band 7 and code 39 at ss_hot (vref_mid, 0.880 V), and range 0, band 5 and code 30 at ff_cold (vref_mid, 0.947 V). Power is that of pll_top with its 0.2 pF output load over the last 20 reference cycles.

model_agreement misses at tt. The release there left a first phase error of only 36 ps, so the largest difference between the trajectories (82 ps against a peak error of 470 ps) is 230% of it. The cause, the attempts and the shortfall of the transistor loop's proportional path against the model are in `doc/notes/model-agreement.md`. At the crossed corners, pll_bias does not start from a supply ramp at ss, -40 C, 1.71 V, and band 0 misses range_low at ff, 125 C, 1.71 V with low passives (`doc/crossings.md`). The first phase error after a standby exit is -0.17 to 1.03 ns on transistors, while the model's relock run assumes 3 ns, so the restart_error row misses at every corner (note on standby). These and the controller's flow are listed in `signoff/pending`.

The tuning curves at tt (`make curves`), the lock transient at tt (the loop bench run above) and the phase noise by source at ss_hot, the corner with the highest jitter (`bench_model --local ss_hot --plot`), are in `doc/plots/`.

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

## Drawn ring

pll_vco is drawn in Magic by `layout/pll_vco.tcl` from the kit's own device generators, placed in rows and wired at coordinates that the script computes: the capacitor banks below the three stages, the inverters of the three stages side by side with their starving devices on either side, then the starving bias, the current copies, the two V-to-I amplifiers with their feedback resistors beside the pass devices, and the long resistors and reference capacitors at the top. Its floorplan, the wiring scheme and the failures met are in the pll_vco layout note, and a picture is in `doc/plots/pll_vco_layout.png`. The 2 um fixed capacitor that each ring node carried was removed when the ring was drawn, because the layout's wiring adds 40 to 45 fF to each node.

`signoff/ring.toml` (kind analog) holds the layout to the kit's KLayout DRC deck and Magic's full rules, to LVS against `circuits/pll_vco.spice`, and to range_high on the extracted ring (capacitance only): band 7 in range 3 at 1.2 V·VDD/1.8 with pll_buf, 0.2 pF and pll_div as load (`benches/ring.sp`). In signoff/pll.toml pll_vco has its layout, so every bench of the loop simulates the extracted ring. The last `signoff run signoff/ring.toml` ended SIGNOFF PASS, and lvs caught its planted fault.

| figure | tt | ss_hot | ff_cold | run | kind |
|---|---|---|---|---|---|
| DRC markers, KLayout deck and Magic's full rules | 0 | | | signoff run signoff/ring.toml | layout |
| LVS | 108 devices and 10 ports matched | | | signoff run signoff/ring.toml | layout |
| area (um2) | 36,691 | | | signoff run signoff/ring.toml | layout |
| ring fmax_mhz, band 7, range 3, 1.2 V·VDD/1.8 | 1456.9 | 1147.2 | 2036.6 | signoff sim signoff/ring.toml ring | extracted |
| the same | 2514.2 | 2009.0 | 3490.7 | the same with --schematic | schematic |
| duty at clk_out, 20 mismatch samples | 51.36 to 52.58% | | | signoff sim signoff/pll.toml duty | extracted |

The extracted ring runs at 0.57 to 0.58 of the schematic. Both configurations simulate Magic's extraction with its parallel fingers merged into m= devices by `bolster_ring.fingers` (`make layout` writes it), which gives the same figures as Magic's own netlist of 509 single fingers in about a quarter of the time.

## Verification

Sign-off is the `signoff` command, which this project needs on the machine; it is installed with the machine's tools, not by this repository. `signoff run signoff/pll.toml` runs every bench at the three corners of the locked limits (tt; ss at 1.71 V and 125 C with high resistors and capacitors; ff at 1.89 V and -40 C with low ones) and holds every figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending` with its reason. `signoff/pending` also lists the rows, cells and faults that are not built yet.

| bench | kind | what it runs | CPU time a corner (tt, ss_hot, ff_cold) |
|---|---|---|---|
| vco | command, `bolster_ring.bench_vco` | range search on band 7 at vref_hi, then each band of the chosen range in its own transient with vctrl stepped over 0.6 to 1.2 V·VDD/1.8, on pll_vco with pll_buf and a divider load; range, overlap, largest band step, Kvco/f and local slope against the trim chord | 281 s, 239 s, 294 s on the extracted ring |
| duty | deck `benches/vco.sp` | ring and buffer at band 4, range 1 and 0.9 V·VDD/1.8, 20 mismatch samples | about 15 s a sample, 20 samples |
| model | command, `bolster_ring.bench_model` | range search and every band of the ranges in use, pump currents, filter values, detector reset and slip window, leakage on vctrl; bandwidth, margin, relock and cold start from the model for N = 12 to 20; the noise budget at N = 20 | 744 s, 505 s, 715 s (274 s and 247 s wall at tt and ff_cold) |
| loop | command, `bolster_ring.bench_loop` | range search, band search and trim on the ring, then the whole transistor loop at N = 20 from the nearest preset with the controller's release, 110 reference cycles at 20 ps steps, and the model from the same start | 2112 s, 2021 s, 2318 s |
| standby | command, `bolster_ring.bench_standby` | range search, band search and trim at N = 20, then pll_top at the lock point with the controller's standby levels: supply power with the reference running, the entry and 100 us of standby, and the exit from the state that the standby run left | 347 s, 364 s, 334 s |
| ring, in signoff/ring.toml | deck `benches/ring.sp` | the drawn ring, extracted, with pll_buf, 0.2 pF and pll_div as load, band 7 and range 3 at 1.2 V·VDD/1.8 (row range_high of the ring's limits) | 38 s, 43 s, 41 s |
| preset | deck `benches/preset.sp` | pll_bias, pll_cp and pll_lf with cp_en low, presets mid, lo and hi for 3 us each from 0 V (project rows preset_mid, preset_lo, preset_hi) | 33 s, 23 s, 26 s |
| logic | command, `benches.logic.run` | the controller in Icarus under cocotb with the exact model at each corner's measured parameters (28 scenarios), and the reset test | 112 s, once |

The CPU times were read on the shared 8-core machine while other simulations ran, so they are upper figures. The vco bench's times are from the extracted ring with its fingers merged, about 1.2 times the schematic's. The model bench's times are from the schematic ring, the one at ss_hot read with one simulation at a time and the others with three, and the loop and standby benches' times are from the schematic ring too. A bench runs at most three simulations at a time, and runs that are not on its critical path wait for those that are. The loop bench measures the model's parameters beside its transistor run, and holds the settling run at 110 reference cycles because the tail of the settling must pass the drift test of `measure.lock_time` (`doc/notes/loop-cpu-time.md`).

Three planted faults are listed in the configuration, each a patch in `tests/faults/` that sign-off applies to a copy of the project:

| fault | what it plants | must fail |
|---|---|---|
| preset_amplifier_on_pump_enable | the replica amplifier follows cp_en alone | preset_mid |
| standby_write_not_stale | a write of band, range or code during standby no longer marks the calibration stale | logic_bench |
| r2_half_length | R2 drawn at half its length | bandwidth_low |

The drawn ring has its own configuration, signoff/ring.toml, with one planted fault:

| fault | what it plants | must fail |
|---|---|---|
| bank_switch_on_wrong_plate | the middle bank switch of every stage drawn with its drain on the largest capacitor's top plate | lvs |

Crossed corners (ss at -40 C, ff at 125 C and 1.71 V, and the passives against the transistors) are run outside CI by `make crossings`. The results and the misses are in `doc/crossings.md`.

`benches/loop_behavioural.sp` closes the same loop with behavioural blocks around the real filter values. It is a reference for block swaps and never stands in the product or in sign-off.

## Set-up and commands

On a machine with the project's tools (ngspice 45, Icarus Verilog, Magic, signoff and the SKY130 kit under PDK_ROOT), `make` does all set-up in `.venv`. The layout picture also needs KLayout's Python module, found through PYTHON_EXE.

| command | what it does |
|---|---|
| `make test` | the test command: pytest on the measurement, model, trim and logic-bench code, then `make signoff` |
| `make signoff` | the drawn ring, then `signoff run` on signoff/ring.toml and signoff/pll.toml |
| `make layout` | the drawn ring in `build/layout/` (Magic, from `layout/pll_vco.tcl`) |
| `make layout-plot` | `doc/plots/pll_vco_layout.png` from the drawn ring's GDS, by KLayout's Python module |
| `make logic` | the controller's logic bench outside sign-off |
| `make curves` | the 50 mV tuning curves at tt and `doc/plots/tuning_tt.png` |
| `make chip-cases` | the model bench at tt, ss_hot and ff_cold, writing `tests/cases/chip_CORNER.json` for the logic bench |
| `make crossings` | each block's shortest bench and the oscillator bench at the crossed corners, and the transistor loop at N = 12 at ff_cold |
| `make plots` | `doc/plots/lock_tt.png` from the last sign-off run |

CI runs `.ci/run`, which calls `make test`. The loop bench dominates its time: its three corners need about 35 minutes each of one core on a loaded machine, and the planted fault on R2 runs the model bench again at every corner after the specification check. Two clean-clone CI runs that overlapped by 38 minutes on the same 8 cores took 3985 s and 3406 s (66 and 57 minutes), of which the specification check took 3105 s and 2542 s and the faults 815 s and 797 s. That is beyond the 30 minutes that the CI budget allows. With every bench at three simulations at a time and its critical runs first, an estimate for an otherwise idle machine gives about 36 minutes for the specification check and 8 minutes for the faults. The specification check is set by the loop's transistor run at ff_cold, a single process of about 30 minutes, which no solver setting tried so far shortens without moving its figures (`doc/notes/loop-cpu-time.md`).

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the tests that cover them.
- `doc/crossings.md`: the crossed corners.
- `doc/notes/`: design notes and the failures met on the way, with cause and fix.
- `rtl/README.md`, `bolster_ring/model/README.md`, `benches/logic/README.md`: the controller, the model and the logic bench.
