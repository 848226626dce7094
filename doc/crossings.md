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
