# bolster-ring

bolster-ring is a clock generator IP for SKY130 at 1.8 V. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 12 to 20 and gives 600 to 1000 MHz from a three-stage current-starved ring. The ring has four ranges of starving current and eight capacitor bands in each. A SystemVerilog controller selects the range and band by counting, trims the pump code so that Ip·Kvco/N and with it the loop bandwidth stays constant, presets the loop filter and releases the loop. A standby state keeps every code and relocks fast. Pins, registers, the sequences with their timing and the whole table of electrical characteristics are in the datasheet, `doc/datasheet.md`.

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

Every figure below is from the clean-clone CI run on commit 344bfe6 (`.ci/run`, which calls `make test`, with an empty HOME, cloned beside the locked limits so that the lock check applied). pll_vco is simulated from its drawn and extracted layout (capacitance only) in every bench, and the other blocks from their schematics, so the kind column says extracted ring where the ring takes part, model where the figure comes from the discrete-time model on those block simulations, and schematic where the ring is not in the bench. The duty row has mismatch samples at tt only, as the locked row asks. No release run (`signoff run --release`) was made on this commit. Two pending project rows, pump_charge and drift_margin_v, may not stand at a release.

| row | limit | tt | ss_hot | ff_cold | bench | kind |
|---|---|---|---|---|---|---|
| range_low, band 0 of N = 12's range at 0.6 V·VDD/1.8 (MHz) | at most 600 | 377.4 | 384.6 | 535.2 | vco | extracted ring |
| range_high, band 7 of N = 20's range at 1.2 V·VDD/1.8 (MHz) | at least 1000 | 1306 | 1244 | 1436 | vco | extracted ring |
| range_high of the drawn ring, band 7, range 3 (MHz) | at least 1000 | 1593 | 1245 | 2231 | ring | extracted ring |
| band_overlap over the accepted lock window | at least 10% | 41.8% | 23.1% | 48.0% | vco | extracted ring |
| duty at the N = 20 lock point, 20 mismatch samples | 45 to 55% | 47.80 to 50.63% | | | duty | extracted ring |
| clk_gate_pulse, shortest high pulse over the half period, project row | at least 0.9 | 1.063 | 1.061 | 1.069 | clk_gate | extracted ring |
| bandwidth_low, lowest over N = 12 to 20 (MHz) | at least 2.25 | 2.950 | 2.777 | 2.965 | model | model |
| bandwidth_high, highest over N = 12 to 20 (MHz) | at most 3.75 | 3.045 | 2.975 | 3.064 | model | model |
| phase_margin, lowest (degrees) | at least 55 | 67.81 | 67.06 | 66.24 | model | model |
| jitter, 10 kHz to 25 MHz at N = 20 (ps rms) | at most 12, stretch 9 | 5.012 | 4.585 | 5.037 | model | model, estimate from simulated device noise and ISF |
| relock after 100 us of standby, slowest N (us) | at most 2, stretch 1 | 0.50 | 0.54 | 0.46 | model | model, with the entry step and restart error of a simulated exit at each N |
| cold_start, bias wait, search, trim, preset and lock (us) | reported | 131.9 | 137.3 | 126.4 | model | model |
| lock from the preset and the release (us) | at most 2 | 1.03 | 0.890 | 0.570 | loop, settling run | schematic detector, pump, filter and bias, behavioural ring and divider fitted to the extracted ring |
| model_agreement, step_error_pct | at most 20% | 2.416 | 5.742 | 8.903 | loop, settling run | settling run and model |
| lock_held, cycles in lock with the right count | at least 20 | 20 | 20 | 20 | loop, transistor run | extracted ring |
| spur (dBc) | at most -35 | -55.34 | -66.62 | -50.23 | loop, transistor run | extracted ring |
| power in lock at 1000 MHz (mW) | at most 14 at tt | 5.281 | | | loop, transistor run | extracted ring |
| static_phase, fb minus ref (ps) | reported | -16.94 | -28.32 | -2.243 | loop, transistor run | extracted ring |
| standby_power with a drift tracking burst every 8192 cycles (uW): that of pll_top, leaving out pll_ctrl, whose clock keeps running in standby | at most 100 at tt | 66.61 | | | standby | extracted ring |
| standby power without tracking (uW): that of pll_top, leaving out pll_ctrl, whose clock keeps running in standby | reported | 50.87 | 45.29 | 62.37 | standby | extracted ring |
| standby_entry_step, stored voltage from an entry with fb 1 ns late (mV), project row | -1 to 1 | 0.533 | 0.716 | 0.722 | standby | extracted ring |
| restart_count, clk_div cycles from the divider's release to the first fb edge after a standby exit | exactly 20, project row | 20 | 20 | 20 | standby | extracted ring |
| restart_error, share against the model's exit, project row | at most 0.2 | 0.0225 | 0.00004 | 0.0052 | standby | extracted ring and model |
| track_relock_us, relock after 10 ms of standby drifting as from 27 to 125 C, tracking on, project row | at most 1 | 0.50 | 0.96 | 0.16 | model | model |
| the same with tracking off (us) | reported | 132.2 | 3.36 | 131.2 | model | model |
| drift_margin_v, lock point against the window after calibration at one end of -40 to 125 C and a ramp to the other (V), project row | at least 0 | -0.410 (missed) | -0.538 (missed) | -0.303 (missed) | model | model |
| bias_settle_us, vctrl within 5 mV of vref_mid after bias_en, project row | at most 10 | 4.969 | 5.854 | 4.189 | bias_settle | schematic |
| C2 error after 3 us of preset mid, lo, hi (mV), project rows | within 5 | -0.69, 1.45, -2.47 | -2.62, 2.46, -3.43 | -0.66, 1.14, -2.41 | preset | schematic |
| filter_gain, unit current times R2 at 1.8 V (mV), project row | 24.9 to 41.5 | 33.25 | 33.21 | 33.30 | filter | schematic |
| pump_charge, least free over held charge, project row | at least 0.95 | 0.829 (missed) | 0.843 (missed) | 0.792 (missed) | pump_charge | schematic |
| logic_bench failures, logic_scenarios, logic_reset unknown outputs | 0, at least 6, 0 | 0, 36, 0 | | | logic | RTL in Icarus with the model |
| setup_slack and hold_slack, worst of the slow and fast corners with the 5% derate (ns) | at least 0 | 0.488, 0.157 | | | flow | routed controller |
| route_violations | 0 | 0 | | | flow | routed controller |

