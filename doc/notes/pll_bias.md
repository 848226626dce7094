# pll_bias

## Standby budget

The first version forced vref_mid across 112.5 kOhm and mirrored the 8 uA down by 2. With a 2 uA ladder the block drew 35 uW at tt, and together with the 7.2 uW that pll_cp keeps in standby it came to about 42 uW against the 40 uW budget for bias and references. R_ref is now 225 kOhm at 4 uA, mirrored 1:1, and the ladder runs at 1 uA. The block draws 25.6 uW at tt with iref loaded.

## Start-up pull-up length

A single 0.42/40 um PMOS pull-up for the start-up node failed to netlist, because the pfet_01v8 model bins stop at 20 um length. Two 0.42/20 um devices in series are used instead.

## Start-up at ss_cold

At ss_cold (ss, -40 C, 1.71 V, high res and cap) the bias bench ended its supply ramp with i_unit at -0.06 nA. The waveform of that run showed start held at 1.57 V, so the kick device stayed on, and because it then ran from pbeta to nbeta it held both nodes at 0.59 V. At that level the PMOS and NMOS halves of the beta multiplier are both below threshold at the cold slow corner, and the sense device, which has its gate on nbeta, drew less than the pull-up. The start node therefore never fell. The block's working point there has pbeta at 0.49 V, below nbeta at 0.70 V, and a conducting device across the two nodes cannot reach it. At the sign-off corners pbeta sits near or above nbeta (0.67 V against 0.65 V at tt), so the old kick could release there.

The kick now pulls pbeta to vss. The PMOS mirror then drives nbeta up until the sense device, a copy of the nbeta diode that carries the bias current, takes start down to 9 to 25 mV, which holds the kick off. No size changed. i_unit at the three sign-off corners did not move in its sixth digit (4.0014, 3.1722 and 5.0331 uA at tt, ss_hot and ff_cold, bias bench before and after, schematic). At ss_cold i_unit is now 3.461 uA, and with the supply ramped over 20 us in place of 1 us it reaches the same value at ss_cold and at ff_hot_low_supply. After en rises, i_unit is within 1% of its final value after 1.04 us at tt and after 0.74 to 1.50 us at the other corners and crossings, the longest at ss_cold, inside the controller's 2 us wait (bias bench waveforms, schematic).
