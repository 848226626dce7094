# pll_cp

## Branch weights lost to `mult`

The first netlist built the binary branches and the amplifier tails from unit devices with `mult=`. At tt the unit current read 8 uA instead of 4 uA and code 31 gave 39 uA instead of 124 uA, because the kit's subcircuits ignore `mult` (see the note on parallel copies of kit devices). Every multi-unit device is now one instance with `nf` fingers of the unit width, which reproduced 32 times the unit current exactly at tt, and the junction areas count the shared diffusion strips.

## Slow restart from standby

With the iref diode and the gate lines of the sources switched off by en, the pump took about 2 us to reach its current after en rose, because 4 uA had to charge roughly 12 pF of mirror gates. That is far too slow for a restart one reference cycle after a standby exit. The bias lines now stay biased whenever pll_bias runs, and en low opens all four steering switches and the two amplifier tail switches instead. This costs the pline generator's 4 uA in standby.

## Amplifier current limit

The replica amplifier is class A. Above about 0.75 V only its NMOS half conducts, so it can source or sink about 80 uA. When one half of the pump steers to the dump node for a long time (a static up-only or dn-only state at code 31, as in the pump bench), the dump node leaves vctrl. The pump currents into vctrl are not affected, but the dump node only tracks vctrl for pump pulses short enough for the 2 pF dump capacitor to carry. This is not fixed.
