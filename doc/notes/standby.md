# Standby

In standby the controller keeps the bias and every code, switches the pump off, holds the detector and the divider in reset and gates the ring and the buffer. vctrl then floats on the filter, and the charge on C2 carries the lock point through standby. The entry goes in the park order: the detector and the pump stop on a falling reference edge, and the ring, buffer and divider on the next rising edge, so that the divider's reset can never swallow an fb edge while up is set. On exit the ring is enabled first, the divider is released on a rising reference edge two cycles later, and the detector and pump are released on the falling edge 1.5 cycles after that.

| pll_top pin | standby level | entry |
|---|---|---|
| bias_en | high | stays high |
| pfd_rstb | low, detector in reset | falls on a falling reference edge |
| cp_en | low | falls with pfd_rstb |
| vco_en, buf_en | low | fall on the next rising reference edge |
| div_rstb | low, divider in reset | falls with vco_en |
| preset1, preset0 | 00, no preset, so the replica amplifier is off | held |
| band, range, code, n | held at their calibrated values | held |

## Drift tracking burst

Every TRACK_PERIOD_CYCLES (8192) reference cycles of standby the controller wakes the ring for a short count of fb at N and nudges C2 by one pump pulse in the direction that the count asks for. The constants are those of the model's trim module. The burst keeps buf_en low throughout, so clk_out stays quiet while the ring and the divider run (note on pll_buf).

| step | reference edge | pins |
|---|---|---|
| wake | falling edge 0 | vco_en rises, buf_en stays low |
| count | falling edge TRACK_WAKE_CYCLES (4) later | div_rstb rises at ratio N |
| sample | falling edge TRACK_COUNT_CYCLES (32) later | the fb count is taken, div_rstb falls, n is set to N + 2 if the count is below 32, else to N - 2 |
| nudge | a later rising edge | div_rstb rises at the nudge ratio |
| pulse | the next falling edge | pfd_rstb and cp_en rise for one cycle |
| park | the falling edge one cycle later | pfd_rstb and cp_en fall |
| stop | the next rising edge | vco_en and div_rstb fall, n returns to N |

The pulse lies between the reference edge of that cycle and the first fb edge of the nudge ratio, so it lasts TRACK_PULSE_CYCLES (2) ring cycles with the ring on its frequency, up for N + 2 and down for N - 2.

## Bench

The `standby` bench (`bolster_ring.bench_standby`) runs the controller's range search, band search and trim at N = 20 on the ring, and finds the lock point on the chosen band's curve over the model's control grid. An operating point of pll_vco alone at that point (benches/standby_ring_op.sp) gives the running values of the ring's gate lines ga, gx and gxf and of its reference vb, and the admittance of vctrl in pll_top at that point (benches/loopfilter.sp) gives C2 and C3 with every parasitic. The bench then runs pll_top on transistors, with every control pin driven from 1 kOhm with 200 ps edges and the reference from 50 ohm.

| deck | run |
|---|---|
| benches/standby_power.sp | operating point at the standby levels with vctrl, C2 and the dump node at the lock point, then 1.2 us with the reference running. The power is the mean over the last 40 reference cycles, and the run is refused if its two halves differ by more than 1%. |
| benches/standby.sp, held entry | the ring running at the lock point for 50 ns with the pump enabled and the detector in reset, its gate lines started at their running values, then the entry in the park order and 100 us of standby. |
| benches/standby.sp, lagging entry | the same start with the divider released at 10.35 ns, then the detector released on the falling edge before the reference edge that leads the first fb edge by 1 ns, then the entry in the park order on the next falling and rising edges, and 1 us after it. A first short run of the same deck with the detector held finds the fb edge. |
| benches/standby_exit.sp | the exit from the node voltages that the held standby run left, up to the second reference edge after the detector's release, at 20 ps steps. |
| benches/track_burst.sp, count | one burst's wake and count from the same node voltages, at 20 ps steps, up to 5 ns before the rising edge after the sample. |
| benches/track_burst.sp, nudge | the nudge at N + 2 and, in a second run, at N - 2, from the node voltages that the count left, on the next rising edge, up to 5 ns after the stop, at 20 ps steps. |
| benches/track_burst.sp, tail | each nudge's end state at the standby levels without the reference, until 1 us after the stop. |

