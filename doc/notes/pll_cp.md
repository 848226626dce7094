# pll_cp

## Branch weights lost to `mult`

The first netlist built the binary branches and the amplifier tails from unit devices with `mult=`. At tt the unit current read 8 uA instead of 4 uA and code 31 gave 39 uA instead of 124 uA, because the kit's subcircuits ignore `mult` (see the note on parallel copies of kit devices). Every multi-unit device is now one instance with `nf` fingers of the unit width, which reproduced 32 times the unit current exactly at tt, and the junction areas count the shared diffusion strips.

## Slow restart from standby

With the iref diode and the gate lines of the sources switched off by en, the pump took about 2 us to reach its current after en rose, because 4 uA had to charge roughly 12 pF of mirror gates. That is far too slow for a restart one reference cycle after a standby exit. The bias lines now stay biased whenever pll_bias runs, and en low opens all four steering switches and the two amplifier tail switches instead. This costs the pline generator's 4 uA in standby.

## Amplifier current limit

The replica amplifier is class A. Above about 0.75 V only its NMOS half conducts, so it can source or sink about 80 uA. When one half of the pump steers to the dump node for a long time (a static up-only or dn-only state at code 31, as in the pump bench), the dump node leaves vctrl. The pump currents into vctrl are not affected, but the dump node only tracks vctrl for pump pulses short enough for the 2 pF dump capacitor to carry. This is not fixed.

## Late dn steering

The first transistor loop settled with fb early at every corner, and the pump and detector bench traced it to the steering gates. The dn control switch was driven by a kit nor3_2, whose rising output passes three high-Vt PMOS in series, while its dump switch was turned off by an a21oi through two NMOS. In the detector and pump bench at tt (vctrl 0.9 V, code 31) the dn control gate crossed vdd/2 about 180 ps after dn, against 73 ps for the up control gate after up, and nsum fell in the gap before the control switch took the current. At the loop's lock point (0.79 V, code 29) the dn half delivered 403 ps of on-time against 493 ps for up, and its short pulses were not fully on, so the loop had to lead with fb to balance the charge. The causes and the loop figures are given in the note on static phase.

Each switch gate is now two stages from the detector outputs, and the dn half mirrors the up half with NMOS and PMOS swapped: upb drives an inverter and a NAND2 with loop_en for the up control switch, up drives a NAND2 with sel_loop and a NAND2 with en for the up dump switch, and dn, dnb drive the NOR2 mirror images. The static inputs (loop_en, sel_loop, en and their complements) sit at the supply end of each stack. Every series stack is 4 um wide against a single device of the other type, so that a stack and the opposite single device switch alike over process. The dn input inverter is skewed (0.42 um NMOS, 2 um PMOS) so that the dn on-time matches up at tt. The decode, the enables and the preset behaviour are unchanged, and the preset bench at tt reads the same C2 errors as before (-1.17, 0.74 and -2.91 mV).

## Up and dn currents against vctrl

The DC currents are measured by `bolster_ring.pump.pump_currents` (benches/cp_dc.sp, one pump held in up and one in dn, each fed by its own pll_bias). The mismatch below is (I_up - I_dn) over their mean, schematic. The steering change does not move it.

| vctrl (V) | tt, code 29 | ss_hot, code 50 | ff_cold, code 21 |
|---|---|---|---|
| 0.5 | +1.45% | +1.46% | +1.83% |
| 0.6 | +0.90% | +0.97% | +1.22% |
| 0.7 | +0.42% | +0.57% | +0.65% |
| 0.8 | -0.01% | +0.25% | +0.13% |
| 0.9 | -0.34% | +0.01% | -0.35% |
| 1.0 | -0.54% | -0.17% | -0.71% |
| 1.1 | -0.71% | -0.38% | -0.92% |
| 1.2 | -0.92% | -0.66% | -1.12% |
| 1.3 | -1.19% | -1.08% | -1.37% |

The up currents at those codes are 116.1 to 116.6 uA at tt, 159.8 to 160.5 uA at ss_hot and 105.2 to 105.7 uA at ff_cold over the accepted window.

## Mirror lines after an enable edge

With cp_en low the steering switches are open while the sources stay biased, so psum rises to vdd and nsum falls to ground and the sources sit in deep triode. When cp_en rises, their gate charge shifts onto pline and the iref line, which only the 4 uA diodes restore. The enable bench (benches/cp_enable.sp, code 31, vctrl at vdd/2, schematic) reads the following currents against their value 3 us after the edge.

| time after cp_en | tt up | tt dn | ss_hot up | ss_hot dn | ff_cold up | ff_cold dn |
|---|---|---|---|---|---|---|
| 10 ns | 1.71 | 2.30 | 1.82 | 2.55 | 1.68 | 2.26 |
| 100 ns | 1.71 | 1.69 | 1.72 | 1.87 | 1.69 | 1.56 |
| 1 us | 1.01 | 1.00 | 1.05 | 1.02 | 1.00 | 1.00 |

The loop therefore runs with up to twice its pump current for the first few hundred nanoseconds after every release, which the model must either include or avoid by enabling the pump about 1 us before the detector reset is released. This is not fixed, because a faster mirror line costs standby current and a different release order belongs to the controller.

## Leakage on vctrl in standby

`bolster_ring.pump.leakage` (benches/vctrl_leak.sp) holds vctrl and reads the net current into it from pll_cp, pll_lf and the gated ring's V-to-I, with the pump off and no preset. Positive current raises vctrl.

| corner | 0.6 V | 0.9 V | 1.2 V | 0.9 V, pump enabled |
|---|---|---|---|---|
| tt | +0.24 nA | +0.09 nA | +0.03 nA | 0.00 nA |
| ss_hot | +8.0 nA | +5.0 nA | +3.0 nA | +0.13 nA |
| ff_cold | +0.03 nA | +0.01 nA | 0.00 nA | 0.00 nA |
| ss_cold | 0.00 nA | 0.00 nA | -0.01 nA | 0.00 nA |
| ff_hot_low_supply | +346 nA | +188 nA | +115 nA | +0.13 nA |
| ss_hot_low_passives | +8.0 nA | +5.0 nA | +3.0 nA | +0.13 nA |
| ff_cold_high_passives | +0.03 nA | +0.01 nA | 0.00 nA | 0.00 nA |

Nearly all of it is the subthreshold current of the up control switch, whose source psum is pulled to vdd by the biased sources while its gate is at vdd (6.8 nA of the 6.9 nA at ss_hot and 0.7 V). Over a 100 us standby this moves vctrl by about 12 to 19 mV at ss_hot and by 0.3 to 0.8 V at ff_hot_low_supply, against the 3 mV droop and 1 nA leakage in the relock and spur budgets. With the pump enabled and both halves on the dump node (the last column, the state between pulses in lock), psum and nsum sit at their working points and the open control switches are held well beyond cut-off. This is not fixed. A longer or stacked control switch, or sources whose drains are held near their working point in standby, would cut it, and either changes the steering timing above.
