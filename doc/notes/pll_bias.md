# pll_bias

## Standby budget

The first version forced vref_mid across 112.5 kOhm and mirrored the 8 uA down by 2. With a 2 uA ladder the block drew 35 uW at tt, and together with the 7.2 uW that pll_cp keeps in standby it came to about 42 uW against the 40 uW budget for bias and references. R_ref is now 225 kOhm at 4 uA, mirrored 1:1, and the ladder runs at 1 uA. The block draws 25.6 uW at tt with iref loaded.

## Start-up pull-up length

A single 0.42/40 um PMOS pull-up for the start-up node failed to netlist, because the pfet_01v8 model bins stop at 20 um length. Two 0.42/20 um devices in series are used instead.

## Start-up at ss_cold

At ss_cold (ss, -40 C, 1.71 V, high res and cap) the bias bench ended its supply ramp with i_unit at -0.06 nA. The waveform of that run showed start held at 1.57 V, so the kick device stayed on, and because it then ran from pbeta to nbeta it held both nodes at 0.59 V. At that level the PMOS and NMOS halves of the beta multiplier are both below threshold at the cold slow corner, and the sense device, which has its gate on nbeta, drew less than the pull-up. The start node therefore never fell. The block's working point there has pbeta at 0.49 V, below nbeta at 0.70 V, and a conducting device across the two nodes cannot reach it. At the sign-off corners pbeta sits near or above nbeta (0.67 V against 0.65 V at tt), so the old kick could release there.

The kick now pulls pbeta to vss. The PMOS mirror then drives nbeta up until the sense device, a copy of the nbeta diode that carries the bias current, takes start down to 9 to 25 mV, which holds the kick off. No size changed. i_unit at the three sign-off corners did not move in its sixth digit (4.0014, 3.1722 and 5.0331 uA at tt, ss_hot and ff_cold, bias bench before and after, schematic). At ss_cold i_unit is now 3.461 uA, and with the supply ramped over 20 us in place of 1 us it reaches the same value at ss_cold and at ff_hot_low_supply. After en rises, i_unit is within 1% of its final value after 1.04 us at tt and after 0.74 to 1.50 us at the other corners and crossings, the longest at ss_cold, inside the controller's 2 us wait (bias bench waveforms, schematic).

## Cold start into the preset

The controller raises bias_en after reset and waits BiasCycles reference cycles before the range search presets vctrl and starts counting. The bias_settle bench (benches/bias_settle.sp, project row bias_settle_us) checks that wait on pll_bias, pll_cp and pll_lf with pll_top's wire loads and the ring's 5 fF input on vctrl. The pump has cp_en low, preset 10 and code 40, and the detector's outputs are held at their reset levels. Every node starts at 0 V while the supply ramps over 1 us, and bias_en rises at 2 us from a kit inverter. The deck prints the time from the bias_en edge until vctrl stays within 5 mV of the final vref_mid (bias_settle_us), and the times at which iref, vref_mid and the amplifier's two tail lines stay within 1% of their final values. A wave that has not settled at least 3 us before the end of the run fails the run.

In the controller the preset stays 00 through the wait, and vref_hi is applied at bias_ready with 150 cycles before the first count. The deck applies the mid preset from bias_en, so its figure also holds the filter's slew from 0 V, which the controller makes after the wait. It therefore bounds the time that the bias and the amplifier's lines need.

| time after bias_en (us) | tt | ss_hot | ff_cold |
|---|---|---|---|
| vctrl within 5 mV of vref_mid (bias_settle_us) | 4.969 | 5.854 | 4.189 |
| iref within 1% | 4.517 | 5.239 | 3.879 |
| vref_mid within 1% | 4.524 | 5.254 | 3.853 |
| pamp within 1% | 3.685 | 4.303 | 2.962 |
| namp within 1% | 5.219 | 6.473 | 4.276 |
| CPU time of the run (s) | 12.9 | 12.4 | 12.1 |

These are from `signoff sim signoff/pll.toml bias_settle` at each corner on commit e6a048b, schematic. The CPU time is that of the whole command.

The 2 us wait ends before vctrl settles at every corner. The amplifier's tail lines start in series behind iref. The pamp line, a quarter of the unit current on the PMOS tail's gate, must come down first, because vcasn is fed from pamp and opens the cascode of the pline generator. Only then does the namp line charge the NMOS tail's gate, about 6 pF, from about 1 uA. vctrl passes 0.5 V 1.9 to 2.6 us after bias_en, when the PMOS half starts, and settles once the NMOS half is up. As the amplifier starts, its inputs kick vref_mid to 1.30 to 1.61 V, and iref follows vref_mid through the reference amplifier (peaks of 4.8 to 7.4 uA). iref therefore settles for good only 0.3 to 0.6 us before vctrl, although it first comes within 1% 0.65 to 0.75 us after bias_en (waveforms of the same deck at the three corners, schematic).

The code matters, because the selected source and sink arrays hang on the iref and pline lines that the start passes through. The table gives bias_settle_us for the codes at the ends of the trim's range and at the crossings. Every figure is from the deck on commit e6a048b with the code changed, run outside sign-off on a corner from `bolster_ring.corner.local`, schematic. The same deck with bias_en 0.2 or 5 us after the supply ramp, and its run 4 us longer, gave 5.89 and 5.82 us at ss_hot and code 40.

| corner | code 31 | code 40 | code 63 |
|---|---|---|---|
| tt | 4.564 | 4.969 | 6.017 |
| ss_hot | 5.388 | 5.854 | 7.084 |
| ff_cold | 3.844 | 4.189 | 5.075 |
| ss_cold | 6.316 | 6.806 | 8.083 |
| ff_hot_low_supply | | 4.429 | |
| ss_hot_low_passives | | 4.530 | |
| ff_cold_high_passives | | 5.591 | |

BiasCycles = 500 (10 us) is chosen, which leaves 4.15 us (71%) over the slowest sign-off corner, ss_hot at code 40. The margin is wide because the start goes as gate capacitance over a quarter of the unit current, and so moves with every spread that the three corners do not sample: the crossings (6.81 us at ss_cold), a code up to 63 written before the first search (8.08 us at ss_cold), and the mismatch of the quarter-current copies, which no run here samples. 500 cycles keep 1.9 us (24%) over the slowest case found. The longer wait adds 8 us once after reset to a cold start of 118 to 129 us (model) and nothing to a relock, because the bias stays on in standby. Row bias_settle_us holds the deck to 10 us, and tests/test_bias_settle_deck.py holds that limit to pll_ctrl's BiasCycles, so it fails while the controller still waits 100 cycles.
