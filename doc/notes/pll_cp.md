# pll_cp

## Branch weights lost to `mult`

The first netlist built the binary branches and the amplifier tails from unit devices with `mult=`. At tt the unit current read 8 uA instead of 4 uA and code 31 gave 39 uA instead of 124 uA, because the kit's subcircuits ignore `mult` (see the note on parallel copies of kit devices). Every multi-unit device is now one instance with `nf` fingers of the unit width, which reproduced 32 times the unit current exactly at tt, and the junction areas count the shared diffusion strips.

## Slow restart from standby

With the iref diode and the gate lines of the sources switched off by en, the pump took about 2 us to reach its current after en rose, because 4 uA had to charge roughly 12 pF of mirror gates. That is far too slow for a restart one reference cycle after a standby exit. The bias lines now stay biased whenever pll_bias runs, and en low opens all four steering switches and the two amplifier tail switches instead. This costs the pline generator's 4 uA in standby. The two tail lines described under the enable kick below add 1.9 uA at tt (3.4 uW), 1.6 uA at ss_hot and 2.3 uA at ff_cold, read as the supply current of the leakage deck with the pump off and no preset, schematic.

## Amplifier current limit

The replica amplifier is class A. Above about 0.75 V only its NMOS half conducts, so it can source or sink about 80 uA. When one half of the pump steers to the dump node for a long time (a static up-only or dn-only state at code 31, as in the pump bench), the dump node leaves vctrl. The pump currents into vctrl are not affected, but the dump node only tracks vctrl for pump pulses short enough for the 2 pF dump capacitor to carry. This is not fixed.

## Late dn steering

The first transistor loop settled with fb early at every corner, and the pump and detector bench traced it to the steering gates. The dn control switch was driven by a kit nor3_2, whose rising output passes three high-Vt PMOS in series, while its dump switch was turned off by an a21oi through two NMOS. In the detector and pump bench at tt (vctrl 0.9 V, code 31) the dn control gate crossed vdd/2 about 180 ps after dn, against 73 ps for the up control gate after up, and nsum fell in the gap before the control switch took the current. At the loop's lock point (0.79 V, code 29) the dn half delivered 403 ps of on-time against 493 ps for up, and its short pulses were not fully on, so the loop had to lead with fb to balance the charge. The causes and the loop figures are given in the note on static phase.

Each switch gate is now two stages from the detector outputs, and the dn half mirrors the up half with NMOS and PMOS swapped: upb drives an inverter and a NAND2 with loop_en for the up control switch, up drives a NAND2 with sel_loop and a NAND2 with en for the up dump switch, and dn, dnb drive the NOR2 mirror images. The static inputs (loop_en, sel_loop, en and their complements) sit at the supply end of each stack. Every series stack is 4 um wide against a single device of the other type, so that a stack and the opposite single device switch alike over process. The dn input inverter is skewed (0.42 um NMOS, 2 um PMOS) so that the dn on-time matches up at tt. The decode, the enables and the preset behaviour are unchanged, and the preset bench at tt reads the same C2 errors as before (-1.17, 0.74 and -2.91 mV).

## Up and dn currents against vctrl

The DC currents are measured by `bolster_ring.pump.pump_currents` (benches/cp_dc.sp, one pump held in up and one in dn, each fed by its own pll_bias). The mismatch below is (I_up - I_dn) over their mean, schematic, run after the guard and start-charge changes described below. Neither those changes nor the steering change moves it by more than 0.04 points.

| vctrl (V) | tt, code 29 | ss_hot, code 50 | ff_cold, code 21 |
|---|---|---|---|
| 0.5 | +1.42% | +1.45% | +1.79% |
| 0.6 | +0.88% | +0.96% | +1.19% |
| 0.7 | +0.40% | +0.57% | +0.63% |
| 0.8 | -0.01% | +0.26% | +0.11% |
| 0.9 | -0.32% | +0.03% | -0.36% |
| 1.0 | -0.52% | -0.14% | -0.71% |
| 1.1 | -0.68% | -0.35% | -0.90% |
| 1.2 | -0.88% | -0.63% | -1.09% |
| 1.3 | -1.15% | -1.07% | -1.32% |

The up currents at those codes are 116.1 to 116.5 uA at tt, 159.3 to 160.4 uA at ss_hot and 105.3 to 105.6 uA at ff_cold over the accepted window.

With the cascodes and drain-matched mirrors described below, the same function reads as follows (schematic, `bolster_ring.pump.pump_currents` on a corner from `bolster_ring.corner.local`).