Behind these runs the bench makes the model's exit at the same state (`bolster_ring.restart`, described in the model's README). It is the same standby and exit on pll_bias, pll_cp, pll_lf, pll_vco, pll_buf and pll_div without the detector (benches/ring_standby.sp and benches/ring_restart.sp), with the same park order, and the model bench runs it at every N.

The gate lines are started at their running values because gmin stepping on the whole of pll_top with the ring enabled ended at ff_cold on a false state, with the ring's enable inverter at mid-rail and 0.76 A drawn from the supply, and gxf would need about 1 us to recover from it through its low-pass. The reference stops low after the entry in the standby runs and in the burst's tail, because its only load is then the detector's input stage, which is held in reset. That lets the step grow to 20 ns. Its switching power is counted in the power run. Each burst part starts from the previous part's node voltages as the exit run does, by an operating point with those nodes held, so the ring runs on from the count into the nudge.

The stored voltage is (c2·v_c2 + c3·vctrl)/(c2 + c3), with v_c2 on the node between R2 and C2. Charge that moves between C3 and C2 through R2 leaves it alone, so it can be read while a pump pulse is still spreading onto C2.

| figure | definition |
|---|---|
| untracked_power_uw | supply power of the power run |
| power_uw | untracked_power_uw plus the costlier burst's energy every 8192 reference cycles (locked row standby_power, at most 100 uW at tt) |
| droop_mv | vctrl 100 us after the ring-off edge of the held entry minus the lock point |
| held_entry_step_mv | the part of it that is there 1 us after the ring-off edge, and leak_droop_mv the rest |
| entry_lag_ns | fb minus ref at the last reference edge before the park edge of the lagging entry |
| entry_step_mv | stored voltage 1 us after the ring-off edge of the lagging entry minus the stored voltage 0.5 ns before its park edge (project row standby_entry_step, within ±1 mV) |
| ga, gx and gxf drift | from half a cycle after the ring-off edge to 100 us after it, since the lines step as the ring stops |
| release_frequency_error_pct | the ring's frequency over the 20 ns before the detector's release, against 1000 MHz |
| restart_cycles | clk_div rising edges from the divider's release up to the first fb edge (project row restart_count, exactly 20) |
| first_error_ns | fb minus ref at the first reference edge after the detector's release |
| model_first_error_ns | the restart error of the model's exit, the second fb edge after the divider's release against the reference edge two periods after the release edge, which is the same comparison without the detector |
| model_entry_step_mv | vctrl of the model's standby run 1 us after its ring-off edge against the lock point |
| restart_error_share | \|first_error_ns - model_first_error_ns\| / \|model_first_error_ns\| (project row restart_error, at most 0.2) |
| track_fb_count | fb edges from the count's release to the sampling edge |
| track_last_edge_ns | the last of them minus the sampling edge |
| track_next_edge_ns | the next fb edge, projected by the window's mean fb period because the divider's reset at the sample can swallow it, minus the sampling edge |
| track_frequency_error_pct | the ring over the count window against N times 50 MHz |
| track_wake_frequency_error_pct | the ring over the reference cycle before the count's release against the count window |
| track_running_power_mw | supply power over the count window above the untracked standby power |
| track_up_up_width_ns, track_up_dn_width_ns | high time of up and of dn in the up nudge, and the same for the down nudge |
| track_up_step_mv, track_down_step_mv | stored voltage 1 us after the stop minus the stored voltage 0.5 ns before the wake |
| track_up_energy_nj, track_down_energy_nj | supply energy above the untracked standby power from 0.5 ns before the wake to 5 ns after the stop |

## Results