`signoff run signoff/ring.toml` ended SIGNOFF PASS and `signoff run signoff/pll.toml` SIGNOFF OPEN: 32 of the 34 specification items passed, and the two that failed, pump_charge and drift_margin_v, are pending. The three faults were caught. The standby power row is held at tt with the drift tracking bursts, and the untracked figures are printed beside it.

The range search keeps the lowest range whose band 7 at vref_hi counts 288 fb edges in 256 reference cycles, that is 12.5% above N·fref, so N = 12 and N = 20 keep ranges of their own. The loop bench's trim at N = 20 chose range 2, band 5 and code 42 at tt, range 3, band 5 and code 59 at ss_hot and range 1, band 3 and code 37 at ff_cold. Power is that of pll_top with its 0.2 pF output load over the 20 held cycles of the transistor run.

The pump's steered nodes sit behind cascodes, so that 0.954 to 0.976 of a 0.2 or 0.7 ns pulse's charge reaches the real filter at the lock points and codes that the trim picks, and the model delivers the measured share of the DC current against the pulse width, with the steering and detector-width terms of the static phase and the ring's lag behind vctrl (`doc/notes/model-agreement.md`). The pump charge bench still misses its 0.95 at 2 ns and the high codes from the top preset, where the pulse lifts vctrl out of the pump's headroom (note on pll_cp).