| vctrl (V) | tt, code 29 | ss_hot, code 50 | ff_cold, code 21 |
|---|---|---|---|
| 0.5 | -0.02% | -0.27% | +0.48% |
| 0.6 | -0.07% | -0.48% | +0.44% |
| 0.7 | -0.09% | -0.57% | +0.42% |
| 0.8 | -0.11% | -0.62% | +0.41% |
| 0.9 | -0.11% | -0.66% | +0.40% |
| 1.0 | -0.12% | -0.70% | +0.39% |
| 1.1 | -0.13% | -0.77% | +0.39% |
| 1.2 | -0.15% | -0.97% | +0.38% |
| 1.3 | -0.19% | -1.93% | +0.37% |

The up currents are 115.8 to 115.9 uA at tt, 155.0 to 157.1 uA at ss_hot and 105.5 uA at ff_cold. At ss_hot 1.3 V lies above the accepted window (1.235 V at 1.71 V), and there the PMOS cascode is in triode.

At code 63 over the accepted window (0.5 to 1.3 V·VDD/1.8, same function and corners) the mismatch reads -0.55 to -1.44% at tt (246.3 to 247.9 uA up), +0.20 to -1.89% at ss_hot (193.4 to 195.7 uA) and -0.01 to -0.53% at ff_cold (311.2 to 312.4 uA), and at code 24 within ±0.8% at every corner. The pump bench cp.sp cannot judge code 63: its static up-only and dn-only phases exceed the replica amplifier's current (see amplifier current limit), the dump node falls to about 0.1 V and rises to 1.6 V, and the pump before the change read -5.8 to -9.0% at ss_hot there as well.

## Enable kick

With cp_en low the steering switches were open while the sources stayed biased, so psum rose to vdd, nsum fell to ground and every source sat in deep triode with its full channel. When cp_en rose, the drains moved to their working points, the channels pinched off and their charge went onto the bit gates and from there onto pline and the iref line, which only the 4 uA diodes restore. The amplifier tails, switched by the same edge, pulled the same lines. The pump therefore ran at up to 2.6 times its current after every loop release and standby exit.

Two changes remove the kick, and a larger dump capacitor trims what is left. The amplifier tails now hang on lines of their own (namp and pamp), made by a stack of four unit devices on each pump line that carries a quarter of the unit current at the same gate voltage, so the tails' start leaves the pump lines alone. Each bit's gate carries a MOS capacitor (0.29 of the sink's width on ngate, 0.25 of the source's on pgate, at the same length) whose source and drain are driven by inverters from en. While en is low its channel is off, and when en rises it inverts and takes back about the charge that the sources release as they leave triode. Because each bit has its own capacitor, the match holds at every code. The dump capacitor was also raised from 2 to 4 pF, which brought the up current at 10 ns at 2·vdd/3 from 0.918 to 0.956 at tt and from 0.941 to 0.951 at ff_cold (see below).

The enable bench (benches/cp_enable.sp, code 31, schematic) reads the current through each dump switch, averaged over 2 ns at 10 ns, 10 ns at 100 ns and 20 ns at 1 us, against its average from 2.9 to 3.1 us after the edge. Each current is averaged because trap integration rings by about 1% between time points on these device currents.

| vctrl | time after cp_en | tt up | tt dn | ss_hot up | ss_hot dn | ff_cold up | ff_cold dn |
|---|---|---|---|---|---|---|---|
| vdd/2, before | 10 ns | 1.712 | 2.305 | 1.828 | 2.559 | 1.676 | 2.248 |
| vdd/2, before | 100 ns | 1.706 | 1.696 | 1.718 | 1.869 | 1.694 | 1.562 |
| vdd/2, before | 1 us | 1.011 | 1.002 | 1.055 | 1.017 | 1.002 | 1.000 |
| vdd/2 | 10 ns | 0.994 | 1.000 | 0.998 | 1.003 | 0.987 | 1.019 |
| vdd/2 | 100 ns | 1.000 | 1.005 | 1.002 | 1.009 | 1.000 | 1.003 |
| vdd/2 | 1 us | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| vdd/3 | 10 ns | 0.993 | 0.994 | 0.996 | 1.008 | 0.993 | 0.983 |
| vdd/3 | 100 ns | 0.993 | 0.989 | 0.998 | 0.994 | 0.989 | 0.987 |
| 2·vdd/3 | 10 ns | 0.956 | 1.018 | 0.977 | 1.017 | 0.951 | 1.017 |
| 2·vdd/3 | 100 ns | 0.997 | 1.008 | 0.996 | 1.011 | 0.999 | 1.007 |

