# Standby

In standby the controller keeps the bias and every code, switches the pump off, holds the detector and the divider in reset and gates the ring and the buffer. vctrl then floats on the filter, and the charge on C2 carries the lock point through standby. On exit the ring is enabled first, the divider is released on a rising reference edge two cycles later, and the detector and pump are released on the falling edge 1.5 cycles after that.

| pll_top pin | standby level |
|---|---|
| bias_en | high |
| cp_en | low |
| pfd_rstb | low, detector in reset |
| vco_en, buf_en | low |
| div_rstb | low, divider in reset |
| preset1, preset0 | 00, no preset, so the replica amplifier is off |
| band, range, code, n | held at their calibrated values |

## Bench

The `standby` bench (`bolster_ring.bench_standby`) runs the controller's range search, band search and trim at N = 20 on the ring, and finds the lock point on the chosen band's curve over the model's control grid. An operating point of pll_vco alone at that point (benches/standby_ring_op.sp) gives the running values of the ring's gate lines ga, gx and gxf and of its reference vb. The bench then runs pll_top on transistors in three decks, with every control pin driven from 1 kOhm with 200 ps edges and the reference from 50 ohm:

| deck | run |
|---|---|
| benches/standby_power.sp | operating point at the standby levels with vctrl, C2 and the dump node at the lock point, then 1.2 us with the reference running. The power is the mean over the last 40 reference cycles, and the run is refused if its two halves differ by more than 1%. |
| benches/standby.sp | the ring running at the lock point for 50 ns with the pump enabled, its gate lines started at their running values, then the entry as the controller makes it (ring, buffer and divider off on a rising edge, pump off on the next falling edge) and 100 us of standby. |
| benches/standby_exit.sp | the exit from the node voltages that the standby run left, up to the second reference edge after the detector's release, at 20 ps steps. |

Behind these runs the bench makes the model's exit at the same state (`bolster_ring.restart`, described in the model's README). It is the same standby and exit on pll_bias, pll_cp, pll_lf, pll_vco, pll_buf and pll_div without the detector (benches/ring_standby.sp and benches/ring_restart.sp), and the model bench runs it at every N.

The gate lines are started at their running values because gmin stepping on the whole of pll_top with the ring enabled ended at ff_cold on a false state, with the ring's enable inverter at mid-rail and 0.76 A drawn from the supply, and gxf would need about 1 us to recover from it through its low-pass. The reference stops low after the entry in the standby run, because its only load is the detector's input stage, which is held in reset. That lets the step grow to 20 ns over the 100 us. Its switching power is counted in the power run.

droop_mv is vctrl 100 us after the pump-off edge minus the lock point. entry_step_mv is the part that is already there 1 us after that edge, and leak_droop_mv the rest. restart_cycles counts the clk_div rising edges from the divider's release up to the first fb edge. first_error_ns is fb minus ref at the first reference edge after the detector's release. model_first_error_ns is the restart error of the model's exit, the second fb edge after the divider's release against the reference edge two periods after the release edge, which is the same comparison without the detector. model_entry_step_mv is that run's vctrl 1 us after the pump-off edge against the lock point. restart_error_share is |first_error_ns - model_first_error_ns| / |model_first_error_ns|. release_frequency_error_pct is the ring's frequency over the 20 ns before the detector's release against 1000 MHz. The drifts of ga, gx and gxf are taken over the 100 us from the pump-off edge. The project rows restart_count (exactly 20) and restart_error (at most 0.2) hold the last two.

## Results

The figures are from `python -m bolster_ring.bench_standby --local CORNER --extracted` on the cascoded pump, with the extracted ring (capacitance only) and the other blocks from their schematics. The standby and exit runs go without device bypass, as described under the restart error below. `signoff sim signoff/pll.toml standby --corner CORNER` gave the same figures to the last printed digit, with restart_error, restart_count and standby_power met at the three corners. The model's figures are from the exit of the blocks without the detector.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| range, band and code from the trim | 1, 7, 42 | 3, 6, 60 | 0, 7, 36 |
| lock point of N = 20 (V) | 1.144 | 0.844 | 0.957 |
| standby power (uW), limit 100 at tt | 50.99 | 45.26 | 62.46 |
| droop of vctrl over 100 us (mV) | +0.38 | +0.21 | +0.10 |
| of which at the entry (mV) | +0.52 | +0.30 | +0.25 |
| of which during standby (mV) | -0.14 | -0.09 | -0.14 |
| entry step of the model's exit (mV) | +0.51 | +0.30 | +0.25 |
| drift of ga, gx and gxf (mV) | 1.2, 6.6, 0.04 | 43.0, 120.0, 0.54 | 0.7, 4.4, 0.04 |
| ring frequency error before the detector's release | +0.60% | -0.36% | +0.74% |
| restart_cycles | 20 | 20 | 20 |
| first_error_ns | 0.0807 | 0.816 | -0.191 |
| model_first_error_ns | 0.0808 | 0.815 | -0.188 |
| restart_error_share, limit 0.2 | 0.0009 | 0.0014 | 0.016 |
| CPU time of the bench (s) | 57 | 53 | 68 |

