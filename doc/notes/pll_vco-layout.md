# pll_vco layout

The ring is drawn by `layout/pll_vco.tcl`, a Magic script that places the kit's own device generators (`magic::gencell_makecell`) in rows and wires them at coordinates that it computes. `make layout` writes `build/layout/pll_vco.mag` with the generated device cells beside it and a GDS, and `make layout-plot` draws `doc/plots/pll_vco_layout.png` from that GDS.

Every terminal rises on metal2 from its contact to a metal3 track of its net in the routing channel above its row. A net that reaches more than one channel gets a vertical metal4 spine, placed near the middle of its pins and clear of the MIM capacitors' metal4. Transistor gates are joined by a metal1 strap along each row of gate contacts and brought out on the left of the device, sources and drains take a via on every diffusion strip, and each guard ring is tied on its own side, so that the generators' substrate and well rings carry the bodies to vss and vdd. A MIM's bottom plate is reached from a metal3 tab above the plate and its top plate from a metal3 island 1.34 um clear of the plate (capm.11). The ports are labelled on metal3 in the top cell.

## Floorplan

| row, from the bottom | contents |
|---|---|
| 0 | the three capacitor banks with their switches, each below its stage |
| 1 | the starving devices of stages 1 and 2, the six inverter devices of the three stages side by side, the starving devices of stage 3 and the park devices |
| 2 | starving mirror diodes, their standby clamps, the enable switch and the base copies of both shares |
| 3 | the range copies, their switches and the range decode (the widest row) |
| 4 | the control share amplifier, its pass device and its feedback resistor lying beside it |
| 5 | the fixed share amplifier, its pass device and resistor, the switches of the third-of-supply divider, the enable inverter and the band decode |
| 6 | the bias and third-of-supply resistors, the fixed share's low-pass and the reference capacitors |

The ring nodes take the lowest, widely spaced tracks of their channels, and in the stage row all three have the same length, so that the wrap from stage 3 back to stage 1 loads n3 no more than the other two. The cell measures 186 by 221 um (41,356 um2).

A device with m= in the schematic is one generated cell (nf fingers, and m rows where one row would be too wide). Wide single devices are split into fingers of the same total width to keep the rows low: the stage PMOS (5 of 5 um), the stage NMOS (2 of 5 um), the enable switch xsw_en (2 rows of 10 fingers of 4 um), the range switches (3 of 4 um), the widest bank switch (2 of 4 um) and the resistor switches xa_rsw and xx_rsw (2 of 4 and 2 of 4.6 um). The starving diodes xnb_d, xpb_sink and xpb_d are drawn as 4, 5 and 6 fingers.

## Checks

`signoff run signoff/ring.toml` holds the layout to DRC in the kit's KLayout deck and Magic's full rules, and to LVS against `circuits/pll_vco.spice`. Both pass on the present layout: no DRC marker, and 109 devices and 10 ports matched. The extracted netlist is capacitance only, 2026 fF of wiring in all.

Magic extracts every finger as a device of its own, 509 in all. `make layout` therefore runs `signoff extract` and `bolster_ring.fingers`, which merges the fingers that share their nets and size into one kit device with m= and the mean of their junction areas and perimeters, so that every total stays as extracted. Both configurations simulate that netlist (`build/layout/pll_vco.fingers.spice`, 108 devices and the same 508 capacitors). The ring bench gives the same fmax to 0.01 MHz at the three corners on either netlist, and the oscillator bench's band 6 deck at ss_hot gave the same frequencies within 0.003% in 25 s of CPU against 89 s.

The bench `ring` (`benches/ring.sp`) runs the extracted ring with pll_buf, the 0.2 pF output load and pll_div as load, band 7 (every bank capacitor off) and range 3 at vctrl = 1.2 V·VDD/1.8. It times 12 periods of clk_out from 15 ns on and 12 more after them, and prints fmax_mhz from the later run only when the two agree within 0.5%, else 0.

## Extracted against schematic

Each figure below is the ring bench's fmax_mhz, from `signoff sim signoff/ring.toml ring --corner NAME` (extracted) or the same with `--schematic` (schematic with no wire loads). The rows follow the layout and circuit steps described under the failures below.