Every row after the change reads between 0.999 and 1.001 at 1 us. vdd/3 and 2·vdd/3 are the ends of the accepted lock window. At code 63 (tt, vdd/2) the currents read 0.989 and 0.993 at 10 ns and 0.992 and 1.002 at 100 ns. The same bench at vdd/2 on the four crossings (ss_cold, ff_hot_low_supply, ss_hot_low_passives, ff_cold_high_passives) reads 0.962 to 1.021 at 10 ns and 0.988 to 1.006 at 100 ns.

What remains at 10 ns is the dump node, not the mirrors. psum and nsum start from the rails (see the leakage section below) and reach their working points by drawing charge from the dump node, which the amplifier then restores. The draw cancels near vdd/2 and grows towards the ends of the window, so the up current reads 4.9% low at 10 ns at 2·vdd/3 at ff_cold. At the smallest codes the same charge is a larger share: code 1 at tt reads 1.218 (up) and 0.864 (dn) at 10 ns, which is 0.9 uA and 0.5 uA, and code 5 at ff_cold reads 0.972 and 1.120. From 100 ns on every code reads within 1.3%.

## Leakage on vctrl in standby

`bolster_ring.pump.leakage` (benches/vctrl_leak.sp) holds vctrl and reads the net current into it from pll_cp, pll_lf and the gated ring's V-to-I, with the pump off and no preset. Positive current raises vctrl. Before the change it read as follows (schematic).

| corner | 0.6 V | 0.9 V | 1.2 V | 0.9 V, pump enabled |
|---|---|---|---|---|
| tt | +0.24 nA | +0.09 nA | +0.03 nA | 0.00 nA |
| ss_hot | +8.0 nA | +5.0 nA | +3.0 nA | +0.13 nA |
| ff_cold | +0.03 nA | +0.01 nA | 0.00 nA | 0.00 nA |
| ss_cold | 0.00 nA | 0.00 nA | -0.01 nA | 0.00 nA |
| ff_hot_low_supply | +346 nA | +188 nA | +115 nA | +0.13 nA |
| ss_hot_low_passives | +8.0 nA | +5.0 nA | +3.0 nA | +0.13 nA |
| ff_cold_high_passives | +0.03 nA | +0.01 nA | 0.00 nA | 0.00 nA |

Nearly all of it was the subthreshold current of the up control switch, whose source psum was pulled to vdd by the biased sources while its gate was at vdd (6.8 nA of the 6.9 nA at ss_hot and 0.7 V). Over a 100 us standby that moves vctrl by 12 to 19 mV at ss_hot and by 0.3 to 0.8 V at ff_hot_low_supply.

A guard switch (xmup_guard, xmdn_guard) was placed between the sources and psum or nsum, opening with en. The cascodes described under charge into the real filter have since taken its place and do its job in standby. While en is low, psum is parked at ground and nsum at vdd by minimum devices, so each control switch sees its gate beyond its source by the whole distance from vctrl to the rail, and its subthreshold current vanishes. The guards are wide enough (80 um PMOS, 40 um NMOS) that the sources keep their compliance over the control window, and the currents in the table above did not move. Because the sources now carry no current and no drain path in standby, their drains still go to the rails, which is why the start charge described above is needed.

After the change, same function and deck, schematic:

| corner | 0.6 V | 0.9 V | 1.2 V | 0.9 V, pump enabled |
|---|---|---|---|---|
| tt | +0.004 nA | 0.000 nA | -0.004 nA | 0.000 nA |
| ss_hot | +0.129 nA | +0.125 nA | +0.121 nA | +0.125 nA |
| ff_cold | +0.005 nA | +0.001 nA | -0.004 nA | +0.001 nA |
| ss_cold | +0.004 nA | -0.001 nA | -0.005 nA | -0.001 nA |
| ff_hot_low_supply | +0.129 nA | +0.125 nA | +0.107 nA | +0.125 nA |
| ss_hot_low_passives | +0.129 nA | +0.125 nA | +0.121 nA | +0.125 nA |
| ff_cold_high_passives | +0.005 nA | +0.001 nA | -0.004 nA | +0.001 nA |

The 0.13 nA that is left at 125 C is the same with the pump enabled and does not depend on the pump's state. Over a 100 us standby it moves vctrl by about 0.3 mV.

## Run time of pump_currents

`bolster_ring.pump.pump_currents` solves one operating point for each code and vctrl point, and every one of them falls back to dynamic gmin stepping, which costs about 1.5 s of CPU each (104 s for 4 codes and 17 points at tt, run outside sign-off, schematic). A `.dc` sweep of vctrl for each code was tried in its place and took the same 104 s with the same currents, because Newton fails from the previous point as well and every point again steps gmin. The cause lies in pll_bias: a deck with pll_bias alone steps gmin at each of nine sweep points, and with its four start-up devices removed it steps at none (the beta multiplier then sits at zero current, so that copy served only to find the cause). pump_currents therefore keeps one operating point a point until the start-up branch of pll_bias converges from a neighbouring solution.

