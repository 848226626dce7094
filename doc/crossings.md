# Crossed corners

Sign-off runs every bench at tt, ss_hot and ff_cold. The specification's ranges of supply (1.71 to 1.89 V), temperature (-40 to 125 C) and the kit's process and passive corners also allow crossings that none of those three covers. Each block's shortest bench is run once at four of them, outside CI, and every miss is listed here.

| crossing | process | temperature | supply | res and cap |
|---|---|---|---|---|
| ss_cold | ss | -40 C | 1.71 V | high |
| ff_hot_low_supply | ff | 125 C | 1.71 V | low |
| ss_hot_low_passives | ss | 125 C | 1.71 V | low |
| ff_cold_high_passives | ff | -40 C | 1.89 V | high |

A crossing run uses `bolster_ring.corner.local`, which writes the same model cards as signoff's header and the project's netlist.

## Oscillator

The oscillator bench is the command bench `vco`: a range search on band 7 at vref_hi, then each band of the chosen range in a transient of its own with vctrl stepped over 0.6, 0.75, 0.9, 1.05 and 1.2 V·VDD/1.8, on pll_vco with pll_buf, 0.2 pF on clk_out and pll_div counting on its own supply. At the crossings it was run as `python -m bolster_ring.bench_vco --local NAME --dir DIR`, and at the three sign-off corners as `signoff sim signoff/pll.toml vco --corner NAME`. Every figure is schematic.

The range rows of the specification hold band 0 at 0.6 V·VDD/1.8 at 600 MHz or below and band 7 at 1.2 V·VDD/1.8 at 1000 MHz or above, in the range that the search chooses, and the band overlap at 10% or more. The plan also holds adjacent bank steps at 17% or less.

| corner | run | range | fmin (MHz) | fmax (MHz) | overlap | largest step | Kvco/f at 0.9 V·VDD/1.8 (per volt) | local slope against the chord | result |
|---|---|---|---|---|---|---|---|---|---|
| tt | signoff sim | 0 | 409.6 | 1036 | 42.5% | 15.0% | 0.361 to 0.389 | 0.990 to 1.029 | met |
| ss_hot | signoff sim | 1 | 419.5 | 1076 | 28.9% | 15.1% | 0.312 to 0.364 | 0.983 to 1.036 | met |
| ff_cold | signoff sim | 0 | 574.4 | 1394 | 42.4% | 15.5% | 0.356 to 0.380 | 0.986 to 1.030 | met |
| ss_cold | bench_vco --local | 3 | 516.4 | 1200 | 29.1% | 13.3% | 0.285 to 0.311 | 0.924 to 1.083 | met |
| ff_hot_low_supply | bench_vco --local | 0 | 619.7 | 1499 | 31.5% | 16.1% | 0.299 to 0.381 | 0.988 to 1.053 | range_low missed |
| ss_hot_low_passives | bench_vco --local | 0 | 506.2 | 1125 | 34.7% | 14.5% | 0.308 to 0.361 | 0.984 to 1.034 | met |
| ff_cold_high_passives | bench_vco --local | 1 | 476.3 | 1339 | 38.4% | 16.4% | 0.361 to 0.383 | 0.986 to 1.026 | met |

The figures are from the ring after its noise redesign. One row of the specification is missed at the crossings. At ff_hot_low_supply band 0 at 0.6 V·VDD/1.8 in range 0 runs at 619.7 MHz, above the range row's 600 MHz, where the ring before the redesign ran at 569.5 MHz. The redesign widened the ring's spread over the corners, and the pll_vco note gives the cause and the variants tried. At ss_cold the search now needs range 3, and Kvco/f falls to 0.285 to 0.311 per volt there. The band step at ff_cold_high_passives, which reached 17.9% in range 0 before, is 16.4% now, because that corner now runs in range 1 and no longer at the bottom of range 0.

The range search ran band 7 at vref_hi in all four ranges (MHz). The three sign-off corners' values come from the range run of the model bench, which is the same transient.

| corner | range 0 | range 1 | range 2 | range 3 |
|---|---|---|---|---|
| tt | 1008 | 1317 | 1626 | 1946 |
| ss_hot | 820 | 1061 | 1291 | 1517 |
| ff_cold | 1356 | 1792 | 2248 | 2737 |
| ss_cold | 574 | 769 | 977 | 1203 |

Range 3 therefore leaves room for an extracted ring that runs at 0.66 of the schematic at ss_hot and 0.83 at ss_cold, not for the 0.45 that the slowest layouts on this kit reach. Before the noise redesign, with the starving gates tied to the rails, the ring at ff_cold ran at 5487 MHz in band 7 at 1.2 V·VDD/1.8, against 2756 MHz in range 3 and 1464 MHz in range 0 (single-point runs of the oscillator deck, schematic), so it stayed current-limited in the highest range at the fast corner. That run was not repeated.

The oscillator bench took 373 s of CPU at tt, 378 s at ss_hot and 420 s at ff_cold, and 378 to 472 s at the crossings.

## Drawn ring