| state | kind | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 2 um fixed capacitors, first floorplan | extracted | 1183.0 | 925.6 | 1645.4 |
| 2 um fixed capacitors, inverters together, ring node tracks | extracted | 1315.7 | 1021.4 | 1858.8 |
| 2 um fixed capacitors, resistors beside their pass devices | extracted | 1315.2 | 1020.9 | 1857.9 |
| no fixed capacitors, former switches and segments | extracted | 1456.9 | 1147.2 | 2036.6 |
| lvt enable switch, wider range switches, segments of 0.6 and 0.9 (present design) | extracted | 1592.4 | 1245.1 | 2231.1 |
| 2 um fixed capacitors | schematic | 2167.3 | | |
| no fixed capacitors, former switches and segments | schematic | 2514.2 | 2009.0 | 3490.7 |
| present design | schematic | 2727.6 | 2157.7 | 3810.6 |

The present extracted ring runs at 0.577 to 0.585 of its schematic (0.61 at tt with the fixed capacitors), inside the 0.45 to 0.8 that layouts on this kit give. The wiring adds 41 to 45 fF to each ring node (extracted netlist of the second state): 13 to 16 fF to ground, 5.6 to 6.8 fF to the stage's own source node (parallel source and drain stubs), up to 5 fF between ring nodes, and the remainder to the bank's switch nodes and the rails. The ring bench took 145 to 185 s of CPU a corner on Magic's netlist and takes 38 to 43 s on the merged one.

## Oscillator bench on the extracted ring

`signoff sim signoff/pll.toml vco --corner NAME`, with pll_vco extracted and pll_buf and pll_div schematic.

| state | corner | range | fmin (MHz) | fmax (MHz) | overlap | largest step | Kvco/f (per volt) | CPU |
|---|---|---|---|---|---|---|---|---|
| 2 um fixed capacitors | ss_hot | 3 | 549.2 | 1020 | 30.5% | 9.7% | 0.212 to 0.242 | 940 s |
| 2 um fixed capacitors | ff_cold | 1 | 651.6 | | | | | timed out |
| no fixed capacitors | ss_hot | 3 | 591.7 | 1147 | 20.8% | 10.7% | 0.203 to 0.237 | 832 s |
| no fixed capacitors | ff_cold | 0 | 516.8 | 1096 | 50.9% | 12.4% | 0.323 to 0.372 | 1048 s |
| no fixed capacitors | tt | 1 | 492.1 | 1015 | 47.6% | 11.4% | 0.307 to 0.342 | 1014 s |
| no fixed capacitors, merged fingers | tt | 1 | 492.1 | 1015 | 47.6% | 11.4% | 0.307 to 0.340 | 281 s |
| no fixed capacitors, merged fingers | ss_hot | 3 | 591.7 | 1147 | 20.8% | 10.7% | 0.203 to 0.237 | 239 s |
| no fixed capacitors, merged fingers | ff_cold | 0 | 516.8 | 1096 | 50.9% | 12.5% | 0.323 to 0.370 | 294 s |
| present design, merged fingers | tt | 1 | 506.3 | 1040 | 47.3% | 11.4% | 0.303 to 0.339 | 34 s |
| present design, merged fingers | ss_hot | 2 | 509.2 | 1038 | 34.5% | 11.0% | 0.254 to 0.294 | 33 s |
| present design, merged fingers | ff_cold | 0 | 534.8 | 1125 | 50.1% | 12.3% | 0.317 to 0.363 | 38 s |

The rows of the present design come from `python -m bolster_ring.bench_vco --local CORNER --extracted`, and their CPU time was not compared with that of the earlier rows. The runs before the six merged rows simulated Magic's netlist of single fingers. With the fixed capacitors, the run at ff_cold exceeded the bench's 10 minutes after bands 0 to 5. Its band 0 at 0.63 V was read from that run's waveform with the bench's own timing windows. Magic's netlist cost the bench about four times the schematic's CPU, and the merged one costs about the same as the schematic. The bench keeps 30 minutes.