## Up and dn match at ss_cold

The pump bench (benches/cp.sp, code 31, vctrl 0.9 V, schematic) reads up 2.2% below dn at ss_cold (105.7 against 108.1 uA), outside the 2% that the crossing check holds, against -0.31% at tt. At 0.855 V, the middle of the window at 1.71 V, it reads -2.18%. The device currents of the same bench give the share of each mirror. The figures are the copy's current against the current it copies, per unit of width.

| mirror | tt | ss_cold | drains, ss_cold (V) |
|---|---|---|---|
| pline generator (xmpline_gen) against the iref diode | -0.07% | -1.52% | 0.46 against 0.70 |
| bit 4 source against the pline diode | -0.77% | -1.10% | source-drain 0.47 against 1.25 |
| bit 4 sink against the iref diode | +0.64% | +0.81% | 0.70 against 0.70 |

Most of the change is in the pline generator. At the cold slow corner the pline diode takes 1.25 V of the 1.71 V supply and leaves its NMOS generator only 0.46 V of drain, while the iref diode that the generator copies sits at 0.70 V. Over that difference the 4 um long generator loses 1.5% to drain conductance. The PMOS sources lose a further 0.3 points for the same reason. The 1% narrow pline diode centres the match at tt and cannot cover a drain difference that moves with the thresholds.

No small change mends it. A longer generator alone would no longer match the iref diode, and the iref diode is shared with the sinks. The repair is a drain-matched (low-voltage cascode) generator and PMOS mirror, described under drain-matched mirrors below, after which ss_cold reads -1.78%. At the detector's 712 ps reset overlap at ss_cold the 2.2% corresponds to about 16 ps of static phase, an estimate from the two bench figures.

## Preset drive at ss_cold

Once pll_bias started at ss_cold, the preset bench there read C2 errors of -5.15 mV (mid) and -15.14 mV (hi) after 3 us, and the hi preset never came within 5 mV. While C2 charged, vctrl trailed the dump node by up to 0.12 V, because the drive switch (xmdrive_n, xmdrive_p) lost both halves in the middle of the window. With its gate at 1.71 V the NMOS has about 0.7 V of drive above a source near 1 V, and the standard PMOS needs about 1.2 V of gate drive at the cold slow corner. A deck with the two drive devices alone gave these resistances from dump to vctrl (operating points, schematic, in ohms).

| drive pair | 0.8 V | 0.9 V | 1.0 V | 1.05 V | 1.14 V |
|---|---|---|---|---|---|
| standard 40/0.15 PMOS, ss_cold | 691 | 6133 | 9293 | 3510 | 817 |
| low-Vt 40/0.35 PMOS, ss_cold | 516 | 601 | 362 | 295 | 222 |
| standard 40/0.15 PMOS, tt | 160 | 329 | 528 | 453 | 290 |
| low-Vt 40/0.35 PMOS, tt | 125 | 184 | 231 | 226 | 197 |

xmdrive_p is now a low-Vt PMOS of 40/0.35 um, the shortest length of that device. The preset bench before and after the change reads as follows (C2 errors after 3 us and the step of vctrl at the release, in mV, schematic).

| corner | mid, before | mid, after | lo, before | lo, after | hi, before | hi, after | release step, before | release step, after |
|---|---|---|---|---|---|---|---|---|
| tt | -1.155 | -1.102 | 0.743 | 0.742 | -2.969 | -2.926 | 0.31 | 0.48 |
| ss_hot | -3.934 | -3.741 | 1.899 | 1.889 | -3.740 | -3.683 | -1.58 | -1.41 |
| ff_cold | -0.832 | -0.830 | 0.264 | 0.264 | -3.013 | -3.006 | 0.80 | 0.99 |
| ss_cold | -5.150 | -3.920 | 3.406 | 3.416 | -15.14 | -5.290 | -5.98 | -0.53 |
| ff_hot_low_supply | -0.078 | -0.076 | 0.773 | 0.772 | -1.770 | -1.772 | 0.41 | 0.68 |
| ss_hot_low_passives | -0.111 | -0.098 | 0.796 | 0.794 | -1.748 | -1.745 | 0.38 | 0.54 |
| ff_cold_high_passives | -3.089 | -3.032 | 0.997 | 0.996 | -4.163 | -4.018 | -0.56 | -0.30 |

