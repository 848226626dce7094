# pll_vco design notes

## V-to-I ran out of headroom at the top of the window

The first V-to-I sank its current directly from the PMOS diode that biases the starving devices. With nfet_01v8 and pfet_01v8 that diode sat near 0.55 V at typical, while the degenerated input's source reached about 0.8 V at vctrl = 1.3 V, so the input went into triode and the band tuned by only 9% over the window. The input was changed to an lvt NMOS, whose knee lies near 0.45 V, and it was given its own lvt PMOS diode at low current density (node pa, about 1.2 V). That diode is mirrored into the NMOS starving diode, and the PMOS starving bias is taken from there through a second mirror. At ss_hot and vctrl = 1.3 V the input now keeps 0.45 V between drain and source.

## Resistor-referenced fixed current gave too much corner spread

The fixed share of the starving current was first set by a resistor from the PMOS diode to ground. That current follows 1/R and vdd, so at the range checkpoints the ring ran at about 0.75 of typical at ss_hot and 1.4 at ff_cold. A 3-bit additive bank would then have needed steps of about 22%, above the 21% limit. The fixed share now comes from a beta multiplier inside the block. Its current stays within 2% over the three corners, because the temperature rise cancels the high resistor at ss_hot. The spread at the checkpoints fell to 0.83 and 1.18, and the widest band step is now 18.0%.

## Slow bias start-up

With 1 µA in the start-up load and long, wide gates in the beta multiplier and the pa mirror, the starving bias overshot and took about 25 ns to settle after en, so the frequency measured in the first 20 ns was 10% off. The start-up load was raised to a few µA, the pa mirror was shortened to l = 0.5, and the beta multiplier widths were halved at l = 1. The frequency is now within 1% about 15 ns after en rises and within 0.3% by 20 ns at every corner. The benches measure from 25 ns.

Shortening the beta multiplier to l = 0.5 instead was tried and dropped, because channel-length modulation in its output mirror brought back a +10% current shift at ff_cold.