The figures are from `signoff sim signoff/pll.toml standby --corner CORNER`, with the extracted ring (capacitance only) and the other blocks from their schematics, on the buffer whose divider tap runs on the ungated clock (note on pll_buf). The rows standby_power, restart_count, restart_error and standby_entry_step were met at the three corners. The model's figures are from the exit of the blocks without the detector.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| range, band and code from the trim | 2, 5, 42 | 3, 5, 59 | 1, 3, 37 |
| lock point of N = 20 (V) | 0.7984 | 0.9004 | 1.1136 |
| C2 and C3 at the lock point (pF) | 40.92, 1.028 | 45.90, 1.079 | 36.20, 0.899 |
| standby power without tracking (uW) | 50.87 | 45.29 | 62.37 |
| standby power with a burst every 8192 cycles (uW), limit 100 at tt | 66.61 | 61.30 | 80.32 |
| droop of vctrl over 100 us (mV) | +0.078 | +0.230 | +0.207 |
| of which at the held entry (mV) | +0.167 | +0.332 | +0.366 |
| of which during standby (mV) | -0.089 | -0.102 | -0.159 |
| entry step of the model's exit (mV) | +0.167 | +0.331 | +0.366 |
| drift of ga, gx and gxf (mV) | 1.17, 6.43, 0.02 | 39.2, 119.9, 0.49 | 0.71, 4.18, 0.03 |
| fb behind ref at the lagging entry (ns) | 1.013 | 1.004 | 0.992 |
| entry_step_mv, stored voltage, limit ±1 | +0.533 | +0.716 | +0.722 |
| ring frequency error before the detector's release | +0.645% | -0.408% | +0.656% |
| restart_cycles | 20 | 20 | 20 |
| first_error_ns | -0.3452 | 0.6444 | 0.2961 |
| model_first_error_ns | -0.3376 | 0.6444 | 0.2976 |
| restart_error_share, limit 0.2 | 0.022 | 0.00004 | 0.0052 |
| fb edges in the count window, of 32 | 32 | 31 | 32 |
| last and next fb edge against the sampling edge (ns) | -1.41, +18.53 | -18.66, +1.37 | -1.27, +18.69 |
| ring over the count window against 1000 MHz | +0.324% | -0.110% | +0.239% |
| ring in the cycle before the count against the window | +0.288% | -0.283% | +0.391% |
| running power of the ring and divider in the count (mW) | 3.334 | 3.398 | 3.800 |
| up nudge, high time of up and dn (ns) | 3.026, 0.523 | 3.016, 0.687 | 2.133, 0.406 |
| down nudge, high time of up and dn (ns) | 0.513, 1.998 | 0.675, 2.348 | 0.396, 2.679 |
| stored voltage step of the up and down burst (mV) | +9.84, -5.87 | +8.55, -6.29 | +8.44, -11.39 |
| energy of the up and down burst above standby (nJ) | 2.579, 2.571 | 2.623, 2.615 | 2.941, 2.933 |
| CPU time of the bench (s) | 610 | 567 | 756 |

The model's exit parks the pump first as well, so the entry steps and restart errors that the model bench takes at every N now come from the park order. The model bench was not run again.

## Entry from a lagging fb

In the park order the detector is already in reset when the ring-off edge comes, so a late fb edge that the divider's reset cuts off sets nothing. entry_step_mv stays within 0.72 mV at the three corners with fb 1 ns late.

The same lagging start was run in the former order as well, with the ring, buffer and divider stopped on the rising edge after the pulse and the pump on the falling edge after that (scratch copies of the bench's entry run at tt, the same stored voltage and instants).

| lag of fb at the entry | former order (mV) | park order (mV) |
|---|---|---|
| 1 ns | +3.96 | +0.533 |
| 2 ns | +36.4 | +0.821 |

With a 2 ns lag the divider's reset swallowed the fb edge, up stayed on for 10.4 ns until pfd_rstb fell, and C2 stepped by 36 mV, inside the 15 to 40 mV that review V2 estimated. With a 1 ns lag the fb edge was not swallowed. It came 0.62 ns after div_rstb began to fall, as a pulse of 0.36 ns, and reset the detector, so the former order gave an ordinary pump pulse of 1.4 ns (4 mV) where the park order gives none. The divider's reset therefore swallows an fb edge only when fb lags by more than about 1 ns at tt, not by more than the controller's clock-to-output as V2 assumed.

The stored voltage is not quite constant between a pulse and the park edge. In scratch runs of the same start with the detector reset on the park edge while the pump stays enabled and the ring runs on, it still rose by 0.24 mV at tt, 0.29 mV at ss_hot and 0.20 mV at ff_cold while vctrl and C2 came together (45 to 67 mV apart at the park edge), and then stayed within 0.01 mV. That part of entry_step_mv comes from the pulse before the park edge, either as charge still reaching the filter or as a C3 that differs from the small-signal value at these swings. The entry itself accounts for the rest, 0.29, 0.42 and 0.52 mV, a little more than the held entry's 0.17, 0.33 and 0.37 mV.

## Drift tracking burst

The burst runs from the node voltages that the 100 us standby left, with the pins as in the table at the top. The bench releases the nudge on the rising edge right after the sample. The ring's first clk_div edge comes 2.1 to 2.6 ns after vco_en rises, and it is within 0.7% of its frequency from the second reference cycle on (5.4% slow in the first cycle at ss_hot). Its frequency then still moves, by 0.5% at tt and ff_cold and 0.4% at ss_hot, with a time constant of about 300 ns, as gx and gxf return to their running values. After the 4 wake cycles the count window therefore reads the ring about 0.1% away from its settled frequency at tt (the window's mean is +0.32%, its last cycles +0.2%). That is a third of the 0.3% of frequency that one pulse moves, so TRACK_WAKE_CYCLES = 4 is long enough for the count. Part of the tail is the start of the bench, whose gate lines run only 50 ns before the entry (restart section below).