The larger channel adds 0.16 to 0.27 mV to the release step. At ss_cold the step shrinks, because C2 now stands close to vctrl when the drive opens. The net leakage into vctrl with the pump off (the leakage deck above) now reads -0.112 to -0.121 nA at ss_hot and -0.112 to -0.136 nA at ff_hot_low_supply over 0.6 to 1.2 V, where it read +0.107 to +0.129 nA before. Its size is unchanged, and tt and ff_cold read within 0.005 nA of zero as before. In the standby bench at ss_hot (drawn ring, `--local ss_hot --extracted`) vctrl now droops by -0.79 mV over 100 us, of which -0.41 mV is the leakage share, where the CI run before the change read -0.26 mV in all. The model bench's relock at ss_hot, which takes the measured leakage, stays at 1.10 us. The pump bench reads the same up and dn currents as before at tt and ff_cold, and a dn current 0.016% lower at ss_hot. At ff_hot_low_supply its dn current reads 0.6% lower (128.6 against 129.4 uA), because during the bench's long dn-only phase the dump node rises to 1.58 V (see the amplifier current limit above), which leaves the off low-Vt device only 0.13 V of reverse gate drive, and it passes 0.86 uA into vctrl. Pump pulses in the loop are short enough for the dump node to stay near vctrl, where the device is held off by the whole distance from vctrl to vdd.

The hi preset at ss_cold still misses by 0.29 mV (-5.29 mV). Of that, -4.10 mV is the replica amplifier's offset (dump against ain at 8.9 us, preset bench) and the rest is C2 still settling through R2. At tt the same offset is -2.56 mV. The amplifier's PMOS load diode takes 1.25 V of the 1.71 V supply at ss_cold, so the input device on the diode side works with 0.21 V of drain against 0.79 V on the output side (0.31 V against 0.77 V at tt), and the mirror copies less current into dump. This is the loss of headroom that the pump mirrors show above. The repair is described under preset amplifier below, after which the hi preset at ss_cold reads -2.61 mV.

## Charge into the real filter

With vctrl free on pll_lf, only about 0.78 of a pump pulse's charge reached the filter. The steered nodes psum and nsum carried the drains of the source and sink arrays and the guard switches (80 um PMOS, 40 um NMOS), a few hundred fF against C3's 0.9 to 1.1 pF. During a pulse they rode up with vctrl's spike, and when the half steered back they handed that charge to the dump node, not to the filter. The pump benches held vctrl with a source, so none of them saw it.

The pump charge bench (benches/pump_charge.sp) measures it. pll_pfd, pll_cp, pll_bias and pll_lf are connected as in pll_top with its wire loads, and fb comes through a copy of the divider's output stage. After two aligned reference cycles, fb is late by 0.2, 0.7 and 2 ns in three separate cycles, each followed by an aligned one. The charge through the pump's vctrl pin over each late cycle and the next, less that of the two aligned cycles, is taken with vctrl free on the filter (C2 and vctrl start at 1.1·VDD/1.8) and again with vctrl held at that voltage. The bench writes `charge CODE WIDTH_PS Q_FREE_FC Q_HELD_FC` to pump_charge.txt and prints the least free-over-held share of each width over the codes (share_200p, share_700p, share_2n) and the least of all (share). It runs at reltol 1e-4, because at the looser default the 0.2 ns charges moved by up to 1 fC. One code takes about 12 s.

The figures below are schematic, from benches/pump_charge.sp with its code list set to 24, 35, 41, 58 and 63, run through `bolster_ring.corner.local` and `spice.run`. At tt the same deck with its own codes reads share 0.829 through `signoff sim signoff/pll.toml pump_charge --corner tt --schematic`. The pump before the change was run from its own netlist in the same deck. Each cell is free over held.

| corner | code | 0.2 ns, before | 0.7 ns, before | 2 ns, before | 0.2 ns, after | 0.7 ns, after | 2 ns, after |
|---|---|---|---|---|---|---|---|
| tt | 24 | 0.801 | 0.785 | 0.785 | 0.962 | 0.963 | 0.963 |
| tt | 41 | 0.803 | 0.788 | 0.780 | 0.962 | 0.958 | 0.931 |
| tt | 58 | 0.805 | 0.788 | 0.765 | 0.955 | 0.940 | 0.855 |
| tt | 63 | 0.805 | 0.787 | 0.758 | 0.952 | 0.932 | 0.829 |
| ss_hot | 24 | 0.785 | 0.782 | 0.785 | 0.963 | 0.963 | 0.962 |
| ss_hot | 41 | 0.787 | 0.786 | 0.782 | 0.959 | 0.955 | 0.933 |
| ss_hot | 58 | 0.787 | 0.785 | 0.771 | 0.949 | 0.935 | 0.867 |
| ss_hot | 63 | 0.790 | 0.785 | 0.766 | 0.946 | 0.926 | 0.843 |
| ff_cold | 24 | 0.780 | 0.763 | 0.768 | 0.955 | 0.957 | 0.958 |
| ff_cold | 35 | 0.784 | 0.765 | 0.764 | 0.956 | 0.955 | 0.936 |
| ff_cold | 58 | 0.790 | 0.767 | 0.744 | 0.949 | 0.933 | 0.822 |
| ff_cold | 63 | 0.790 | 0.766 | 0.734 | 0.949 | 0.924 | 0.792 |

