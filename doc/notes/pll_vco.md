# pll_vco design notes

The ring is three current-starved inverters. Each stage output carries a 3-bit bank of switched MIM capacitors (2.15, 3.2 and 4.7 um squares, about 1 : 2.1 : 4.4 in capacitance); band 0 connects all three and is the slowest. Each node first carried a fixed 2 um MIM as well, which was removed when the ring was drawn, because the wiring now gives that fixed capacitance (pll_vco layout note, range with the fixed capacitors). The starving current is the sum of two shares made from resistors of the same res_high_po type:

- the control share, vctrl forced across ra (about 12.4 kOhm) by a native-input amplifier and a PMOS pass device, copied once into the starving bias;
- the fixed share, a third of the supply forced across rx (about 10.7 kOhm) in the same way, copied at 2.55 times through a low-pass of 100 kOhm and 1 pF (gxf, about 1.6 MHz).

The reference current is therefore proportional to vctrl + 1.77 V·VDD/1.8, and the resistor's corner and temperature move both shares alike, so Kvco/f does not depend on them. Both copies are split into a base and range segments of 0.4, 0.6 and 0.9 of it, so range codes 0 to 3 give 1, 1.4, 2.0 and 2.9 times the range 0 current with the same Kvco/f. The copies' drains reach the starving diode through the range switches (standard-Vt PMOS, 12 um) and the enable switch xsw_en (lvt PMOS, 80 um at 0.35 um), which must leave the copies in saturation at the top of range 3. The fixed share's gate line does not carry vctrl, so its filter adds no pole to the loop.

The starving mirror's diode and the pbias sink are nfet_01v8_lvt, 1 um long, and carry about 0.4 of a stage's current. The stage starving devices are nfet_01v8_lvt at 0.5 um and pfet_01v8_lvt at 0.35 um, and the switching devices stay at 0.15 um for speed. Because the diode is twice as long as the stage devices, its width was set from the simulated stage current rather than from the ratio of sizes. The PMOS side is sized to centre the duty cycle at clk_out.

With en low the resistors and the copies' drains are cut off, the amplifier output stages lose their supplies, the third-of-supply divider is opened at both ends, the starving gates are clamped and the ring is parked. The gate lines ga, gx and gxf keep their charge, so at the sign-off corners the ring restarts near its old frequency. On a fast die at 125 C they leak towards the rails within a 100 us standby (Restart after standby, below).

## Measured figures

All figures are schematic, from `signoff sim signoff/pll.toml vco` and `signoff sim signoff/pll.toml duty --samples 0` at the three corners, on the ring that still had its fixed capacitors and the former range segments and switches. The drawn ring's figures are under the top range at ss_cold below, and the crossed corners are in the crossings document.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| chosen range | 0 | 1 | 0 |
| Kvco/f at 0.9 V·VDD/1.8, per volt | 0.361 to 0.389 | 0.312 to 0.364 | 0.356 to 0.380 |
| local slope against the 0.7 to 1.1 V chord | 0.990 to 1.029 | 0.983 to 1.036 | 0.986 to 1.030 |
| ring and V-to-I power at 1000 MHz | 1.96 mW | 1.82 mW | 2.61 mW |
| duty cycle at clk_out, band 4, range 1, mid control | 51.7% | 51.3% | 52.6% |

