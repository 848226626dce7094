# Crossed corners

Sign-off runs every bench at tt, ss_hot and ff_cold. The specification's ranges of supply (1.71 to 1.89 V), temperature (-40 to 125 C) and the kit's process and passive corners also allow crossings that none of those three covers. Each block's shortest bench is run once at four of them, outside CI, and every miss is listed here.

| crossing | process | temperature | supply | res and cap |
|---|---|---|---|---|
| ss_cold | ss | -40 C | 1.71 V | high |
| ff_hot_low_supply | ff | 125 C | 1.71 V | low |
| ss_hot_low_passives | ss | 125 C | 1.71 V | low |
| ff_cold_high_passives | ff | -40 C | 1.89 V | high |

A crossing run uses `bolster_ring.corner.local`, which writes the same model cards as signoff's header and the project's netlist. Given an extracted netlist, it puts the drawn ring in place of pll_vco's schematic, as signoff/pll.toml does at the sign-off corners.

## Oscillator

The oscillator bench is the command bench `vco`. It times band 7 at vref_hi in all four ranges in one transient and applies the controller's range search to those figures for N = 12 and N = 20. The search keeps the lowest range whose band 7 at vref_hi counts at least 288 fb edges in 256 reference cycles, that is N·50 MHz·1.125. Every band of the range kept for N = 20 is then run in a transient of its own with vctrl stepped over 0.6, 0.75, 0.9, 1.05 and 1.2 V·VDD/1.8, on pll_vco with pll_buf, 0.2 pF on clk_out and pll_div counting on its own supply, and the bands of N = 12's range are run the same way when the search keeps another range there. Each step waits 16 ns before it is timed. At the crossings it was run as `python -m bolster_ring.bench_vco --local NAME --extracted --dir build/runs/vco_NAME`, which simulates the drawn ring from `build/layout/pll_vco.fingers.spice` (capacitance only) with the schematics of pll_buf and pll_div. Every figure below is extracted.

range_low is read on band 0 of N = 12's range at 0.6 V·VDD/1.8 and must be 600 MHz or below. range_high is read on band 7 of N = 20's range at 1.2 V·VDD/1.8 and must be 1000 MHz or above. band_overlap is the worst over the bands of both ranges and must be 10% or more. The plan also holds adjacent bank steps at 17% or less. The largest step, Kvco/f, the local slope against the trim chord and the power near 1 GHz are those of N = 20's range. The sign-off corners were run the same way and are listed for comparison.

| corner | range for N = 12 | range for N = 20 | fmin (MHz) | fmax (MHz) | overlap | largest step | Kvco/f at 0.9 V·VDD/1.8 (per volt) | local slope against the chord | power near 1 GHz (mW) | CPU (s) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2 | 377.3 | 1306 | 41.7% | 10.8% | 0.264 to 0.297 | 0.978 to 1.047 | 3.150 | 90 | met |
| ss_hot | 1 | 3 | 384.6 | 1244 | 23.1% | 10.4% | 0.204 to 0.237 | 0.962 to 1.070 | 3.031 | 82 | met |
| ff_cold | 0 | 1 | 535.3 | 1436 | 48.0% | 11.6% | 0.291 to 0.333 | 0.990 to 1.020 | 3.360 | 98 | met |
| ss_cold | 2 | 3 | 405.0 | 1094 | 46.2% | 10.4% | 0.294 to 0.322 | 0.970 to 1.044 | 3.109 | 85 | met |
| ff_hot_low_supply | 0 | 1 | 556.0 | 1365 | 35.6% | 11.1% | 0.240 to 0.299 | 0.981 to 1.034 | 2.834 | 87 | met |
| ss_hot_low_passives | 0 | 2 | 440.1 | 1222 | 33.7% | 9.3% | 0.211 to 0.238 | 0.973 to 1.066 | 3.035 | 84 | met |
| ff_cold_high_passives | 0 | 1 | 335.9 | 1135 | 41.6% | 14.1% | 0.322 to 0.371 | 0.989 to 1.026 | 2.720 | 94 | met |