Before the cascoded pump, the same bench under `signoff sim signoff/pll.toml standby` (with bypass) read a standby power of 47.02, 42.69 and 56.96 uW, a droop of +0.44, -0.26 and +0.14 mV and shares of 0.052, 0.046 and 0.007 at tt, ss_hot and ff_cold, and took 573, 544 and 601 s of CPU time on the shared machine.

## Power by block

A scratch copy of the power deck with each block of pll_top on its own supply gave these figures at tt (schematic, run before the hold switch described below, which is off in standby):

| block | standby power (uW) |
|---|---|
| pll_bias | 25.6 |
| pll_pfd | 10.8 |
| pll_cp | 10.6 |
| pll_vco | 0.13 |
| pll_buf | 0.01 |
| pll_div | 0.01 |
| total | 47.0 |

The bias, its presets and the 4 uA unit current make up the largest part. The detector's share is the reference clocking its input stage and its two flops while they are held in reset, which is dynamic power and comes with every running reference. The pump keeps its pline generator and its two amplifier tail lines biased so that it restarts within a few nanoseconds (note on pll_cp). The ring, buffer and divider are at leakage level, because the ring's parking devices hold every stage node at a rail and its V-to-I current paths are cut at the resistors and the copies' drains.

## Droop and its paths

The filter moves in two steps. At the entry, switching off the pump's replica amplifier and steering switches moves charge onto vctrl. During standby the same nodes relax, mainly the floating tails of the amplifier's input pair, whose gates stay on vctrl through the closed select switch (sel_loop is high with no preset), and the floating dump node. The DC leakage through junctions and off switches is far smaller. A scratch copy of the standby deck, with the pump, the ring and the filter each on vctrl through its own zero-volt source, gave these charges (schematic, run before the hold switch below and before the gate lines were started at their running values, neither of which touches vctrl):

| corner | pump at entry | ring at entry | pump over 100 us | ring over 100 us |
|---|---|---|---|---|
| tt | +22.1 fC | +2.5 fC | -24.3 fC | 0.0 fC |
| ss_hot | -13.8 fC | +2.5 fC | -0.7 fC | 0.0 fC |

Positive charge flows into vctrl. The ring's part is the gate of its V-to-I input device coupling to its tail node as the tail turns off.

The model's relock run adds two parts to vctrl. The entry step comes from the model's exit run at the same N and corner and is placed on vctrl as charge at the entry, so it spreads onto C2 through R2 as on the chip. The leakage that `pump.leakage` measures with vctrl held at vref_mid, which the model bench gives as 4.9 fA at tt, 126 pA at ss_hot and 0.3 fA at ff_cold (the parameter sets in tests/cases), then acts over the 100 us. On C2 + C3 that is below 0.001 mV at tt and ff_cold and +0.27 mV at ss_hot. The relaxation of the pump's floating nodes during standby, 0.1 to 0.3 mV on the transistors, is not in the model. Every droop stays far inside the 3 mV that the plan's relock budget allows.

The standby deck runs at the default current tolerance. In scratch runs at tt, 0.1 nA (as the other decks use) read the droop 0.13 mV lower, while 1 pA and 0.1 pA agreed within 0.02 mV.

## Slow ring restart after standby

The first standby runs gave a first error of 2.0 ns at ss_hot and 0.75 ns at tt. At ss_hot the ring restarted 9% slow and was still 3.9% slow 60 ns after its enable, because gxf, the filtered gate line of the fixed share's copies, was 14 mV above its running value and recovered through its 100 kOhm low-pass with a time constant of about 0.3 us. gx steps up by about 30 mV at the entry, when the fixed amplifier's output stage loses its supply, and then drifts. Through the low-pass, gxf followed it during the standby and brought it back as a slow tail after every exit. A frequency error of that size at the release was a step that the model's relock run did not contain.

