# Loop bench in two runs

The whole transistor loop from the controller's preset and release takes 36 to 40 minutes of CPU time a corner, so the loop bench runs the two simulations that the specification allows in its place. Both start from the same controller state, which the bench finds by the range search, band search and trim on the extracted ring at the corner (`controller_start`).

## Settling run

`benches/loop_settle.sp` holds pll_pfd, pll_cp, pll_lf and pll_bias from the corner's netlist, with the wire loads that pll_top puts on their nets and the same codes, preset voltage and release times as the full loop (`loop_params`, `release_times`). The ring and the divider are behavioural and live only in this deck. It runs 110 reference cycles from the release and gives lock_us, the lock transient (`lock.csv`) and step_error_pct against the model from the same start.

| part | model in the deck | fitted from |
|---|---|---|
| ring frequency | a piecewise-linear source of f/(N·fref) − 1 against vctrl, 33 points resampled by a cubic spline from the band's curve | the oscillator deck on the extracted ring, the chosen range and band, 9 points from 0.5 to 1.3 V·VDD/1.8 (`blocks.ring_curves`) |
| control lag | a first-order low-pass between vctrl and the frequency source | the same run, as the phase that each 0.1 V step loses against an instant step over its frequency step, median of the 8 steps |
| ring input | a capacitor on vctrl | `benches/ring_input.sp`, the ring's admittance at the lock point from 1 to 10 MHz |
| divider | the count phase integrated on a capacitor as its departure from fref·(t − t_div), so that it keeps its precision, with fb rising at each whole count | the divider's delay from the clk_out edge before each fb edge in the same oscillator run, and half a ring cycle for the ring's phase at the release |
| fb edge | tanh of a sine of the count phase (about 100 ps) through a kit inv_2 into the detector and the controller's input | |

The behavioural blocks leave out the ring's charge kick into vctrl at the ring frequency, its supply current, every dependence of its frequency on anything but vctrl, frequency dynamics beyond one lag, and the divider's count and reset timing beyond one fixed delay. Outside the measured 0.5 to 1.3 V·VDD/1.8 the frequency source extends its last segments. The ring's phase at the release is fixed at half a cycle, whereas on transistors it falls anywhere within one ring period, so the first phase error of the settling run differs from that of the full loop by up to half a ring period. The model's restart error is fitted to the settling run's own first error.

With no ring clock to resolve, the time step may grow to 100 ps between edges. At the default reltol of 1e-3 that put the settled phase 58 ps below the same deck at 20 ps steps, because the pump's charge a pulse was integrated coarsely. With reltol 2e-4 the largest difference over the run was 6.7 ps (run at tt on the schematic ring, 110 cycles).

| setting, schematic ring at tt | analysis time | lock_us | settled phase (ps) |
|---|---|---|---|
| 20 ps steps, reltol 1e-3 | 763 s | 0.41 | 9.4 |
| 100 ps steps, reltol 1e-3 | 241 s | | about -49 |
| 100 ps steps, reltol 2e-4 (the deck) | 333 s | 0.43 | 8.6 |

## Transistor run from lock

The transistor run is `benches/loop.sp` (pll_top with the extracted ring) started in lock. vctrl and C2 start at the voltage where the band's curve gives N·fref, no preset is selected, and the pump is on from the start with the detector held in reset, so vctrl rests on the filter while the divider is released on the first reference edge. A short run of the same deck up to the first fb edge gives its time, and the reference is then placed so that its crossing comes 50 ps before that edge (fb late), with the detector released on the falling edge before. Six cycles follow the first pump pulse, and the next 21 reference edges give held_cycles, spur_dbc, power_mw and static_phase_ps over 20 cycles.

The bench prints `correction_sign = 1` when the first three pump pulses move the error towards its settled value and `count_ok = 1` when every held cycle holds N output edges and one fb edge. Either one at any other value fails the bench.

This run has bypass off. With the deck's bypass, the schematic ring at range 0, band 6 and vctrl 0.695 V ran at 751 MHz in pll_top, against 1001 MHz without bypass and 999 MHz on the oscillator deck at the same point. With the preset mid in force it ran at 822 MHz where the curve gives about 1070 MHz. The extracted ring with bypass ran 0.25% fast against the same run without it. The cause within ngspice's bypass was not traced further. A start in lock needs the ring on its curve, so the run from lock turns bypass off, at about 1.2 times the CPU time. The full loop (`make loop-full`) keeps the deck as it was.

## Failures met

The first run from lock at tt raised cp_en together with the detector's reset. The pump's enable step pulled vctrl down by 7 mV, so the error grew from 15 to 80 ps after the first pulse and the bench read a correction of the wrong sign. The pump is now on from the start. The same run placed the reference source's start, not its crossing, 100 ps before fb, which left 15 ps instead of 100 ps, and counted fb edges between reference edges, where an fb edge within a few picoseconds of its reference edge falls on either side. The reference is now placed by its crossing in the short run, fb edges are counted within half a cycle of each reference edge, and output edges between successive fb edges.

With a first error of 100 ps and two cycles before the held ones, the loop's response still lay more than 50 ps from its settled value in the first held cycles, so held_cycles read 19, 17 and 19 at tt, ss_hot and ff_cold (`signoff sim`, extracted ring). The first error is now 50 ps. With four cycles before the held ones the run at ss_hot still read 19, because the residual drift described below left its first held cycle 53 ps from the settled value, so six cycles now come before them.

With a 50 ps start the first pulse alone moved the error at ss_hot from 49.3 to 54.0 ps, then the error fell to 47.9, 38.3 and 27.4 ps and settled near -26 ps. The ring at the curve's lock voltage ran slightly slow in pll_top, and the drift that this adds over a reference cycle outweighed the correction of one 50 ps pulse. correction_sign now compares the error after the first three pulses with the first one.