The ring bench of the drawn ring (`benches/ring.sp`: band 7 and range 3 at 1.2 V·VDD/1.8, with pll_buf, 0.2 pF on clk_out and pll_div as load) was run once at each crossing on the extracted pll_vco from `signoff extract signoff/ring.toml`, with the schematics of pll_buf and pll_div, by `python -m bolster_ring.spice` on the header that `bolster_ring.corner.local` writes. Every figure is extracted.

| crossing | fmax_mhz | result |
|---|---|---|
| ss_cold | 941.7 | range_high missed |
| ff_hot_low_supply | 1750.4 | met |
| ss_hot_low_passives | 1289.7 | met |
| ff_cold_high_passives | 1700.7 | met |

At ss_cold even the highest range of the drawn ring stays 5.8% short of 1000 MHz. The schematic with the former fixed capacitors reached 1203 MHz in range 3 at vref_hi there (range search table above), and the drawn ring runs at about 0.58 of its schematic at the sign-off corners. The oscillator bench was not run at the crossings on the extracted ring.

## Blocks

`python -m bolster_ring.crossings --dir DIR` runs each block's shortest bench at the four crossings and holds its figures to the bounds in `bolster_ring/crossings.py`. Every figure below is schematic, from one such run on the present circuits.

| block | crossing | figures | result |
|---|---|---|---|
| pll_bias | ss_cold | i_unit_ua -0.00006, ramp_error_pct -11.6, en_error_pct -548 | missed, no start |
| pll_cp | ss_cold | i_up_ua 105.7, i_dn_ua 108.1, mismatch_pct -2.22, up_margin_mv 376, dn_margin_mv 616 | mismatch missed |
| pll_pfd | ss_cold | net_ns 2.067, reset_ps 712, slip_v 1.71, hold_up_v 0.000, hold_dn_v 0.000 | held |
| pll_div | ss_cold | ratio 20, ratio_last 20, first_edge_count 20 | held |
| pll_lf, preset | ss_cold | the measure of the hi preset's settling failed, because no bias current flowed | missed, no start |
| pll_bias | ff_hot_low_supply | i_unit_ua 4.169, ramp_error_pct 0.000, en_error_pct 0.001 | held |
| pll_cp | ff_hot_low_supply | i_up_ua 129.0, i_dn_ua 129.4, mismatch_pct -0.29, up_margin_mv 537, dn_margin_mv 615 | held |
| pll_pfd | ff_hot_low_supply | net_ns 1.991, reset_ps 472, slip_v 1.71, hold_up_v 0.000, hold_dn_v 0.000 | held |
| pll_div | ff_hot_low_supply | ratio 20, ratio_last 20, first_edge_count 20 | held |
| pll_lf, preset | ff_hot_low_supply | mid_c2_error_mv -0.08, lo_c2_error_mv 0.77, hi_c2_error_mv -1.77 | held |
| pll_bias | ss_hot_low_passives | i_unit_ua 4.237, ramp_error_pct 0.000, en_error_pct 0.000 | held |
| pll_cp | ss_hot_low_passives | i_up_ua 132.3, i_dn_ua 132.4, mismatch_pct -0.05, up_margin_mv 474, dn_margin_mv 568 | held |
| pll_pfd | ss_hot_low_passives | net_ns 2.057, reset_ps 689, slip_v 1.71, hold_up_v 0.000, hold_dn_v 0.000 | held |
| pll_div | ss_hot_low_passives | ratio 20, ratio_last 20, first_edge_count 20 | held |
| pll_lf, preset | ss_hot_low_passives | mid_c2_error_mv -0.11, lo_c2_error_mv 0.80, hi_c2_error_mv -1.75 | held |
| pll_bias | ff_cold_high_passives | i_unit_ua 3.769, ramp_error_pct 0.009, en_error_pct -0.015 | held |
| pll_cp | ff_cold_high_passives | i_up_ua 116.9, i_dn_ua 117.2, mismatch_pct -0.31, up_margin_mv 628, dn_margin_mv 766 | held |
| pll_pfd | ff_cold_high_passives | net_ns 1.960, reset_ps 407, slip_v 1.89, hold_up_v 0.000, hold_dn_v 0.000 | held |
| pll_div | ff_cold_high_passives | ratio 20, ratio_last 20, first_edge_count 20 | held |
| pll_lf, preset | ff_cold_high_passives | mid_c2_error_mv -3.09, lo_c2_error_mv 1.00, hi_c2_error_mv -4.16 | held |

pll_bias does not start at ss_cold. After the supply ramp of the bias bench its beta multiplier stays in the zero-current state (i_unit -0.06 nA after 4.5 us, 1.35 uA of supply current in the ladder), so the pump and the presets have no reference there and the preset bench's settling measure fails. The start-up branch (a kick device from pbeta to nbeta, enabled by a weak pull-up and released by a sense device on nbeta) is the suspect, because at -40 C on the slow corner the kick's gate drive above nbeta is about one threshold. The cause has not been confirmed by a run and the block is not yet repaired. The pump bench, whose pll_bias starts from the operating point rather than a supply ramp, runs at ss_cold, and its up and dn currents differ by 2.2%, just outside the 2% that the crossing check holds. Both misses are listed in `signoff/pending`.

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

Every row of the loop holds at N = 12 at ff_cold.