A PMOS switch (xx_hold, lvt, 1/0.35 um, gate enb) now opens the low-pass in standby, so gxf holds its running value on its own capacitor and the copies' gates. gxf still moves by about 10 mV at the entry and back at the exit, through the channels of the copies, whose drains rise to the supply when the copies are cut off, but the two steps cancel. gx itself is restored by its amplifier within about 15 ns of the enable. With the switch, the first error is 0.28 ns at tt and 1.03 ns at ss_hot. At ss_hot the ring is still 1.0% slow at the detector's release. gx drifts by about 140 mV over the standby there, now that it no longer carries gxf's capacitance, and part of that error passes into gxf while the amplifier pulls gx back. The switch carries no DC current, so the ring's running frequency is unchanged. Its on-resistance adds to the 100 kOhm of the low-pass and lowers the filter's corner somewhat, which was not measured. The oscillator bench gave the same figures as before the switch at tt, ss_hot and ff_cold (range_low 409.4, 419.3 and 574.0 MHz, range_high 1043, 1082 and 1404 MHz, band_overlap 41.4, 28.4 and 41.3%, from `signoff sim`, schematic). The model and loop benches were not run again on the changed ring.

## Restart error against the model

The first fb edge after the divider's release comes N - 1 ring periods after the first clk_div edge that the divider counts, plus the divider's latency from clk_div to fb. Against the reference edge one period after the release edge, it is therefore early or late by the controller's clock-to-output (0.35 ns in the decks), that latency and the ring's phase at the release, less one ring period. The ring restarts from its parked state on the ring enable and runs two reference cycles, which are exactly 2N periods of a ring on its frequency, so its phase at the release is its start-up delay modulo one period. The detector first compares the second fb edge, so the first error adds the drift of a ring that is off its frequency over one more reference period. The model's exit run gives both edges at every N (`bench_model` prints them as "first fb ps" and "restart ps"). At tt the first edge lies between -0.47 and +0.49 ns over N = 12 to 20, which spans about one ring period. The drift adds -0.17 to -0.27 ns at every N, because the ring runs 0.9 to 1.3% fast after the exit.

That drift appears to come from the start of the benches rather than from standby. Both the standby bench and the model's exit start the ring's gate lines at an operating point of the ring alone and run it for 50 ns before the entry, which is too short for gxf to reach its running value through its low-pass, and the hold switch then keeps gxf through standby. In a scratch run of the exit of the ring, buffer and divider alone, continued to 400 ns at tt, the ring went from 1005 to 1011 MHz at the lock point of the oscillator bench's curve. release_frequency_error_pct reads +0.95% at tt and +0.94% at ff_cold on pll_top for the same reason, but -0.01% at ss_hot. A loop that had settled in lock before standby would restart nearer its frequency, so its first error would lie nearer the first-edge figure. That case was not simulated, because it needs the ring running for about 1.5 us before the entry.

Three attempts were made to bring the model's restart error to the transistor exit. Every figure is from the extracted ring at N = 20.

| attempt | model's restart error (ns) tt, ss_hot, ff_cold | restart_error_share tt, ss_hot, ff_cold | run |
|---|---|---|---|
| transistor exit, pll_top (first_error_ns) | -0.172, 0.206, -0.308 | | `signoff sim signoff/pll.toml standby`, before and after |
| 1. hold switch xx_hold on gxf, model at the plan's 3 ns | 3 | 1.06, 0.93, 1.10 | CI run on 4573254 |
| 2. exit of pll_vco, pll_buf, pll_div and pll_lf alone | -0.108, 0.550, not run | 0.59, 0.63, not run | scratch runs of `bolster_ring.restart` on the standby bench's lock state |
| 3. exit of the blocks without the detector (pump and bias added) | -0.164, 0.216, -0.306 | 0.052, 0.046, 0.007 | `signoff sim signoff/pll.toml standby` |

Attempt 2 left the pump out. With vctrl equal within 0.3 mV, its ring ran about 2% slower over the first 25 ns after the enable at ss_hot than in attempt 3 (943 against 961 MHz), which moved its phase at the release by about 0.35 ns. The cause of that difference was not isolated. The step control of the 100 us standby run, which uses device bypass and a 20 ns step limit, is a suspect, because the pump's nodes change the steps that ngspice takes there. Attempt 3 adds pll_bias and pll_cp with cp_en falling at the entry and rising at the detector's release, as the controller drives them. Its entry step also agrees with pll_top's (0.73, -0.37 and 0.44 mV at tt, ss_hot and ff_cold, against 0.74, -0.37 and 0.44 mV). Its restart error is what the model's relock run now uses at every N.

