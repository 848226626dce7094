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

The oscillator bench is the command bench `vco`: a range search on band 7 at vref_hi, then every band of the chosen range in one transient with vctrl stepped over 0.6, 0.75, 0.9, 1.05 and 1.2 V·VDD/1.8, on pll_vco with pll_buf, 0.2 pF on clk_out and pll_div counting on its own supply. At the crossings it was run as `python -m bolster_ring.bench_vco --local NAME --dir DIR`, and at the three sign-off corners as `signoff sim signoff/pll.toml vco --corner NAME`. Every figure is schematic.

The range rows of the specification hold band 0 at 0.6 V·VDD/1.8 at 600 MHz or below and band 7 at 1.2 V·VDD/1.8 at 1000 MHz or above, in the range that the search chooses, and the band overlap at 10% or more. The plan also holds adjacent bank steps at 17% or less.

| corner | run | range | fmin (MHz) | fmax (MHz) | overlap | largest step | Kvco/f at 0.9 V·VDD/1.8 (per volt) | local slope against the chord | result |
|---|---|---|---|---|---|---|---|---|---|
| tt | signoff sim | 0 | 418.4 | 1081 | 40.6% | 15.6% | 0.354 to 0.396 | 0.991 to 1.024 | met |
| ss_hot | signoff sim | 1 | 414.7 | 1078 | 31.6% | 15.2% | 0.326 to 0.379 | 0.983 to 1.042 | met |
| ff_cold | signoff sim | 0 | 582.5 | 1465 | 41.3% | 16.4% | 0.356 to 0.397 | 0.988 to 1.025 | met |
| ss_cold | bench_vco --local | 2 | 426.8 | 1076 | 38.4% | 14.2% | 0.345 to 0.388 | 0.987 to 1.031 | met |
| ff_hot_low_supply | bench_vco --local | 0 | 569.5 | 1378 | 39.8% | 15.6% | 0.350 to 0.409 | 0.984 to 1.055 | met |
| ss_hot_low_passives | bench_vco --local | 0 | 498.7 | 1122 | 36.0% | 14.6% | 0.320 to 0.373 | 0.981 to 1.029 | met |
| ff_cold_high_passives | bench_vco --local | 0 | 357.4 | 1078 | 36.9% | 17.9% | 0.386 to 0.414 | 0.980 to 1.034 | step missed |

Every row of the specification is met at the four crossings. The largest bank steps at ff_cold_high_passives, 17.9% between bands 5 and 6 and 17.7% between bands 6 and 7, miss the plan's 17%. That corner sits at the bottom of range 0 (band 7 at vref_hi at 1037 MHz), where the fast ring follows the capacitance almost fully while the MIM is at its high corner. Smaller bank weights did not bring it below 17.9% and pushed the step between bands 3 and 4 at ff_cold above 17%, as the note on band overlap records. The overlap there is still 36.9%.

The range search ran band 7 at vref_hi in all four ranges (MHz):

| corner | range 0 | range 1 | range 2 | range 3 |
|---|---|---|---|---|
| tt | 1045 | 1318 | 1599 | 1911 |
| ss_hot | 837 | 1048 | 1258 | 1484 |
| ff_cold | 1414 | 1806 | 2220 | 2688 |
| ss_cold | 675 | 853 | 1045 | 1269 |

Range 3 therefore leaves room for an extracted ring that runs at 0.67 of the schematic at ss_hot and 0.79 at ss_cold, not for the 0.45 that the slowest layouts on this kit reach. With the starving gates tied to the rails, the ring at ff_cold runs at 5487 MHz in band 7 at 1.2 V·VDD/1.8, against 2756 MHz in range 3 and 1464 MHz in range 0 (single-point runs of the oscillator deck, schematic), so it stays current-limited in the highest range at the fast corner.