These runs are on the ring with the larger top range and its new switches (note on pll_vco, top range), the buffer with its clock gate and the range target below, each bench run with `--local NAME --extracted` at up to three corners at a time. The range search read band 7 at vref_hi as follows (MHz, from the search's counts at N = 20). The target is 675 MHz at N = 12 and 1125 MHz at N = 20. A blank cell is a range that the search did not reach for N = 20.

| corner | range 0 | range 1 | range 2 | range 3 |
|---|---|---|---|---|
| tt | 791.0 | 1041.0 | 1318.4 | |
| ss_hot | 638.7 | 834.0 | 1044.9 | 1263.7 |
| ff_cold | 1091.8 | 1435.5 | | |
| ss_cold | 482.4 | 658.2 | 869.1 | 1119.1 |
| ff_hot_low_supply | 1099.6 | 1361.3 | | |
| ss_hot_low_passives | 806.6 | 1017.6 | 1228.5 | |
| ff_cold_high_passives | 841.8 | 1134.8 | | |

The search's figure at vref_hi reads 2 to 5% above a steady run of the same range and band in ranges 1 to 3, and within 0.3% in range 0 (note on pll_vco). The cause was not examined.

Every range row holds at the sign-off corners and at the four crossings. At ss_cold range 3 now reaches 1094 MHz at the top of the window, where it stopped at 940.6 MHz before the top range was changed. range_low holds at ss_hot_low_passives because N = 12 keeps its own range. With a target of 1000 MHz for every N the search took range 2 there for N = 12 as well, whose band 0 ran at 681.5 MHz at 0.6 V·VDD/1.8, and N = 12 now keeps range 0, whose band 0 runs at 440.1 MHz. The largest step of any range in use is 14.1%, in N = 20's range 1 at ff_cold_high_passives.

The overlap of ss_hot, 23.1%, is that of range 3.

The first run at ff_cold_high_passives on the earlier ring waited 4 ns plus 30 ns per volt after each step and stopped in range 2, band 7: the frequency rang by about 1% at a 10 ns period after each 0.16 V step and moved by 0.56% within the window. The bench now waits 16 ns after every step. The model bench keeps the scaled wait, because it fits the ring's lag from the tail that the wait leaves in the window.

### Lock points of N = 20 and drift with temperature

The lock points and the drift below were taken on the ring before its top range was changed (range segments of 0.4, 0.5 and 0.7 and the former switches), with the range target of 1125 MHz. They were not run again on the present ring. The lock points follow from the bench's tuning tables at each corner with the controller's band search and trim (`trim.band_search` and `trim.calibrate` on the five points of each band). Room is the frequency change that moves the lock point to the top (up) or to the bottom (down) of the accepted window, in per cent of 1000 MHz.

| corner | range and band of N = 20 | estimated lock point (V at 1.8 V) | room up | room down |
|---|---|---|---|---|
| tt | 2, 5 | 1.021 | 4.8% | 11.5% |
| ss_hot | 3, 6 | 0.899 | 6.0% | 6.2% |
| ff_cold | 1, 4 | 0.819 | 13.1% | 7.6% |
| ss_cold | 3, 7 | 1.453, band_error | none | |
| ff_hot_low_supply | 1, 4 | 0.815 | 10.3% | 5.8% |
| ss_hot_low_passives | 2, 6 | 0.724 | 9.7% | 2.7% |
| ff_cold_high_passives | 2, 5 | 0.881 | 11.0% | 9.7% |

The drift was measured with `python -m bolster_ring.drift --extracted --dir build/runs/drift`, which runs the range search's transient (band 7 at vref_hi in all four ranges) on the drawn ring for each process at its sign-off supply and passives (ss at 1.71 V with high passives, tt at 1.8 V, ff at 1.89 V with low passives) at -40, 27 and 125 C. Drift is the largest minus the smallest frequency over the three temperatures, in per cent of the frequency at 27 C. Every figure is extracted.

| process | range | -40 C (MHz) | 27 C (MHz) | 125 C (MHz) | drift, -40 to 125 C | fall from 27 C to -40 C |
|---|---|---|---|---|---|---|
| ss | 0 | 459.3 | 539.9 | 628.1 | 31.3% | 14.9% |
| ss | 1 | 622.6 | 716.6 | 815.4 | 26.9% | 13.1% |
| ss | 2 | 782.2 | 885.0 | 988.0 | 23.3% | 11.6% |
| ss | 3 | 951.0 | 1057.3 | 1156.7 | 19.5% | 10.1% |
| tt | 0 | 678.7 | 770.7 | 863.9 | 24.0% | 11.9% |
| tt | 1 | 911.6 | 1011.9 | 1108.7 | 19.5% | 9.9% |
| tt | 2 | 1140.2 | 1239.9 | 1331.5 | 15.4% | 8.0% |
| tt | 3 | 1386.1 | 1473.6 | 1548.8 | 11.0% | 5.9% |
| ff | 0 | 1063.7 | 1173.8 | 1245.1 | 15.5% | 9.4% |
| ff | 1 | 1397.6 | 1506.8 | 1539.1 | 9.4% | 7.2% |
| ff | 2 | 1720.7 | 1819.5 | 1809.8 | 5.4% | 5.4% |
| ff | 3 | 2064.4 | 2137.7 | 2067.4 | 3.4% | 3.4% |

The ring runs faster hot at every process, so a part that cools after calibration needs room up and one that warms needs room down. The margin of the range search covers the worst fall from 27 C to -40 C (11.6%) only where N = 20 sits in band 7 of a range that just meets its target. Elsewhere the band search puts the lock point within half a band step of vref_mid, and the room is what the band overlap leaves. At tt a part calibrated at 27 C and cooled to -40 C needs 8.0% of room up and has 4.8%. A part calibrated at ss_hot and cooled to -40 C needs 17.8% and has 6.0%, and one calibrated at ff_cold and warmed to 125 C needs 10.1% down and has 7.6%. The swing over the whole temperature range (5 to 23% in the ranges that N = 20 uses) exceeds the 12 to 20% that one band spans over the window. No range target holds the lock point inside the window over that swing. The part depends on the controller's new search after a lasting loss of lock, and in standby on its drift tracking and calibration in standby. The model bench's drift margin (project row drift_margin_v, note on drift) measures the same on the present ring and is missed at every corner.

## Drawn ring

The ring bench of the drawn ring (`benches/ring.sp`: band 7 and range 3 at 1.2 V·VDD/1.8, with pll_buf, 0.2 pF on clk_out and pll_div as load) runs in `python -m bolster_ring.crossings` on the extracted pll_vco that `make layout` writes, with the schematics of pll_buf and pll_div. Every figure is extracted, from `python -m bolster_ring.crossings --dir build/runs/crossings --jobs 3`.

| crossing | fmax_mhz | result |
|---|---|---|
| ss_cold | 1095 | met |
| ff_hot_low_supply | 1870 | met |
| ss_hot_low_passives | 1418 | met |
| ff_cold_high_passives | 1869 | met |

Before the change of the range segments and switches the ring bench read 941.8 MHz at ss_cold. It now keeps 9.5% above the 1000 MHz of range_high there.

## Blocks

`python -m bolster_ring.crossings --dir DIR` runs each block's shortest bench and the drawn ring's bench at the four crossings and holds the figures to the bounds in `bolster_ring/crossings.py`. Every figure below is schematic. A later run of `python -m bolster_ring.crossings --dir build/runs/crossings --jobs 3` on the present ring held every block's bounds except the pump charge rows (0.851, 0.763, 0.694 and 0.919), and the table keeps the earlier run's figures. The pll_cp and preset rows come from `python -m bolster_ring.crossings --dir build/runs/crossings --jobs 2` on the cascoded pump and its new amplifier, the other rows from the run before it (after the two changes described below).

| block | crossing | figures | result |
|---|---|---|---|
| pll_bias | ss_cold | i_unit_ua 3.461, ramp_error_pct 0.006, en_error_pct 0.005 | held |
| pll_cp | ss_cold | i_up_ua 107.1, i_dn_ua 108.2, mismatch_pct -1.08, up_margin_mv 88, dn_margin_mv 244 | held |
| pll_cp, charge | ss_cold | share 0.851 | share missed |
| pll_pfd | ss_cold | net_ns 2.067, reset_ps 712, slip_v 1.71, hold_up_v 0.000, hold_dn_v 0.000 | held |
| pll_div | ss_cold | ratio 20, ratio_last 20, first_edge_count 20 | held |
| pll_lf, preset | ss_cold | mid_c2_error_mv -1.30, lo_c2_error_mv 1.82, hi_c2_error_mv -2.61 | held |
| pll_bias | ff_hot_low_supply | i_unit_ua 4.169, ramp_error_pct 0.000, en_error_pct 0.004 | held |
| pll_cp | ff_hot_low_supply | i_up_ua 127.5, i_dn_ua 128.1, mismatch_pct -0.47, up_margin_mv 101, dn_margin_mv 61 | held |
| pll_cp, charge | ff_hot_low_supply | share 0.763 | share missed |
| pll_pfd | ff_hot_low_supply | net_ns 1.991, reset_ps 473, slip_v 1.71, hold_up_v 0.000, hold_dn_v 0.000 | held |
| pll_div | ff_hot_low_supply | ratio 20, ratio_last 20, first_edge_count 20 | held |
| pll_lf, preset | ff_hot_low_supply | mid_c2_error_mv 0.23, lo_c2_error_mv 1.77, hi_c2_error_mv -1.85 | held |
| pll_bias | ss_hot_low_passives | i_unit_ua 4.237, ramp_error_pct 0.001, en_error_pct 0.009 | held |
| pll_cp | ss_hot_low_passives | i_up_ua 131.3, i_dn_ua 132.2, mismatch_pct -0.72, up_margin_mv 88, dn_margin_mv 80 | held |
| pll_cp, charge | ss_hot_low_passives | share 0.694 | share missed |
| pll_pfd | ss_hot_low_passives | net_ns 2.057, reset_ps 689, slip_v 1.71, hold_up_v 0.000, hold_dn_v 0.000 | held |
| pll_div | ss_hot_low_passives | ratio 20, ratio_last 20, first_edge_count 20 | held |
| pll_lf, preset | ss_hot_low_passives | mid_c2_error_mv -0.06, lo_c2_error_mv 1.56, hi_c2_error_mv -1.79 | held |
| pll_bias | ff_cold_high_passives | i_unit_ua 3.769, ramp_error_pct -0.003, en_error_pct 0.021 | held |
| pll_cp | ff_cold_high_passives | i_up_ua 116.4, i_dn_ua 115.9, mismatch_pct 0.40, up_margin_mv 145, dn_margin_mv 261 | held |
| pll_cp, charge | ff_cold_high_passives | share 0.919 | share missed |
| pll_pfd | ff_cold_high_passives | net_ns 1.960, reset_ps 407, slip_v 1.89, hold_up_v 0.000, hold_dn_v 0.000 | held |
| pll_div | ff_cold_high_passives | ratio 20, ratio_last 20, first_edge_count 20 | held |
| pll_lf, preset | ff_cold_high_passives | mid_c2_error_mv -2.05, lo_c2_error_mv 1.58, hi_c2_error_mv -3.46 | held |

The pump bench and the preset bench hold their bounds at every crossing. At ss_cold they read up 2.2% below dn and C2 5.29 mV below vref_hi before pll_cp's mirrors were drain-matched and its replica amplifier's input drains were cascoded (pll_cp note, drain-matched mirrors and preset amplifier). The pump charge bench misses its 0.95 at every crossing, most of all with low passives (0.694 and 0.763), where the smaller C3 lets a 2 ns pulse at code 63 lift vctrl out of the pump's compliance (pll_cp note, charge into the real filter).

Two blocks were mended for ss_cold. pll_bias did not start there from the supply ramp, because its start-up kick, which then ran from pbeta to nbeta, held both nodes at 0.59 V, where the sense device could not release it. The kick now pulls pbeta to vss (pll_bias note). With the bias running, the preset bench showed that the preset drive switch reached 9 kOhm near 1 V at ss_cold, so the hi preset ended 15.1 mV short. Its PMOS is now a low-Vt device (pll_cp note). Both cases stay as rows of the crossing check, at the bounds that it already held.

The crossing run took 729 s of CPU for its 24 benches, with two simulations at a time. Each crossing took 184 to 198 s of simulation, of which the drawn ring's bench took 51 to 58 s.

## Transistor loop at N = 12

The transistor loop was run at N = 12 at ff_cold with `python -m bolster_ring.bench_loop --local ff_cold --n 12` (schematic). Its simulation finished, but the bench stopped on reading the waveform, because ngspice took three steps at the reference edge at 1.23 us that were shorter than the 9 digits of the printed time, and the phase-error track refused the repeated time. `spice.read_table` now keeps the first row of a repeated time, and the figures below were taken from the same waveform with the bench's own functions.

| figure | N = 12 at ff_cold |
|---|---|
| trim | range 0, band 0, code 27, preset vref_lo (0.735 V), estimated lock point 0.737 V |
| lock from the release | 0.43 us |
| cycles held with 12 output cycles each | 20 |
| spur | -68.2 dBc |
| power at 600 MHz | 3.69 mW |
| static phase (fb minus ref) | 19.8 ps |
| first error after the release | 0.52 ns |
| step_error_pct against the model | 10.4% |

Every row of the loop holds at N = 12 at ff_cold. That run was made before the changes to pll_bias and pll_cp described above and was not repeated.
