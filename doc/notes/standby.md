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

The gate lines are started at their running values because gmin stepping on the whole of pll_top with the ring enabled ended at ff_cold on a false state, with the ring's enable inverter at mid-rail and 0.76 A drawn from the supply, and gxf would need about 1 us to recover from it through its low-pass. The reference stops low after the entry in the standby run, because its only load is the detector's input stage, which is held in reset. That lets the step grow to 20 ns over the 100 us. Its switching power is counted in the power run.

droop_mv is vctrl 100 us after the pump-off edge minus the lock point. entry_step_mv is the part that is already there 1 us after that edge, and leak_droop_mv the rest. restart_cycles counts the clk_div rising edges from the divider's release up to the first fb edge. first_error_ns is fb minus ref at the first reference edge after the detector's release. restart_error_share compares it with the 3 ns restart error that the model's relock run assumes. release_frequency_error_pct is the ring's frequency over the 20 ns before the detector's release against 1000 MHz. The drifts of ga, gx and gxf are taken over the 100 us from the pump-off edge. The project rows restart_count (exactly 20) and restart_error (at most 0.2) hold the last two.

## Results

All figures are schematic, from `signoff sim signoff/pll.toml standby --corner CORNER` on the circuits of this version.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| range, band and code from the trim | 0, 7, 34 | 1, 7, 39 | 0, 5, 30 |
| lock point of N = 20 (V) | 1.074 | 0.875 | 0.946 |
| standby power (uW), limit 100 at tt | 47.19 | 42.59 | 57.08 |
| droop of vctrl over 100 us (mV) | +0.23 | -0.15 | +0.09 |
| of which at the entry (mV) | +0.56 | -0.29 | +0.38 |
| of which during standby (mV) | -0.33 | +0.14 | -0.29 |
| drift of ga, gx and gxf (mV) | 0.2, 4.3, 0.03 | 33.3, 136.5, 0.14 | 0.3, 3.2, 0.03 |
| ring frequency error before the detector's release | +0.11% | -0.99% | +0.03% |
| restart_cycles | 20 | 20 | 20 |
| first_error_ns | 0.28 | 1.03 | -0.17 |
| restart_error_share, limit 0.2 | 0.91 | 0.66 | 1.06 |
| CPU time of the bench (s) | 347 | 364 | 334 |

The CPU times were read on the shared machine with other simulations running. About 70 s of each is the range search, band search and trim.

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

The model's relock run takes its droop from the leakage that `pump.leakage` measures with vctrl held at vref_mid, which the model bench gives as 4.9 fA at tt, 126 pA at ss_hot and 0.3 fA at ff_cold (the parameter sets in tests/cases). Over 100 us on C2 + C3 that is below 0.001 mV at tt and ff_cold and +0.27 mV at ss_hot. The transistor droop during standby differs from it by 0.1 to 0.3 mV, and the entry step, which the model does not have, is 0.3 to 0.6 mV. Every droop in the results stays below 0.25 mV, far inside the 3 mV that the plan's relock budget allows.

The standby deck runs at the default current tolerance. In scratch runs at tt, 0.1 nA (as the other decks use) read the droop 0.13 mV lower, while 1 pA and 0.1 pA agreed within 0.02 mV.

## Slow ring restart after standby

The first standby runs gave a first error of 2.0 ns at ss_hot and 0.75 ns at tt. At ss_hot the ring restarted 9% slow and was still 3.9% slow 60 ns after its enable, because gxf, the filtered gate line of the fixed share's copies, was 14 mV above its running value and recovered through its 100 kOhm low-pass with a time constant of about 0.3 us. gx steps up by about 30 mV at the entry, when the fixed amplifier's output stage loses its supply, and then drifts. Through the low-pass, gxf followed it during the standby and brought it back as a slow tail after every exit. A frequency error of that size at the release is a step that the model's relock run does not contain.

A PMOS switch (xx_hold, lvt, 1/0.35 um, gate enb) now opens the low-pass in standby, so gxf holds its running value on its own capacitor and the copies' gates. gxf still moves by about 10 mV at the entry and back at the exit, through the channels of the copies, whose drains rise to the supply when the copies are cut off, but the two steps cancel. gx itself is restored by its amplifier within about 15 ns of the enable. With the switch, the first error is 0.28 ns at tt and 1.03 ns at ss_hot. At ss_hot the ring is still 1.0% slow at the detector's release. gx drifts by about 140 mV over the standby there, now that it no longer carries gxf's capacitance, and part of that error passes into gxf while the amplifier pulls gx back. The switch carries no DC current, so the ring's running frequency is unchanged. Its on-resistance adds to the 100 kOhm of the low-pass and lowers the filter's corner somewhat, which was not measured. The oscillator bench gave the same figures as before the switch at tt, ss_hot and ff_cold (range_low 409.4, 419.3 and 574.0 MHz, range_high 1043, 1082 and 1404 MHz, band_overlap 41.4, 28.4 and 41.3%, from `signoff sim`, schematic). The model and loop benches were not run again on the changed ring.

## Restart error against the model

The transistor exit gives a first error of -0.17 to 1.03 ns. It is made of the controller's clock-to-output and the divider's latency, less one ring period because the first edge counted is the first clk_div edge after the release, plus the ring's phase at the release, which varies from one exit to the next over one ring period. At ss_hot the ring's 1% frequency error adds about 0.4 ns over the 40 cycles before the comparison. The model's relock run assumes 3 ns, the top of the plan's range, so restart_error_share reads 0.66 to 1.06 and the restart_error row is missed at every corner. The model's relock starts from about 2 ns more phase error than the transistors give, so its relock time is pessimistic. The row stays open until the model's relock run takes its restart error from the transistor exit. Note also that the controller enables the ring two reference cycles before the divider's release, while the model's relock run allows one.

## Operating point with the hold switch

The switch first stood between gx and the filter resistor xx_rf. With the drawn ring, the plain Newton start of an operating point then overflowed the voltage coefficient of xx_rf (an expression in the square of its voltage) at tt and ff_cold, and ngspice printed an error before gmin stepping converged, which failed the model bench's free-running noise run at tt and the range search at ff_cold, and the ring bench at ff_cold (`signoff sim signoff/pll.toml model`, extracted ring). The resistor's node between it and the switch was held by the switch alone. The switch now sits on the capacitor's side (gx, xx_rf, gx_hold, xx_hold, gxf), so both ends of the resistor always have a path to a driven node, and the same benches run without the error. The function in standby is unchanged, since gxf is still cut off with its capacitor.