The controller's mode changes are built on the same circuits. Standby is entered in a park order, the detector and pump first on a falling edge and the ring, buffer and divider on the next rising edge, so that an fb edge that lags its reference edge is never swallowed (the former order stepped the filter by 36 mV from a 2 ns lag at tt, note on standby). A loss of lock that lasts 16 lock windows starts a new search. The bias wait is 500 reference cycles, from the bias settling deck's slowest cases (note on pll_bias). With bit 1 of the standby register set, the controller wakes the ring and divider every 8192 cycles for a 43-cycle burst with clk_out quiet, compares the 32nd fb edge with a reference edge and gives one pump pulse of about two ring cycles towards the lock point. When the tracked lock point leaves the window it calibrates again in standby, so the exit stays fast (rtl/README.md, note on drift). One burst costs 2.58 nJ at tt. The drift margin after calibration is missed at every corner, because the ring runs 5 to 23% faster hot at a held vctrl and a calibrated band's lock point moves by about as much as the whole window between -40 and 125 C. No range margin or band choice of the calibration holds it (note on drift). A locked part that leaves its band is searched again, and in standby it is calibrated again.

The 50 mV tuning curves at tt (`make curves`, `doc/plots/tuning_tt.png`) are from the schematic ring with its fixed capacitors, before the ring was drawn, and were not drawn again. `doc/plots/phase_noise_ss_hot.png` is the schematic budget of the ring phase-noise note. The tuning curves at the three corners, the lock transient at tt and the phase noise by source at ff_cold, the corner of the largest jitter, are drawn by `make plots` from the CI run on 344bfe6, and the layout picture (`make layout-plot`) is of the present ring.

## Loop bench

The loop bench (`bolster_ring.bench_loop`) runs the controller's range search, band search and trim on the extracted ring at N = 20, then two simulations side by side, the two runs that the specification allows in place of the whole transistor loop. After its figures, each run prints a line that names the run they come from.

The settling run (`benches/loop_settle.sp`) holds pll_pfd, pll_cp, pll_lf and pll_bias on transistors around a behavioural ring and divider, from the same preset, codes and release as the full loop, for 110 reference cycles. The behavioural ring follows the chosen band's curve on the extracted ring at the corner through a first-order lag, vctrl carries the ring's input capacitance, and the divider counts N ring cycles and adds its measured delay. The run gives lock_us, step_error_pct against the model from the same start, and `lock.csv`. The transistor run is pll_top with the extracted ring, started in lock with vctrl and C2 where the band's curve gives 1000 MHz, the pump on and the detector released so that the first fb edge comes 50 ps after its reference edge. Six cycles follow, then 20 held cycles. It gives held_cycles, spur_dbc, power_mw and static_phase_ps and writes `lock_transistor.csv`. The bench fails unless the first three pump pulses move the error towards its settled value (correction_sign) and every held cycle holds 20 output edges between fb edges and one fb edge at its reference edge (count_ok). Both tables have one row a reference edge with the columns time_s, phase_error_s and vctrl_v, in the bench's folder. What the behavioural blocks leave out and the failures met on the way are in `doc/notes/loop-two-runs.md`. The model in these comparisons carries the ring's lag fitted from the same band's run (ring_lag_ns). Beside them the bench prints figures that no row judges: the model without the lag against the settling run (nolag_step_error_pct), and the model from the transistor run's own start against that run, with the lag (transistor_step_error_pct) and without it (transistor_nolag_step_error_pct). They are recorded in `doc/notes/model-agreement.md`.

| fitted at the corner on the extracted ring, CI run on 344bfe6 | tt | ss_hot | ff_cold |
|---|---|---|---|
| vctrl for 1000 MHz on the band's curve (V) | 0.7952 | 0.8957 | 1.1149 |
| ring input capacitance at that point (fF) | 4.79 | 4.73 | 4.80 |
| frequency lag behind vctrl (ns) | 2.34 | 4.43 | 1.54 |
| divider delay from clk_out to fb (ps) | 373 | 494 | 303 |

| figure of the two runs, CI run on 344bfe6 | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| first phase error after the release (ns) | -0.928 | 0.704 | -0.311 | settling |
| settled phase at the end (ps) | -2.6 | -22.4 | 7.6 | settling |
| model's settled phase (ps) | -0.4 | -18.5 | 7.5 | model from the settling run's start |
| step error of the model without the lag (%) | 2.74 | 6.17 | 8.10 | model from the settling run's start, binding nothing |
| first phase error, fb minus ref (ps) | 49.3 | 49.8 | 50.1 | transistor |
| correction_sign | 1 | 1 | 1 | transistor |
| count_ok | 1 | 1 | 1 | transistor |
| step error of the model from the transistor run's start (%) | 29.3 | 45.4 | 47.6 | model against the transistor run, binding nothing |
| CPU time of the bench (s) | 940 | 844 | 1025 | whole bench, on a loaded machine |