Before the change the tt row at code 41 reads 27.9 against 34.8 fC, 91.1 against 115.6 fC and 255.0 against 327.0 fC, which reproduces the 0.80, 0.78 and 0.78 that first showed the loss.

A cascode (xmup_cascode, 56/0.5 um PMOS, and xmdn_cascode, 17/0.5 um NMOS) now sits between each array and its two steering switches in place of the guard, so psum and nsum carry only the cascode drain and the switches. The widths were cut from a first 80 and 24 um to keep the steered nodes small, because each 30 fF on psum and nsum costs about 1.5 points of share (tt, code 41). A cascode length of 0.25 um read 2 to 3 points lower at tt and code 24, because more of the array's drain charge came through the shorter device. The gates run from two lines, vcasp and vcasn. Each line is a diode of the cascode's own type and length on a quarter of the unit current, in series with a res_high_po resistor (427 kOhm for vcasp, 335 kOhm for vcasn) of the same type and width as pll_bias's r_ref. The diode follows the cascode's gate-source voltage over process and temperature, and the resistor's drop is a fixed share of the supply, because r_ref sets iref from vref_mid. A line made of a long diode alone (0.42/8 um PMOS) left the PMOS cascode with no saturation margin at ss_hot and 0.9 V while the source array had 0.2 V. The lines are fed from iref and pamp, which do not pass through a cascode, so they start with the bias alone. With en low the cascode gates are switched to the rails and psum and nsum are parked as before, so the control switches are still held off with reverse gate drive in standby.

The 0.2 ns pulses now read 0.946 to 0.963 at every corner and code from 24 to 63, and the 0.7 ns pulses 0.924 to 0.963. The longer pulses at the high codes fall short, and the row pump_charge (0.95 for every width and code) is not met: the bench reads share 0.829 at tt, 0.843 at ss_hot and 0.792 at ff_cold, all at 2 ns and code 63, and 0.694 to 0.919 at the crossings. A 2 ns pulse at code 63 carries 390 to 625 fC, which lifts vctrl by 0.35 to 0.6 V above its start on C3 before R2 passes it to C2 (from 1.10 to 1.48 V at tt and code 63). That leaves the up half 0.32 V or less, so the PMOS cascode falls into triode and psum again carries the source array's drain. Started from 0.8·VDD/1.8 in place of 1.1·VDD/1.8, the same bench reads 0.961, 0.966 and 0.962 at code 63 and 0.961, 0.966 and 0.968 at code 58 (tt), so the loss at the long pulses is headroom, not steering. The pump before the change lost the same 5 to 6 points between its 0.2 and 2 ns shares at code 63. Up switches of 20 um in place of 12 um with a 380 kOhm vcasp resistor, which lower the drop above the cascode, raised code 63 at tt only to 0.954, 0.944 and 0.874 and were not kept. A further gain needs more headroom above the window or a C3 large enough to keep the spike inside it.

A larger C3 was tried next, with xc3 of pll_lf drawn 30 by 30 um in place of 19.85 by 19.85 um (about 1 pF more) in a copy of the netlist, codes 41, 58 and 63. The bench then read 0.966, 0.964 and 0.938 at 0.2, 0.7 and 2 ns at tt, 0.961, 0.957 and 0.932 at ss_hot and 0.967, 0.965 and 0.931 at ff_cold, each the least over the three codes and each at code 63 for 2 ns. The spike is smaller, but the row is still missed at 2 ns. The sampled model at N = 20 on the logic bench's parameter sets of the schematic ring, as they stood before this change, gave 4 to 8 degrees less phase margin and 4 to 8% less bandwidth for the same current with 1 pF more on C3, which the trim would make up with 4 to 8% more code where the slow corner already uses codes near 60. pll_lf was therefore left as it was. The four attempts (cascodes of 80/24 and 56/17 um, a cascode length of 0.25 um, 20 um up switches with a 380 kOhm vcasp resistor, and C3 of about 2 pF) leave the 2 ns pulses at the high codes from the top preset short of 0.95, and the row stays in signoff/pending with its best figure. At the lock points that the trim picks, the model bench on the present ring and range target (`make chip-cases`, extracted ring) reads 0.954 to 0.974 at 0.2 ns and 0.955 to 0.976 at 0.7 ns at every code it measures, and 0.915 to 0.976 at 2 ns, the least at ss_hot and code 58. The model takes those figures against the pulse width.