Kvco/f in range 3 is about 0.22 per volt at ss_hot, against 0.31 to 0.36 in range 1 on the schematic. The schematic gives the same low value in range 3 (0.23 per volt between 0.71 and 0.86 V in band 6, the bench's band 6 deck at ss_hot on the schematic with wire loads and fixed capacitors), so it belongs to the highest current range, which the slower drawn ring now needs at ss_hot. The duty bench on the extracted ring gives 51.36 to 52.58% over its 20 mismatch samples at tt (`signoff sim signoff/pll.toml duty --corner tt`). The loop, trim and model figures in the README are schematic and were not run again on the drawn ring.

## Failures met

### Top range short at ss_cold

At ss, -40 C, 1.71 V with high passives band 7 of range 3 reached only 941.8 MHz, because the enable and range switches in the copies' drain path put the copies into triode (pll_vco note, top range at ss_cold). xsw_en became an lvt PMOS of 80 um at 0.35 um, drawn as two rows of ten 4 um fingers in the bias row, the range switches grew from one to three 4 um fingers, and the range 2 and range 3 copies grew from 20 and 28 to 24 and 36 units of the control share and from 25 and 35 to 30 and 45 units of the fixed share. The range row became the widest, and the cell grew from 170 by 216 um to 186 by 221 um. The rows below it and the ring nodes' tracks did not move, and the ring bench rose by 8.5 to 9.6% at the three corners (table of extracted against schematic). With the new ring the oscillator bench takes range 2 at ss_hot, not range 3, and runs from 509.2 to 1038 MHz there (pll_vco note).

### Ring nodes on long tracks

The first floorplan kept each stage's four devices together and ordered the channel tracks by first use. n3, which wraps from stage 3 back to stage 1, carried 63 fF of wiring against 49 fF on ring, and each stage's drain stubs ran beside its source stubs up to tracks high in the channel. The ring reached only 925.6 MHz at ss_hot. The six inverter devices now stand together between the starving devices, the ring nodes take the lowest tracks with 1 um between them, and their tracks in the stage channel share one length. The wiring fell to 41 to 45 fF a node and fmax rose by 10 to 13%.

### Control amplifier rang on the extracted ring

The oscillator bench refused range 3, band 6 at ss_hot because the frequency fell by 0.57% within a timed window. After each vctrl step the extracted ring overshot by 0.9% and settled over about 8 ns, against 0.15% on the schematic. Removing the wiring capacitance of ra alone from the extracted netlist removed the overshoot, while removing that of the amplifier's mirror and tail nodes cut it to 0.3% and that of nbias, pbias and kc did nothing (scratch runs of the bench's band 6 deck). ra, the feedback node between the pass device and its resistor, carried 58 fF, because xa_r stood in the resistor row two channels away. The feedback resistors xa_r and xx_r now lie on their side beside their pass devices, and the amplifier devices are ordered by the nodes they share. ra fell to 40 fF and the overshoot to 0.35%, which the bench's 0.5% window accepts. A further cut would need a smaller pass device layout or compensation in the amplifier, which were not tried.

### Range with the fixed capacitors

With the layout alone, the ring kept 2% above range_high at ss_hot (1020 MHz in range 3), and at ff_cold range 0 reached only 943 MHz at vref_hi, so the search chose range 1, whose band 0 at 0.63 V runs at 651.6 MHz, above range_low's 600 MHz. The 2 um fixed MIM on each ring node adds about 9 fF of fixed capacitance, which now also comes from the wiring. The three fixed capacitors were removed from the schematic and the layout. fmax rose by 9.6 to 12.4% and the spread from band 0 to band 7 widened from 1.64 to 1.72 at ss_hot. ff_cold now runs in range 0. At ss_hot band 0 rose to 591.7 MHz, only 1.4% under range_low, because range 2 reaches 986 MHz at vref_hi there and just misses the search's 1000 MHz. A smaller current step between ranges 2 and 3 would ease that corner and was not tried.

A tighter placement of the bank (transistors 0.5 to 1 um from the capacitors) was tried and kept out, since the ring nodes' wiring did not fall (41.4, 42.4 and 46.0 fF).

### Oscillator bench too slow on the extracted ring

On Magic's netlist the oscillator bench took 832 to 1048 s of CPU a corner, against 206 to 263 s on the schematic, and at ff_cold it overran its 10 minutes. Magic extracts each of the 509 fingers as a device of its own, where the schematic has 108 instances with m=. The merged netlist described under the checks brought the bench back to 239 to 294 s with the same figures.

### DRC of the first draw

The first draw had 114 capm.11 markers, metal3 within 1.34 um of a MIM's capm (the top plate's islands), and 63 met3.6 markers, metal3 tracks of a single stub under 0.24 um2. The islands now sit 1.34 um above the capm, and every track is at least 1 um long.
