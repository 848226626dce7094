# Parallel copies of kit devices

A 41 pF filter capacitor written as one cap_mim_m3_1 unit with `mult=22` simulated as a single 1.86 pF unit, and an nfet_01v8 with `mult=4` drew the current of one device. The kit's subcircuits take `mult` as a parameter but none of their elements use it, so ngspice ignores it without a warning.

Parallel copies of a kit device are therefore written with the instance multiplier `m=`, which ngspice applies to every element inside the kit subcircuit (checked at tt: 4 times the drain current, 22 times the capacitance). Subcircuits of the project's own never carry `m=`; their instances are repeated.