The correction_sign is taken over the first three pump pulses, and six cycles come before the held ones, because with four the first held cycle lay 53 ps from the settled value at ss_hot (note on the two loop runs). static_phase_ps of the transistor run is the mean of its last ten errors, 15 to 26 cycles after the 50 ps start, while the response still moves, so it is not the settled figure of a long run. The model's step error from the transistor run's start is taken against a first error of only 50 ps, so a difference of some tens of picoseconds in the settled phase dominates it.

`make loop-full` runs the whole transistor loop from the preset and release at tt on the extracted ring (`bench_loop --full`, `benches/loop.sp` with bypass, 110 reference cycles), outside CI. It was run once on the present circuits (commit 62493bc, which differs from dd64e77 only in the duty, clock gate and standby power decks and in tests and documents). It took 264 s of CPU time, well below the 30 minutes a corner beyond which the specification lets the two runs stand in, but at ss_hot and ff_cold the same run is refused by lock_time, because its last ten cycles still drift, so the loop bench keeps the two runs in CI and the whole loop is listed in signoff/pending (note on loop run time).

| full transistor loop at tt, `make loop-full` on 62493bc | figure |
|---|---|
| range, band and code | 2, 5, 42 |
| lock from the preset and the release (us) | 1.09 |
| held_cycles | 20 |
| spur (dBc) | -57.37 |
| power (mW) | 5.266 |
| static phase (ps) | -8.3 |
| step_error_pct, model with the ring's lag against the full loop | 9.51 |
| the same without the lag | 11.05 |
| CPU time of the bench (s) | 264 |

## Blocks

| block | file | ports |
|---|---|---|
| pll_pfd | circuits/pll_pfd.spice | ref fb rstb up upb dn dnb slip vdd vss |
| pll_cp | circuits/pll_cp.spice | up upb dn dnb en preset0 preset1 code0..code5 iref vref_lo vref_mid vref_hi vctrl vdd vss |
| pll_lf | circuits/pll_lf.spice | vctrl vss |
| pll_vco | circuits/pll_vco.spice | vctrl band0 band1 band2 range0 range1 en ring vdd vss |
| pll_buf | circuits/pll_buf.spice | ring en clk_out clk_div vdd vss (en gates clk_out alone through a latch pair, so gating never cuts a pulse, and clk_div runs with the ring) |
| pll_div | circuits/pll_div.spice | clk_div n0..n4 rstb fb vdd vss |
| pll_bias | circuits/pll_bias.spice | en iref vref_lo vref_mid vref_hi vdd vss |
| pll_top | circuits/pll_top.spice | ref clk_out fb slip band0..2 range0 range1 code0..5 n0..4 preset0 preset1 pfd_rstb cp_en vco_en buf_en div_rstb bias_en vdd vss |
| pll_ctrl | rtl/pll_ctrl.sv | see rtl/README.md |

Each block's design notes and the failures met on the way are in `doc/notes/`.

## Calibration

The controller's decisions are written once in `bolster_ring/model/trim.py`, and its constants reach the RTL through a generated header (rtl/README.md). After the bias has settled, the range search counts fb with band 7 at vref_hi in ranges 0 to 3 over 256 reference cycles and keeps the first range whose count reaches 288, so that band 7 at vref_hi runs at least 12.5% above N·fref for every N (`trim.RANGE_MARGIN`). The band search then runs a binary search at vref_mid with 256-cycle counts and checks the neighbouring band. The trim counts fb over 2048 cycles at vref_lo and vref_hi. The difference d is proportional to Kvco/N, and the pump code is round(K_TARGET/d), clamped to 1 to 63. The estimated lock point 0.7 V + 0.4 V·(2048 − count_lo)/d must lie within 0.6 to 1.2 V (all scaled by VDD/1.8), or the trim steps one band. The controller then presets the one of vref_lo, vref_mid and vref_hi nearest the estimated lock point for 150 reference cycles, releases the divider on a rising reference edge and the PFD and pump on the falling edge 1.5 cycles later.

