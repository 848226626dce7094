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

The oscillator bench is the command bench `vco`: a range search on band 7 at vref_hi, then each band of the chosen range in a transient of its own with vctrl stepped over 0.6, 0.75, 0.9, 1.05 and 1.2 V·VDD/1.8, on pll_vco with pll_buf, 0.2 pF on clk_out and pll_div counting on its own supply. At the crossings it was run as `python -m bolster_ring.bench_vco --local NAME --extracted --dir DIR`, which simulates the drawn ring from `build/layout/pll_vco.fingers.spice` (capacitance only) with the schematics of pll_buf and pll_div. Every figure below is extracted. The sign-off corners' figures on the same ring are in the README's results.

The range rows of the specification hold band 0 at 0.6 V·VDD/1.8 at 600 MHz or below and band 7 at 1.2 V·VDD/1.8 at 1000 MHz or above, in the range that the search chooses, and the band overlap at 10% or more. The plan also holds adjacent bank steps at 17% or less.

| crossing | range | fmin (MHz) | fmax (MHz) | overlap | largest step | Kvco/f at 0.9 V·VDD/1.8 (per volt) | local slope against the chord | power near 1 GHz (mW) | result |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 3 | 465.9 | 939.9 | 39.9% | 10.6% | 0.274 to 0.295 | 0.920 to 1.081 | none, no band reaches 1000 MHz | range_high missed |
| ff_hot_low_supply | 0 | 547.3 | 1116 | 37.7% | 12.5% | 0.260 to 0.353 | 0.964 to 1.069 | 2.219 | met |
| ss_hot_low_passives | 2 | 681.7 | 1154 | 29.8% | 9.5% | 0.204 to 0.230 | 0.931 to 1.101 | 2.879 | range_low missed |
| ff_cold_high_passives | 1 | 447.1 | 1105 | 41.9% | 14.3% | 0.327 to 0.377 | 0.985 to 1.032 | 2.432 | met |

The range search read band 7 at vref_hi as follows (MHz, from the search's counts). A blank cell is a range that the search did not reach, because a lower one already met its target.

| crossing | range 0 | range 1 | range 2 | range 3 |
|---|---|---|---|---|
| ss_cold | 459.0 | 623.0 | 783.2 | 951.2 |
| ff_hot_low_supply | 1087.9 | | | |
| ss_hot_low_passives | 794.9 | 994.1 | 1158.2 | |
| ff_cold_high_passives | 818.4 | 1103.5 | | |

Two rows of the specification are missed on the drawn ring. At ss_cold even range 3 stops at 939.9 MHz at the top of the window, so output above about 940 MHz (N = 19 and 20) cannot be reached there. The bench then stops with an error after its figures, because power near 1 GHz has no band to read. At ss_hot_low_passives range 1 reaches 994.1 MHz at vref_hi, 0.6% short of its target, so the search takes range 2, whose band 0 runs at 681.7 MHz at 0.6 V·VDD/1.8. Output from 600 to about 680 MHz (N = 12 and 13) is then outside the accepted window. This is the narrow choice that the README describes at ss_hot, where range 2 misses by 1.4%.

Band 0 at ff_hot_low_supply, which missed range_low on the schematic ring with its fixed capacitors (619.7 MHz in range 0), runs at 547.3 MHz on the drawn ring. The search's count at vref_hi reads 2.1 to 3.5% above the band run of the same range at the same control voltage, interpolated between the band run's points (951.2 against 919.0 MHz at ss_cold, 1158.2 against 1134.1 MHz at ss_hot_low_passives and 1103.5 against 1071.0 MHz at ff_cold_high_passives), while the two agree within 0.1% at ff_hot_low_supply. The cause of that difference was not examined.

The oscillator bench took 212 s of CPU at ss_cold, 239 s at ff_hot_low_supply, 239 s at ss_hot_low_passives and 286 s at ff_cold_high_passives, with at most two simulations at a time.

## Drawn ring

The ring bench of the drawn ring (`benches/ring.sp`: band 7 and range 3 at 1.2 V·VDD/1.8, with pll_buf, 0.2 pF on clk_out and pll_div as load) runs in `python -m bolster_ring.crossings` on the extracted pll_vco that `make layout` writes, with the schematics of pll_buf and pll_div. Every figure is extracted, from the run of the blocks below.

| crossing | fmax_mhz | result |
|---|---|---|
| ss_cold | 941.8 | range_high missed |
| ff_hot_low_supply | 1751.0 | met |
| ss_hot_low_passives | 1290.0 | met |
| ff_cold_high_passives | 1702.0 | met |

At ss_cold even the highest range of the drawn ring stays 5.8% short of 1000 MHz. The schematic with the former fixed capacitors reached 1203 MHz in range 3 at vref_hi there, and the drawn ring runs at about 0.58 of its schematic at the sign-off corners.

## Blocks

`python -m bolster_ring.crossings --dir DIR` runs each block's shortest bench and the drawn ring's bench at the four crossings and holds the figures to the bounds in `bolster_ring/crossings.py`. Every figure below is schematic. The pll_cp and preset rows come from `python -m bolster_ring.crossings --dir build/runs/crossings --jobs 2` on the cascoded pump and its new amplifier, the other rows from the run before it (after the two changes described below).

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