## Drain-matched mirrors

The iref diode, the pline generator and the pline diode each sit under a cascode of their own (xmiref_cascode, xmpline_gen_cascode, xmpline_cascode) on the vcasn and vcasp lines, so every copy works with nearly the same drain voltage as the device it copies. The pline diode is now the full 12 um. The NMOS reference cascodes are 0.7 um wide, the array cascode's density near code 31. At 0.42 um (the density at code 40, and the narrowest bin) iref_src sat 55 mV below nsum_src at ss_hot, and the sinks read 1.9% above their reference. The mirror ratios at code 31 and vctrl 0.9 V (device currents per unit of width, operating point, schematic) are as follows.

| mirror | tt | ss_hot | ss_cold | drains, ss_cold (V) |
|---|---|---|---|---|
| pline generator against the iref diode | -0.00% | +0.03% | -0.08% | 0.325 against 0.333 |
| bit 4 source against the pline diode | -0.17% | +0.03% | -0.05% | source-drain 0.200 against 0.219 |
| bit 4 sink against the iref diode | -0.05% | +0.64% | +0.85% | 0.338 against 0.333 |

The generator, which read -1.52% at ss_cold with its drain 0.24 V below the iref diode's, now matches within 0.1% at every corner. The pump bench (benches/cp.sp, code 31, vctrl 0.9 V, schematic) reads as follows.

| corner | i_up (uA) | i_dn (uA) | mismatch | up_margin_mv | dn_margin_mv | standby current (uA) | idle power (uW) |
|---|---|---|---|---|---|---|---|
| tt | 123.8 | 124.0 | -0.15% | 115 | 172 | 7.99 | 522 |
| ss_hot | 98.3 | 99.0 | -0.70% | 103 | 112 | 6.35 | 398 |
| ff_cold | 155.4 | 154.9 | +0.35% | 131 | 230 | 10.15 | 685 |
| ss_cold | 107.1 | 108.2 | -1.08% | 88 | 244 | | |
| ff_hot_low_supply | 127.5 | 128.1 | -0.47% | 101 | 61 | | |
| ss_hot_low_passives | 131.3 | 132.2 | -0.72% | 88 | 80 | | |
| ff_cold_high_passives | 116.4 | 115.9 | +0.40% | 145 | 261 | | |

The sign-off corners come from the deck run through `bolster_ring.corner.local`, the crossings from `python -m bolster_ring.crossings --dir build/runs/crossings --jobs 2`. The margins are now those of the bit 4 source and sink under the cascodes (vds to psum_src and nsum_src, less vdsat). Before the change the same bench read standby currents of 5.87, 4.86 and 7.33 uA and idle powers of 386, 307 and 491 uW at tt, ss_hot and ff_cold. The standby current gains the two quarter-unit cascode lines, which adds 3.8 uW at tt. The idle power gains 136 uW at tt, because the replica amplifier's PMOS pair is now low-Vt and runs its full tail current over the whole window (see below).

## Preset amplifier

The hi preset missed at ss_cold because the NMOS pair's input devices worked at very different drains: the diode side under the PMOS load diode, which took 1.25 V of the 1.71 V supply, and the output side at dump. Both input devices now sit under low-Vt NMOS cascodes (xmamp_ncas_in, xmamp_ncas_fb, 40/0.5 um) whose gates are on ain, so both drains sit at ain less one cascode gate-source voltage whatever the load takes. The PMOS load diode and mirror are low-Vt, so that the diode side keeps room for its cascode at vref_hi at ss_cold, and the mirror is 1% wide in place of 2% to centre the offsets. The low-Vt load alone left the hi preset fixed but moved the lo preset at ss_cold to +6.2 mV, because there both pairs were starved: the PMOS pair's tail had no headroom with a standard-Vt pair at vref_lo at 1.71 V. The PMOS pair (xmamp_pin, xmamp_pfb) is therefore low-Vt as well.

The preset bench (C2 errors after 3 us and the amplifier offset, dump against ain just before each phase ends, in mV, schematic, benches/preset.sp through `bolster_ring.corner.local` with three more measures of v(xdut.dump) - v(xdut.ain) at 2.9, 5.9 and 8.9 us) reads as follows.