## Model

`bolster_ring/model/` is the discrete-time model of the loop (its README gives the equations). Its parameters are measured at each corner by the bench that runs it: the ring's frequency against vctrl for every band in use, the pump's up and dn currents, R2, C2 and C3 with the parasitics on vctrl, the detector's reset overlap, the leakage on vctrl and the slip window. The sampled model gives bandwidth and phase margin for every N from 12 to 20 at the band and code that the trim picks. The pump delivers the share of its DC current that the pump charge deck measures on the real filter at each trimmed code and lock point, against the pulse width. The static phase carries the steering and detector-width terms of the detector and pump budget as an on-time skew of up against dn, and the ring's frequency follows vctrl through the lag that the model bench fits from its band runs, in the sampled and in the exact model. The exact model runs cold start, standby with relock, and the transistor loop's own start, and it is the analog chip of the controller's testbench. The noise budget (`bolster_ring/devicenoise.py`, `bolster_ring/model/noise.py`) combines the ring's impulse sensitivity from charge kicks in one transient, device noise from .noise at the cycle's bias points, the pump, R2, the reference and the divider, shaped by the sampled loop. Its jitter is an estimate from simulated sensitivities and device noise.

## Drawn ring

pll_vco is drawn in Magic by `layout/pll_vco.tcl` from the kit's own device generators, placed in rows and wired at coordinates that the script computes: the capacitor banks below the three stages, the inverters of the three stages side by side with their starving devices on either side, then the starving bias, the current copies, the two V-to-I amplifiers with their feedback resistors beside the pass devices, and the long resistors and reference capacitors at the top. Its floorplan, the wiring scheme and the failures met are in the pll_vco layout note, and a picture is in `doc/plots/pll_vco_layout.png`. The 2 um fixed capacitor that each ring node carried was removed when the ring was drawn, because the layout's wiring adds 40 to 45 fF to each node.

`signoff/ring.toml` (kind analog) holds the layout to the kit's KLayout DRC deck and Magic's full rules, to LVS against `circuits/pll_vco.spice`, and to range_high on the extracted ring (capacitance only): band 7 in range 3 at 1.2 V·VDD/1.8 with pll_buf, 0.2 pF and pll_div as load (`benches/ring.sp`). In signoff/pll.toml pll_vco has its layout, so every bench of the loop simulates the extracted ring. The last `signoff run signoff/ring.toml` ended SIGNOFF PASS, and lvs caught its planted fault.

| figure | tt | ss_hot | ff_cold | run | kind |
|---|---|---|---|---|---|
| DRC markers, KLayout deck and Magic's full rules | 0 | | | signoff run signoff/ring.toml in the CI run on 344bfe6 | layout |
| LVS | 109 devices and 10 ports matched | | | the same | layout |
| area (um2) | 41,356 | | | the same | layout |
| ring fmax_mhz, band 7, range 3, 1.2 V·VDD/1.8 | 1592.7 | 1245.2 | 2231.0 | the same | extracted |
| the same on the schematic | 2727.6 | 2157.7 | 3810.6 | ring bench on the schematic, note on pll_vco | schematic |

The extracted ring runs at 0.58 of the schematic. The top range's switches and segments were enlarged so that band 7 of range 3 reaches 1095 MHz at ss, -40 C, 1.71 V with high passives on the ring bench, where it stopped at 941.8 MHz (note on pll_vco). Both configurations simulate Magic's extraction with its parallel fingers merged into m= devices by `bolster_ring.fingers` (`make layout` writes it), which gives the same figures as Magic's own netlist of 509 single fingers in about a quarter of the time.

## Controller flow