With attempt 3 the share is 0.052, 0.046 and 0.007, so the restart_error row is met at the three corners. The agreement is close in absolute terms, but the share is formed against a restart error of 0.16 to 0.31 ns at N = 20, so 0.2 of it is 30 to 60 ps. Scratch runs of attempt 3 on the same state, with the lock point rounded to 0.1 mV, gave restart errors 7 to 12 ps away from the bench's, which is the numerical spread of these runs. The row is held at N = 20 alone. At an N whose restart error falls near zero, such as N = 14 at tt (-46 ps), the same spread would give a share above 0.2, because the first edge moves over a whole ring period with the ring's start-up delay.

## Restart error after the cascoded pump

With the cascoded pump, the CI run on 7126dcc missed restart_error at ss_hot (share 0.226) and ff_cold (0.207), and pll_top's entry step at ff_cold read 3.06 mV against 0.24 mV in the model's exit. Neither cause lies in the pump.

At ff_cold the dynamic gmin stepping of the standby deck of pll_top failed, and ngspice fell back to true gmin stepping, which ended on a state that is no DC solution. The enable inverter of pll_bias sat at 0.82 V with its input at the supply, the pump's at 0.75 V and the detector's outputs at 0.88 V. The bias's reference amplifier then needed about 1 us to recover through its compensation capacitor, so the unit current was nearly off through the entry (rtop at 0.02 V against 0.94 V, iref at 0.41 V against 0.69 V). vctrl jumped by 1.9 mV in the first step, C2 rose by 1.2 mV over the 50 ns of running, and another 1.8 mV reached the filter while the bias came back after the pump-off edge. From a settled start the entry step is 0.25 mV, inside the 0.1 to 0.5 mV of the pump before the cascodes, so the pump puts no more charge on vctrl at the entry than it did. The standby deck now allows 1000 iterations a gmin step (itl1, 100 by default), with which dynamic stepping converges at ff_cold. Every standby and exit run of both benches is refused when its log shows a failed stepping or no completed dynamic gmin stepping (`restart.settled_start`).