| corner | mid, before | lo, before | hi, before | mid, after | lo, after | hi, after | offset mid, lo, hi, after | release step, after |
|---|---|---|---|---|---|---|---|---|
| tt | -1.10 | +0.74 | -2.94 | -0.70 | +1.45 | -2.47 | -0.44, +1.29, -2.23 | +0.40 |
| ss_hot | -3.73 | +1.89 | -3.68 | -2.62 | +2.46 | -3.43 | -0.47, +1.69, -2.25 | -0.67 |
| ff_cold | -0.84 | +0.26 | -3.02 | -0.66 | +1.14 | -2.41 | -0.65, +1.18, -2.42 | +0.56 |
| ss_cold | -3.89 | +3.39 | -5.31 | -1.30 | +1.82 | -2.61 | -0.71, +1.30, -1.43 | -0.44 |
| ff_hot_low_supply | -0.08 | +0.77 | -1.77 | +0.23 | +1.77 | -1.85 | +0.27, +1.79, -1.75 | +0.95 |
| ss_hot_low_passives | -0.10 | +0.79 | -1.75 | -0.06 | +1.56 | -1.79 | -0.02, +1.55, -1.85 | +0.71 |
| ff_cold_high_passives | -3.03 | +1.00 | -4.02 | -2.05 | +1.58 | -3.46 | -0.89, +1.21, -2.75 | -0.29 |

The amplifier offset at vref_hi at ss_cold moved from -4.13 to -1.43 mV, and every preset holds within 3.5 mV at every corner.

## Enable kick after the cascodes

The cascode gates leave the rails when en rises and take their charge from vcasp and vcasn, and the sources now leave triode towards a drain about 0.25 V from their rail instead of vctrl, so they release less channel charge than the start-charge capacitors were sized for. With the first cascode lines and no other change the currents read 0.85 to 0.95 of their final value at 10 ns and 0.93 to 0.96 at 100 ns, and with the start-charge capacitors at half size the currents overshot by 30 to 50%. The start-charge capacitors are now 0.93 of their former size, and each cascode line has a MIM capacitor to the enable edge of the opposite sign (xcstart_p, 6 by 6 um from vcasp to park, xcstart_n, 3.5 by 3.5 um from vcasn to run), which returns about the gate charge. cp_enable.sp at code 31, schematic (through `bolster_ring.corner.local`, vctrl set in a copy of the deck):

| vctrl | time after cp_en | tt up | tt dn | ss_hot up | ss_hot dn | ff_cold up | ff_cold dn |
|---|---|---|---|---|---|---|---|
| vdd/2 | 10 ns | 0.996 | 1.014 | 1.008 | 1.018 | 0.990 | 1.007 |
| vdd/2 | 100 ns | 1.005 | 1.017 | 1.011 | 1.025 | 1.002 | 1.012 |
| vdd/2 | 1 us | 0.996 | 0.996 | 0.997 | 0.994 | 0.998 | 0.998 |
| vdd/3 | 10 ns | 0.997 | 1.016 | 1.008 | 1.020 | 0.989 | 1.005 |
| vdd/3 | 100 ns | 1.006 | 1.018 | 1.011 | 1.025 | 1.003 | 1.013 |
| 2·vdd/3 | 10 ns | 0.991 | 1.011 | 1.006 | 1.020 | 0.984 | 1.006 |
| 2·vdd/3 | 100 ns | 1.001 | 1.008 | 1.007 | 1.014 | 0.998 | 1.004 |

The pump before the cascodes read 0.987 to 1.019 at 10 ns and 1.000 to 1.009 at 100 ns at vdd/2. The dn half now runs up to 2.5% high at 100 ns (ss_hot), and both halves are within 0.6% of final at 1 us, where they read within 0.1% before. The amplifier change moved these figures by up to 1.8 points.

## Leakage after the cascodes

The standby leakage into vctrl (`bolster_ring.pump.leakage`, pump off, no preset, schematic) reads +0.004, 0.000 and -0.004 nA at 0.6, 0.9 and 1.2 V at tt, -0.112, -0.117 and -0.121 nA at ss_hot and +0.005, +0.001 and -0.004 nA at ff_cold, the same as before the change.

The standby bench on the cascoded pump (`python -m bolster_ring.bench_standby --local tt --extracted`, drawn ring extracted, the other blocks schematic) reads 50.99 uW in standby against 47.0 uW before, a droop of 0.38 mV over 100 us with an entry step of 0.52 mV, 20 restart cycles and a restart error share of 0.0009 against the model (limit 0.2). The entry step is 0.30 mV at ss_hot and 0.25 mV at ff_cold, within the 0.1 to 0.5 mV of the pump before the cascodes. The 3.06 mV that a first run read at ff_cold came from a false operating point of the bench, not from the pump (note on standby).