pll_ctrl is taken through the stock OpenROAD-flow-scripts on sky130hd by `flow/run.sh` (`make flow`), with its settings in `flow/config.mk` and its constraints in `flow/constraint.sdc`. Yosys reads the SystemVerilog through its built-in slang frontend, and the flow goes on through floorplan, placement, clock tree, global and detailed routing to the extracted final report. Every output is written under `build/flow`. Adders are built by yosys and ABC as parallel prefixes rather than by the platform's ripple map (note on the controller's flow).

Timing is repaired and reported at two corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V). The kit's Liberty has no view at 125 C, and the slow view's 1.60 V lies below the specification's 1.71 V. The SDC and the repair margins are as follows.

| item | value |
|---|---|
| clk_ref_i | 50 MHz |
| fb_i | 200 MHz, above the fastest count that the controller takes (below 170 MHz at N = 12 and ff_cold) |
| clock uncertainty | 0.2 ns for setup, 0.05 ns for hold |
| derate | 0.95 early and 1.05 late on every delay |
| inputs and outputs | 4 ns at most and 0 ns at least against clk_ref, driven by buf_2, 20 fF load |
| fb to clk_ref | the Gray count's bits bounded to one fb period from launch, no hold check |
| rst_ni to the fb counter | not timed, since every count is the difference of two samples |
| repair margins | 0.1 ns for setup and for hold |

The flow bench (`bolster_ring.bench_flow`, bench flow of signoff/pll.toml) runs the script and reads the worst slack at each corner from the final report on the extracted parasitics, and the violations from the last iteration of detailed routing. A report that is missing or can't be read fails the bench.

| figure | value | limit |
|---|---|---|
| setup slack, worst of slow and fast (ns) | 0.488 (slow) | at least 0 |
| hold slack, worst of slow and fast (ns) | 0.157 (fast) | at least 0 |
| route violations | 0 | 0 |
| standard cells, with tap cells | 4564 | reported |
| their area (um2) | 29,435 | reported |
| core utilisation | 34.6% | reported |