The fb edges trail the window's edges by the controller's clock-to-output, the divider's latency and the ring's phase at the release, 0.27 to 0.66 ns in these runs, so a ring exactly on its frequency counts 31. The count reaches 32 only with the ring 0.04 to 0.10% fast, and the tracked lock point settles there, within the dither of one pulse. In the three runs the sampling edge fell 1.3 to 1.4 ns from the nearest fb edge, with the ring 0.1 to 0.3% off. A release inside the divider's recovery window moves every fb edge by one ring cycle (note on pll_div).

Each pulse lasts the two ring cycles plus an offset e, which is the controller's clock-to-output, the divider's latency and the time from the release to the next clk_div edge, less one ring period. Up pulses therefore last 2 ns + e and down pulses 2 ns - e. The net high time of up less dn was 2.50 and 1.49 ns at tt (e = +0.51 ns), 2.33 and 1.67 ns at ss_hot (+0.33 ns) and 1.73 and 2.28 ns at ff_cold (-0.27 ns). The steps follow it at 3.9, 3.7 and 4.9 mV/ns, that is 165, 174 and 183 uA of trimmed pump current on C2 + C3. The ring's phase at the release varies from burst to burst, so e spreads over one ring period, and up and down steps are unequal by up to about half of a step.

The burst costs 2.6 nJ at tt and ss_hot and 2.9 nJ at ff_cold, nearly all of it the 36 cycles of ring and divider from the wake to the sample, at 3.3 to 3.8 mW. Every further reference cycle of running adds 67 to 76 pJ. Every 8192 cycles the bursts add 15.7, 16.0 and 18.0 uW to the standby power, which stays within its 100 uW at tt with 33 uW to spare. The tail after the stop is run without the reference and its energy is left out. In a first run of the bench at tt (`python -m bolster_ring.bench_standby --local tt --extracted`), whose tail ran with the reference, it added 0.8 pJ.

## CPU time

The count is the longest run, 37 reference cycles of pll_top with the ring running at 20 ps steps: 251 to 300 s of the 567 to 756 s of the bench, at about 0.35 to 0.4 s a nanosecond, which is the rate of the exit run. Without the burst the bench takes about 290 s on this machine. The bench therefore runs the burst at tt alone (BURST_CORNERS), where the standby power row binds, and prints the untracked standby power at ss_hot and ff_cold. The burst figures at ss_hot and ff_cold in the table above are from the runs named there, before that change. The figures are from runs with two simulations at a time while other benches shared the 8 cores, and the same bench at the same corner took up to 130 s more or less from one run to the next.

Coarser steps do not serve the count. The count run at tt was repeated from the same state at other steps (scratch copies of the bench's deck):

| largest step | CPU time (s) | ring over the window against 1000 MHz | fb edges | last edge against the sample (ns) |
|---|---|---|---|---|
| 40 ps | 141 | -0.078% | 31 | -19.56 |
| 20 ps (bench) | 301 | +0.324% | 32 | -1.41 |
| 10 ps | 410 | +0.428% | 32 | -2.15 |

The ring's frequency moves with the square of the step, so the bench's run lies about 0.13% below the converged ring, which moves the last edge by about 0.85 ns over the window. That is of the size of the count's threshold, so near the threshold the bench's count decides within its own numerical error. The energy agreed within 0.3 pJ at every step.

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