At ss_hot both standby runs agreed to 0.05 mV on vctrl and C2 and to 0.5 mV on ga and vb. gxf in pll_top, however, moved 0.26 mV away from the model's between 30 and 50 ns while the ring was running, and the hold switch carried that through standby. After the exit, the ring of pll_top ran 0.04% faster over 25 to 85 ns (1000.4 against 1000.0 MHz, with its vctrl 0.08 mV lower), which moved its fb edge 47 ps early. This is device bypass. gxf moves slowly through its 100 kOhm low-pass, and a bypassed device keeps its last evaluation while its terminals move by less than the tolerance, so two circuits that differ only in their other blocks freeze such nodes at different values. Both standby decks and both exit decks now run without bypass, with the same options. The node voltages in these paragraphs are from copies of the bench's standby and exit decks that save more nodes (scratch, extracted ring, bench's settings before the change).

The runs below are copies of the bench's decks with only the named setting changed (scratch), except the rows marked as the bench, extracted ring.

| corner | start of pll_top's standby run | bypass in standby, exit | first_error_ns | model_first_error_ns | share | entry step, pll_top and model (mV) | run |
|---|---|---|---|---|---|---|---|
| tt | settled | on, on | -0.155 | -0.146 | 0.059 | 0.51, 0.51 | CI run on 7126dcc |
| tt | settled | off, off | 0.0807 | 0.0808 | 0.0009 | 0.52, 0.51 | bench |
| ss_hot | settled | on, on | 0.162 | 0.210 | 0.226 | 0.30, 0.30 | bench before the change |
| ss_hot | settled | on, off | 0.346 | 0.407 | 0.150 | | scratch |
| ss_hot | settled | off, on | 0.624 | 0.627 | 0.004 | | scratch |
| ss_hot | settled | off, off | 0.816 | 0.815 | 0.0014 | 0.30, 0.30 | bench |
| ff_cold | fallback | on, on | -0.238 | -0.301 | 0.207 | 3.06, 0.24 | bench before the change |
| ff_cold | settled | on, on | -0.332 | -0.301 | 0.103 | 0.25, 0.24 | scratch |
| ff_cold | settled | off, off | -0.191 | -0.188 | 0.016 | 0.25, 0.25 | bench |

The bench is `python -m bolster_ring.bench_standby --local CORNER --extracted`. Bypass in the standby run alone moved the restart error of N = 20 at ss_hot by 0.45 ns and bypass in the exit by 0.19 ns, in both circuits alike, while the two circuits' results differed by 1 to 61 ps. Without bypass the two exits agree within 3 ps at every corner, and the share holds with a margin of more than ten to one. The restart error itself moves to +0.081, 0.816 and -0.191 ns at tt, ss_hot and ff_cold. The exits at 20 ps steps still lie tens of picoseconds from their converged value (CI time note), but both runs share that error. The earlier spread of 7 to 12 ps between scratch runs of attempt 3 was taken with bypass. At tt the restart error of N = 20 is now 0.081 ns, so 0.2 of it is 16 ps, against an agreement of 0.1 ps between the two exits.

## Power run after the clock gate

With the clock gate of pll_buf and the larger top range of the ring, the power run of the standby bench at ff_cold failed its settling test in the CI run on 62493bc: the two halves of its stretch differed by 33.7%. Its deck still had bypass and the default iteration limit, and the same bench on that commit (`python -m bolster_ring.bench_standby --local ff_cold --extracted`) showed in the power run's log that the dynamic gmin stepping had failed and true gmin stepping had taken over, the fallback described above. The power deck now starts as the standby deck does (no bypass, 1000 iterations a gmin step), and its log is checked the same way. The bench then reads 50.87 uW at tt, 45.29 uW at ss_hot and 62.37 uW at ff_cold, with restart_error shares of 0.0022, 0.0001 and 0.0004 (same command, on 2606f69).

## Relock in the model

These are model figures on block simulations with the extracted ring, from `signoff sim signoff/pll.toml model --corner CORNER`. The first line is the CI run on 4573254, whose relock enabled the ring one reference cycle before the divider's release, started from the plan's 3 ns and had no entry step.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| relock_us with the plan's figures (CI run) | 0.90 | 1.10 | 0.72 |
| relock_us with the model's exit at every N | 0.46 | 0.52 | 0.46 |
| slowest N | 17 | 18 | 12 |
| its restart error (ns) | -0.697 | 0.909 | -0.677 |
| its entry step (mV) | -0.07 | -0.47 | +0.20 |
| restart error over N = 12 to 20 (ns) | -0.70 to +0.25 | -0.51 to +0.91 | -0.68 to +0.27 |
| CPU time of the model bench (s) | 1898 | 1749 | 2263 |

At every corner the slowest relock is at the N with the largest restart error, so the relock time now follows the ring's phase at the release. The stretch row of 1 us is met at the three corners on these figures.

With the cascoded pump and the standby and exit runs without bypass, `python -m bolster_ring.bench_model --local CORNER --extracted` reads as follows (model figures on block simulations with the extracted ring).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| relock_us | 0.46 | 0.58 | 0.48 |
| slowest N | 16 | 16 | 17 |
| its restart error (ns) | -0.698 | 0.937 | -0.771 |
| its entry step (mV) | +0.30 | +0.41 | +0.26 |
| restart error over N = 12 to 20 (ns) | -0.70 to +0.38 | +0.13 to +0.99 | -0.77 to +0.24 |
| entry step over N = 12 to 20 (mV) | +0.13 to +0.52 | -0.11 to +0.43 | +0.16 to +0.27 |
| CPU time of the model bench (s) | 306 | 309 | 365 |

The slowest relock still falls at the N with the largest restart error, and the stretch row of 1 us is met at the three corners.

## Operating point with the hold switch

The switch first stood between gx and the filter resistor xx_rf. With the drawn ring, the plain Newton start of an operating point then overflowed the voltage coefficient of xx_rf (an expression in the square of its voltage) at tt and ff_cold, and ngspice printed an error before gmin stepping converged, which failed the model bench's free-running noise run at tt and the range search at ff_cold, and the ring bench at ff_cold (`signoff sim signoff/pll.toml model`, extracted ring). The resistor's node between it and the switch was held by the switch alone. The switch now sits on the capacitor's side (gx, xx_rf, gx_hold, xx_hold, gxf), so both ends of the resistor always have a path to a driven node, and the same benches run without the error. The function in standby is unchanged, since gxf is still cut off with its capacitor.