These figures are from the CI run on 344bfe6, where the flow took 1211 s of wall time and 1064 s of CPU time beside the other benches on a loaded machine. The other corner's slack was 0.583 ns for hold at slow and 3.432 ns for setup at fast. The controller grew from 3712 cells with the park step, the search after a lasting loss of lock, drift tracking and the calibration in standby. Most of the flow's time goes to pin access and detailed routing (note on the controller's flow). The flow's own `make lvs` target fails as installed on this machine, because KLayout can't read the valueless resistor that the platform's CDL gives the tie cell, so it is left out and the routed controller has no LVS.

## Verification

Sign-off is the `signoff` command, which this project needs on the machine; it is installed with the machine's tools, not by this repository. `signoff run signoff/pll.toml` runs every bench at the three corners of the locked limits (tt; ss at 1.71 V and 125 C with high resistors and capacitors; ff at 1.89 V and -40 C with low ones) and holds every figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending` with its reason. `signoff/pending` also lists the rows, cells and faults that are not built yet.

| bench | kind | what it runs | CPU time a corner (tt, ss_hot, ff_cold) |
|---|---|---|---|
| vco | command, `bolster_ring.bench_vco` | range search on band 7 at vref_hi for N = 12 and N = 20, then each band of N = 20's range in its own transient with vctrl stepped over 0.6 to 1.2 V·VDD/1.8, and those of N = 12's range when the search picks another, on pll_vco with pll_buf and a divider load; range_low on band 0 of N = 12's range, range_high on band 7 of N = 20's, overlap over both, and largest band step, Kvco/f and local slope against the trim chord on N = 20's range | 418 s, 389 s, 518 s |
| duty | deck `benches/duty.sp` | ring and buffer at the 1000 MHz lock point of N = 20 at tt (range 2, band 5, 0.7952 V·VDD/1.8), 20 mismatch samples | about 3 s a sample, 20 samples |
| clk_gate | deck `benches/clk_gate.sp` | ring and buffer at the same point, buf_en dropped and raised at eight phases of the ring; shortest high pulse at clk_out over half the ring period (project row clk_gate_pulse) | about 10 s |
| model | command, `bolster_ring.bench_model` | range search and every band of the ranges in use with the ring's lag from the same runs, pump currents and the pump's charge share on the real filter at each trimmed code, filter values, detector reset and slip window, the static budget at N = 20, leakage on vctrl, a standby and exit of the blocks without the detector at every N; bandwidth, margin, relock and cold start from the model for N = 12 to 20; the noise budget at N = 20; the range search and two reference bands a range at the other two of -40, 27 and 125 C, the drift margin after calibration at one end and a ramp to the other, and the relock after 10 ms of drifting standby with and without drift tracking | 2521 s, 2394 s, 2490 s |
| loop | command, `bolster_ring.bench_loop` | range search, band search and trim on the ring, the chosen band's curve and lag, then the settling run (detector, pump, filter and bias on transistors, behavioural ring and divider, 110 reference cycles) beside the transistor run from lock (pll_top, 26 reference cycles at 20 ps steps without bypass), and the model from both runs' starts | 1016 s, 903 s, 1068 s |
| standby | command, `bolster_ring.bench_standby` | range search, band search and trim at N = 20, then pll_top at the lock point with the controller's standby levels: supply power with the reference running, the entry in the park order and 100 us of standby, an entry with fb 1 ns late (project row standby_entry_step), the exit from the state that the standby run left beside the model's exit at the same state, and at tt, where the standby power row binds, one drift tracking burst from that state with an up and a down pulse, whose energy every 8192 cycles joins the standby power (the burst is not run at ss_hot and ff_cold, to keep CI within its budget) | 1024 s with the burst, 389 s, 494 s |
| ring, in signoff/ring.toml | deck `benches/ring.sp` | the drawn ring, extracted, with pll_buf, 0.2 pF and pll_div as load, band 7 and range 3 at 1.2 V·VDD/1.8 (row range_high of the ring's limits) | a few seconds |
| bias_settle | deck `benches/bias_settle.sp` | pll_bias, pll_cp (cp_en low, mid preset, code 40) and pll_lf from 0 V with bias_en rising: time for vctrl to stay within 5 mV of vref_mid (project row bias_settle_us, at most the controller's 10 us wait) | about 12 s |
| preset | deck `benches/preset.sp` | pll_bias, pll_cp and pll_lf with cp_en low, presets mid, lo and hi for 3 us each from 0 V (project rows preset_mid, preset_lo, preset_hi) | about 5 s |
| filter | deck `benches/filter.sp` | pll_bias, the idle pll_cp and pll_lf: R2, C2 and C3 from two admittances and the unit current, and their product scaled to 1.8 V (project row filter_gain) | about 1 s |
| pump_charge | deck `benches/pump_charge.sp` | pll_pfd, pll_cp, pll_bias and pll_lf, one late fb cycle of 0.2, 0.7 and 2 ns at codes 24, 40 and 63 into the free filter and into a held vctrl (project row pump_charge) | about 40 s |
| logic | command, `benches.logic.run` | the controller in Icarus under cocotb with the exact model at each corner's measured parameters (36 scenarios, among them the park step, losses of lock, drift tracking and the calibration in standby), and the reset test | about 2 minutes, once |
| flow | command, `bolster_ring.bench_flow` | `flow/run.sh`, pll_ctrl through OpenROAD-flow-scripts on sky130hd from synthesis to the extracted final report at the slow and fast corners | 1049 s, once |

The CPU times of vco, model, loop, standby and flow are those that the benches printed in the CI run on 8ccce0b, with every bench of the configuration sharing the 8 cores at a load of 16 to 20 runnable processes, so they are upper figures. In the CI run on dd64e77, on a less loaded machine, the model bench printed 445 s at tt for the same work less the drift runs (about 150 s here). The deck times are ngspice's own figures of earlier single runs. A bench runs at most three simulations at a time (`BOLSTER_RING_SIMULATIONS` lowers that), and runs that are not on its critical path wait for those that are. The model bench's standby and exit runs and the standby bench's decks run without device bypass, and their operating points are refused when gmin stepping falls back (note on standby).

Three planted faults are listed in the configuration, each a patch in `tests/faults/` that sign-off applies to a copy of the project:

| fault | what it plants | must fail |
|---|---|---|
| preset_amplifier_on_pump_enable | the replica amplifier follows cp_en alone | preset_mid |
| standby_write_not_stale | a write of band, range or code during standby no longer marks the calibration stale | logic_bench |
| r2_half_length | R2 drawn at half its length | filter_gain |

The fault r2_half_length is caught by the filter bench in about a second a corner. Half of R2 also moves the model's bandwidth_low below its 2.25 MHz (1.70 MHz on the tt parameter set, tests/test_filter_bench.py), which the model bench would catch in several minutes a corner.

The drawn ring has its own configuration, signoff/ring.toml, with one planted fault:

| fault | what it plants | must fail |
|---|---|---|
| bank_switch_on_wrong_plate | the middle bank switch of every stage drawn with its drain on the largest capacitor's top plate | lvs |

Crossed corners (ss at -40 C, ff at 125 C and 1.71 V, and the passives against the transistors) are run outside CI by `make crossings`. The results and the misses are in `doc/crossings.md`. A bench run outside sign-off with `--local NAME` simulates pll_vco's schematic unless `--extracted` is given, which takes the drawn ring from `build/layout/pll_vco.fingers.spice`.

`benches/loop_behavioural.sp` closes the same loop with behavioural blocks around the real filter values. It is a reference for block swaps and never stands in the product or in sign-off.

## Set-up and commands

On a machine with the project's tools (ngspice 45, Icarus Verilog, Magic, Yosys, OpenROAD, KLayout, OpenROAD-flow-scripts under FLOW_HOME, signoff and the SKY130 kit under PDK_ROOT), `make` does all set-up in `.venv`. The layout picture also needs KLayout's Python module, found through PYTHON_EXE.

| command | what it does |
|---|---|
| `make test` | the test command: pytest on the measurement, model, trim and logic-bench code, then `make signoff` |
| `make signoff` | the drawn ring, then `signoff run` on signoff/ring.toml and signoff/pll.toml |
| `make layout` | the drawn ring in `build/layout/` (Magic, from `layout/pll_vco.tcl`) |
| `make layout-plot` | `doc/plots/pll_vco_layout.png` from the drawn ring's GDS, by KLayout's Python module |
| `make logic` | the controller's logic bench outside sign-off |
| `make flow` | the controller through OpenROAD-flow-scripts on sky130hd, into `build/flow` |
| `make curves` | the 50 mV tuning curves at tt and `doc/plots/tuning_tt.png` |
| `make chip-cases` | the model bench at tt, ss_hot and ff_cold on the drawn ring, writing `tests/cases/chip_CORNER.json` for the logic bench |
| `make crossings` | each block's shortest bench, the ring bench and the oscillator bench at the crossed corners on the drawn ring, and the transistor loop at N = 12 at ff_cold |
| `make plots RUN=NAME` | the tuning curves, the lock transient at tt and the phase noise by source at the corner of the largest jitter in `doc/plots/`, from the last sign-off run |
| `make datasheet RUN=NAME` | the electrical characteristics of `doc/datasheet.md` from the reports of the last sign-off run |
| `make loop-full` | the whole transistor loop from the preset and release at tt on the extracted ring, 110 reference cycles, outside CI |

CI runs `.ci/run`, which calls `make test`. The clean-clone run on commit 8ccce0b, cloned beside the locked limits so that the lock check applied and run with an empty HOME, exited 0 after 2443 s (41 minutes) on the 8 cores: pytest (879 tests), the layout, signoff/ring.toml (SIGNOFF PASS) and signoff/pll.toml with 2059 s for the specification check and 93 s for the three faults (SIGNOFF OPEN, 32 of 34 items passed, and pump_charge and drift_margin_v, which are pending, failed). The run on 344bfe6, whose figures the tables give and which still ran the drift tracking burst at every corner, took 2499 s. The model bench, about 2400 to 2500 s of CPU time a corner there, sets the specification check's time. The CI budget is 45 minutes.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the tests that cover them.
- `doc/crossings.md`: the crossed corners.
- `doc/notes/`: design notes and the failures met on the way, with cause and fix.
- `rtl/README.md`, `bolster_ring/model/README.md`, `benches/logic/README.md`: the controller, the model and the logic bench.