Over 20 mismatch samples at tt (the duty deck with signoff's sample seeds 1 to 20, run two at a time) the duty cycle runs from 50.55% to 53.33% (sigma 0.91%), and the frequency of that operating point spreads with a sigma of 2.8%. The duty cycle sits about 2% higher than before the noise redesign (49.4 to 50.5% at the three corners), probably because the NMOS diode is no longer the stage devices' length, which moves the NMOS stage current against the PMOS one. A narrower pbias sink would centre it again, which was not done.

The oscillator bench times each band of a range in a transient of its own, two bands at a time. Each band is swept over the control points in rising order after an untimed lead-in step one spacing below the first point, so the amplifier's residual error moves the curve along vctrl rather than bending it. A step waits 4 ns plus 30 ns per volt of its change in vctrl, and at least five whole periods are then timed. A window whose two halves differ by more than 0.5% in frequency is refused as unsettled. The waits come from scratch runs on the oscillator deck at ss_hot (schematic, the ring before the noise redesign): a 0.2 V rise of vctrl settled within 0.1% after 7.3 ns, a 0.8 V fall after 28 ns, and a band change left a tail of 0.1 to 0.3% that decayed over about 100 ns. The former bench ran each band on its own and waited a fixed 6 ns after every step, so on the model grid's 0.2 V steps it refused range 1, band 3 at ss_hot (frequency moved by 0.56% within the window).

A single transient for all bands of a range, with the band bits stepped between sweeps, was tried and dropped. It cost more CPU than separate runs, because the time step is set by the fastest band for the whole run and every band begins with the 0.8 V fall of vctrl. On the model grid (0.5 to 1.3 V·VDD/1.8 in 0.2 V steps, eight bands, present ring, schematic) band_curves took 379 s at tt in range 0 and 359 s at ss_hot in range 1, against 240 s and 183 s for the former per-band runs, which on this faster-settling ring also passed at ss_hot. The two agree within 0.2% in bands 0 to 3. In bands 4 to 7 the single transient reads 0.2 to 0.7% lower at both corners, by nearly the same amount at every point of a band, so Kvco/f moves by 0.1% or less. The offset matches the history dependence seen after band changes (band 7 visited twice in one run differed by 0.29%), and which of the two schemes is nearer a band held for a long time was not established. With one transient a band, run two at a time, the oscillator bench took 232 s of CPU at tt, 206 s at ss_hot and 263 s at ff_cold (`bench_vco --local`, schematic).

## Top range at ss_cold

At ss, -40 C, 1.71 V with high passives the drawn ring first reached only 941.8 MHz in band 7 of range 3 at 1.2 V·VDD/1.8 (ring bench, extracted), so N = 19 and 20 had no band there. Frequency rose much less than current over the ranges: 476.9, 626.2, 780.2 and 941.8 MHz in ranges 0 to 3 for currents of 1, 1.4, 1.9 and 2.6 (scratch runs of the ring bench's deck with the range and band codes changed, extracted). The enable switch xsw_en was a 16 um standard-Vt PMOS whose source sits on kc, about 1 V above its grounded gate, so it ran near saturation and dropped 0.49 V. The 4 um range switches dropped another 0.16 V. kc rose to 1.36 V and k3 to 1.52 V in range 3, leaving the copies 0.35 V and 0.19 V of source-drain voltage, in triode, against 0.56 V on the pass device.

xsw_en is now an lvt PMOS of 80 um at 0.35 um and the range switches are 12 um wide, and the range segments were raised from 0.5 and 0.7 to 0.6 and 0.9 of the base. kc falls to 1.03 V and k3 to 1.28 V at the same point, and band 7 of range 3 reaches 1095.0 MHz. The range switches stay standard-Vt, because lvt range switches (16 um at 0.35 um, with xsw_en unchanged) leaked enough segment current while off to lift band 0 of range 0 at ff, 125 C, 1.71 V with low passives from 547.9 to 583.6 MHz. The larger range 2 segment keeps range 2 chosen at ss_hot with 4.3% of count to spare (267 of 256). With the wider switches alone, range 2 ran at 986.2 MHz at vref_hi in a steady run there, so the choice against range 3, whose band 0 then ran at 609.6 MHz, would have rested on the 2 to 5% by which the search's count reads high. The unstarved ring (starving gates tied to the rails) runs at 2159 MHz at ss_cold in range 3, so the ring stays current-limited at about half of that.

The figures below are extracted, from the ring bench (`signoff run signoff/ring.toml` and `python -m bolster_ring.crossings`) and from scratch runs of its deck for every range (band 7 at vref_hi and at 1.2 V·VDD/1.8, band 0 at 0.6 V·VDD/1.8).

| corner | range 0 | range 1 | range 2 | range 3 |
|---|---|---|---|---|
| tt | 789.7, 815.2, 377.6 | 1012.7, 1041.8, 506.7 | 1276.0, 1307.3, 671.9 | 1561.4, 1592.4, 867.7 |
| ss_hot | 639.4, 659.7, below 300 | 814.9, 837.4, 384.8 | 1015.0, 1038.2, 509.4 | 1222.9, 1245.1, 651.6 |
| ff_cold | 1092.1, 1126.8, 535.5 | 1397.3, 1437.8, 722.1 | 1769.0, 1814.0, 965.5 | 2185.2, 2231.1, 1260.5 |
| ss_cold | 481.0, 498.9, below 300 | 636.0, 657.7, 298.6 | 833.1, 858.4, 404.9 | 1067.4, 1095.0, 541.8 |
| ff_hot_low_supply | 1100.1, 1128.4, 556.4 | 1336.3, 1366.7, 730.0 | 1592.7, 1622.2, 930.8 | 1844.0, 1870.4, 1137.5 |
| ss_hot_low_passives | 808.7, 831.5, 440.4 | 997.8, 1021.5, 572.2 | 1200.2, 1223.0, 724.9 | 1397.6, 1417.7, 884.3 |
| ff_cold_high_passives | 841.3, 870.4, 336.1 | 1100.9, 1136.2, 463.1 | 1430.8, 1472.0, 638.4 | 1823.3, 1868.6, 866.0 |

Each cell gives band 7 at vref_hi, band 7 at 1.2 V·VDD/1.8 and band 0 at 0.6 V·VDD/1.8, in MHz. Band 0 of range 0 at ss_hot and ss_cold is below the 300 MHz or so that the deck's 100 ns can time. The oscillator bench's range search reads 2 to 5% higher than these steady points in ranges 1 to 3 and within 0.3% in range 0.

The oscillator bench on the drawn ring (`python -m bolster_ring.bench_vco --local CORNER --extracted`) gives the following. Power is that of the ring and V-to-I near 1 GHz.

| corner | range | fmin (MHz) | fmax (MHz) | overlap | largest step | Kvco/f at 0.9 V·VDD/1.8 (per volt) | local slope against the chord | power near 1 GHz (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 506.3 | 1040 | 47.3% | 11.4% | 0.303 to 0.339 | 0.988 to 1.016 | 2.512 |
| ss_hot | 2 | 509.2 | 1038 | 34.5% | 11.0% | 0.254 to 0.294 | 0.974 to 1.059 | 2.438 |
| ff_cold | 0 | 534.8 | 1125 | 50.1% | 12.3% | 0.317 to 0.363 | 0.992 to 1.027 | 2.684 |

Before the change the search took range 3 at ss_hot (591.7 MHz in band 0, Kvco/f 0.203 to 0.237 per volt), and tt and ff_cold ran at 492.1 to 1015 and 516.8 to 1096 MHz. The duty deck on the drawn ring gives 50.19 to 53.42% over its 20 samples at tt, 50.30 to 53.35% at ss_hot and 50.14 to 53.83% at ff_cold (`signoff sim signoff/pll.toml duty`), against 51.36 to 52.58% at tt before. The switches sit in the copies' drain path and the starving mirror is unchanged. The model bench gives 7.25 ps of jitter at tt with 98.1% from the ring (`python -m bolster_ring.bench_model --local tt`, schematic, lock point at N = 20 in range 0, band 5 at 1.117 V), against the 7.26 ps in the ring phase-noise note. It was not run at the other corners. The standby bench reads 50.87 uW in standby and a restart error share of 0.050 at tt, and 45.23 uW and 0.109 at ss_hot (`python -m bolster_ring.bench_standby --local CORNER --extracted`), so the lvt enable switch adds no visible leakage.

## Corner spread after the noise redesign

The noise redesign widened the ring's spread over the crossed corners. At ff, 125 C, 1.71 V with low passives, band 0 at 0.6 V·VDD/1.8 in range 0 runs at 619.7 MHz, above the range row's 600 MHz, against 569.5 MHz before (`bench_vco --local ff_hot_low_supply`). At tt the same point moved from 418.4 to 409.6 MHz. At ss, -40 C, 1.71 V with high passives the search now needs range 3 (range 2 counts 250 of 256), and Kvco/f there falls to 0.285 to 0.311 per volt with local slopes of 0.92 to 1.08 of the chord.

The ratio of that point between ff_hot_low_supply and tt rose from 1.36 to 1.51. With the diode and sink at the stage devices' length (0.5 um, widths 10.5 and 9.1 um) it was 1.41 (single-point runs of the oscillator deck, range 0, schematic). About two thirds of the added spread therefore comes from the length mismatch between xnb_d and the stage starving devices, and the rest from the lvt stage devices. With those widths raised to 12.9 and 11.2 um for about the former frequency, the ratio was 1.43 (440.1 and 630.1 MHz), so band 0 at ff_hot_low_supply would stay under 600 MHz only with tt's point at 419 MHz or below, and the variant was not taken. Matching the lengths at 0.5 um gives up about three quarters of the diode's gate area and so raises its flicker, and stage devices of 1 um left the ring no longer current-limited (ring phase-noise note). The miss at ff_hot_low_supply is open.

## Restart after standby

Measured on the oscillator deck with en low for 1 us (scratch run, schematic): the first clk_out edge comes 4 to 7 ns after en rises, and the frequency is within 1% of its value before the standby after 20 ns at tt, 25 ns at ss_hot and 18 ns at ff, 125 C, 1.71 V. Most of that time is the charging of the PMOS starving gates from the clamped state. The held gate lines drift by about 1 mV/us at ss_hot and by 13 mV/us (ga) and 22 mV/us (gx) at ff, 125 C, 1.71 V, where leakage through the switched-off output stages dominates. A 100 us standby at 125 C therefore leaves the amplifiers to pull the gate lines back at wake. These runs were made on the ring before the noise redesign and were not repeated on the present one, whose gxf follows gx through the 100 kOhm filter. The standby bench now runs the whole entry, 100 us of standby and the exit on pll_top. It found gxf carrying gx's step and drift through that filter into a 100 ns tail after the exit, which led to the hold switch xx_hold described in the note on standby.

On a fast die at 125 C that case fails. After a 100 us standby the ring restarts far below its frequency, and the relock is much slower than at the sign-off corners. The standby bench at ff, 125 C, 1.71 V with low passives (`bench_standby --local ff_hot_low_supply --extracted` on 570faa9, scratch run, extracted ring) found ga 421 mV, gx 275 mV and gxf 286 mV higher at the end of the standby than half a cycle after the ring stopped, where the same bench at tt reads 1.2, 6.4 and 0.02 mV; vctrl moved by 0.37 mV. The ring then gave 53 rising clk_div edges in the 120 ns after its enable, where 1000 MHz gives 120, the first fb edge came 1.67 ns late, and the bench's model exit of the blocks without the detector stopped with fewer fb edges after the release than it needs. The same exit deck continued to 3 us from the state that each standby run left (scratch runs, 1208 and 1174 s of analysis time) gave errors of up to 9.1 ns, drove vctrl to 1.57 V, and stayed within 50 ps of its settled error 1.98 us after the ring's enable, against 0.32 us at tt by the same count. The relock row binds at the three sign-off corners, where it holds. The gate lines' leak at ff and 125 C is not repaired, and its path in the present ring was not traced.

## Supply collapse in standby

The first standby scheme cut a common supply line for the V-to-I. The line fell to ground in standby and carried ga and gx with it through the gate capacitances, to -0.14 V and -0.31 V at tt, where junctions clamped them. The first edge after a wake then came 25 ns late and the frequency settled after about 50 ns. The supply now stays on and the current paths are cut at the resistors and the copies' drains instead.

## Amplifier leakage into the held gate lines

With only the tails switched off, gx rose by 24 mV/us at tt in standby, fed by the output mirror device, whose gate floated near its threshold. Pulling the amplifiers' diode nodes to the rails was not enough at 125 C, and series isolation switches of 1 um length slowed the V-to-I loop to 15 ns of settling. The output stages' sources are now switched instead, which keeps the switches out of the signal path.

## Mirror load could not drive the pass device

The first control amplifier had a plain current-mirror load. Its output cannot fall below the input pair's tail node, about 0.25 V under vctrl, while the pass device needs about 0.7 V of gate drive at the top of the window. At tt, ra stopped following vctrl at 1.18 V for vctrl = 1.3 V, and at ss, 1.71 V, -40 C it reached only 1.03 V for 1.235 V. A symmetrical amplifier, whose output stage swings from rail to rail, replaced it.

## Offset of the follower-type fixed share

The fixed share first used a native NMOS follower inside a mirror-load amplifier. Its output sat about 0.4 V below the mirror's diode node, and the resulting systematic offset put rx 30 to 70 mV away from its reference, 6 to 13% of the fixed share, with a different value at every corner. A PMOS pass device like the control share's brings the output near the diode voltage, and the offset fell to 12 to 19 mV with the same sign at every corner.

## Open-loop pair was not linear

A source-degenerated native pair without feedback settled fast, but the natives' sources follow vctrl while their bulk stays at ground. The body effect and the tail devices' headroom gave a local slope of 1.29 of the chord at 0.5 V and 0.74 at 1.3 V at tt. It was dropped for the amplifier loop.

## Copies against the pass device

The pass device's drain sits at vctrl, so its source-drain voltage falls from 1.14 V to 0.57 V across the accepted window at 1.71 V, while the copies' drains stay near 0.85 V. With 0.5 um devices, channel-length modulation made the copied current superlinear (local slope 0.83 to 1.22 of the chord at tt), and the ring's Kvco/f rose to 0.44 to 0.53 per volt. Devices of 1 um still gave the ring a local slope of 1.16 of the chord at the top of the accepted window at ff, 125 C, 1.71 V. The pass device and its copies are now 1.5 um long and the pass device has 40 units, and the V-to-I's local slope at 1.2 V·VDD/1.8 is 1.08 at that crossing. A cascode on the pass device was tried and dropped, because 0.57 V is too little for two devices.

## Duty cycle

With equal PMOS and NMOS starving currents, clk_out ran at 53.0% at tt, 52.5% at ss_hot and 54.0% at ff_cold, with 50.5 to 54.6% over 20 mismatch samples. The ring itself is near 49% at vdd/2, but it swings only from 0.03 to 1.74 V and the buffer trips at about 0.82 V. Setting the PMOS side to 0.84 of the NMOS current centres clk_out, at 49.4 to 50.5% over the three corners in the present ring.

## First ring

The notes below describe the ring that this design replaced.

### V-to-I ran out of headroom at the top of the window

The first V-to-I sank its current directly from the PMOS diode that biases the starving devices. With nfet_01v8 and pfet_01v8 that diode sat near 0.55 V at typical, while the degenerated input's source reached about 0.8 V at vctrl = 1.3 V, so the input went into triode and the band tuned by only 9% over the window. The input was changed to an lvt NMOS, whose knee lies near 0.45 V, and it was given its own lvt PMOS diode at low current density.

### Resistor-referenced fixed current gave too much corner spread

The fixed share of the starving current was first set by a resistor from the PMOS diode to ground. That current follows 1/R and vdd, so at the range checkpoints the ring ran at about 0.75 of typical at ss_hot and 1.4 at ff_cold. It was replaced by a beta multiplier, whose current held within 2% over the three corners. Because the vctrl share still followed the resistor and the V-to-I's threshold, a band's span over the accepted window moved from 8% to 55% of the band over the crossings, which the note on band overlap records.

### Slow bias start-up

With 1 uA in the start-up load and long, wide gates in the beta multiplier, the starving bias overshot and took about 25 ns to settle after en. Shortening the mirrors brought it within 0.3% by 20 ns at every corner.
