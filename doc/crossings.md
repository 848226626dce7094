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

The oscillator bench is the command bench `vco`: a range search on band 7 at vref_hi, then each band of the chosen range in a transient of its own with vctrl stepped over 0.6, 0.75, 0.9, 1.05 and 1.2 V·VDD/1.8, on pll_vco with pll_buf, 0.2 pF on clk_out and pll_div counting on its own supply. At the crossings it was run as `python -m bolster_ring.bench_vco --local NAME --extracted --dir DIR`, which simulates the drawn ring from `build/layout/pll_vco.fingers.spice` (capacitance only) with the schematics of pll_buf and pll_div. Every figure below is extracted. The sign-off corners' figures on the same ring are in the pll_vco note.

The range rows of the specification hold band 0 at 0.6 V·VDD/1.8 at 600 MHz or below and band 7 at 1.2 V·VDD/1.8 at 1000 MHz or above, in the range that the search chooses, and the band overlap at 10% or more. The plan also holds adjacent bank steps at 17% or less.

| crossing | range | fmin (MHz) | fmax (MHz) | overlap | largest step | Kvco/f at 0.9 V·VDD/1.8 (per volt) | local slope against the chord | power near 1 GHz (mW) | result |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 3 | 541.7 | 1093 | 46.1% | 10.4% | 0.295 to 0.324 | 0.970 to 1.032 | 3.115 | met |
| ff_hot_low_supply | 0 | 555.7 | 1127 | 38.6% | 12.5% | 0.260 to 0.350 | 0.979 to 1.063 | 2.214 | met |
| ss_hot_low_passives | 1 | 571.4 | 1021 | 43.4% | 9.9% | 0.259 to 0.293 | 0.977 to 1.056 | 2.492 | met |
| ff_cold_high_passives | 1 | 462.4 | 1135 | 41.9% | 14.1% | 0.322 to 0.372 | 0.987 to 1.021 | 2.719 | met |

The range search read band 7 at vref_hi as follows (MHz, from the search's counts). A blank cell is a range that the search did not reach, because a lower one already met its target.

| crossing | range 0 | range 1 | range 2 | range 3 |
|---|---|---|---|---|
| ss_cold | 482.4 | 658.2 | 865.2 | 1119.1 |
| ff_hot_low_supply | 1099.6 | | | |
| ss_hot_low_passives | 806.6 | 1017.6 | | |
| ff_cold_high_passives | 841.8 | 1134.8 | | |

Every range row holds at the four crossings on the present ring. The ring first had range segments of 0.5 and 0.7 of the base for ranges 2 and 3 and narrower switches in the copies' drain path (pll_vco note, top range at ss_cold). With it, range 3 stopped at 939.9 MHz at ss_cold (465.9 MHz in band 0, Kvco/f 0.274 to 0.295 per volt), so output above about 940 MHz (N = 19 and 20) could not be reached there, and at ss_hot_low_passives range 1 read 994.1 MHz at vref_hi, so the search took range 2, whose band 0 ran at 681.7 MHz. ss_hot_low_passives now takes range 1 with 1.6% of count to spare (260 of 256). Every range's band 0 and band 7 at each crossing, including the ranges that the search does not reach, are tabled in the pll_vco note.

The search's count at vref_hi reads 2 to 5% above a steady run of the same range and band in ranges 1 to 3, and within 0.3% in range 0 (pll_vco note). Before the change it read 2.1 to 3.5% above the band run of the same range at the same control voltage. The cause of that difference was not examined.

The oscillator bench took 30 to 35 s of CPU a crossing, with at most three simulations at a time.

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
