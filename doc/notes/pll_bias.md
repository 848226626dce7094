# pll_bias

## Standby budget

The first version forced vref_mid across 112.5 kOhm and mirrored the 8 uA down by 2. With a 2 uA ladder the block drew 35 uW at tt, and together with the 7.2 uW that pll_cp keeps in standby it came to about 42 uW against the 40 uW budget for bias and references. R_ref is now 225 kOhm at 4 uA, mirrored 1:1, and the ladder runs at 1 uA. The block draws 25.6 uW at tt with iref loaded.

## Start-up pull-up length

A single 0.42/40 um PMOS pull-up for the start-up node failed to netlist, because the pfet_01v8 model bins stop at 20 um length. Two 0.42/20 um devices in series are used instead.
