# Ring phase noise and the jitter budget

## How the estimate is made

The jitter row is a model estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. `bolster_ring.devicenoise` measures every source at one lock point and `bolster_ring.model.noise` shapes each one by its transfer to the output phase and integrates from 10 kHz to 25 MHz.

The ring's impulse sensitivity function (ISF) is measured in one transient (`benches/ring_isf.sp`). Each ring node (ring, n2, n3) gets 30 kicks of 2 fC, one kick every three periods, stepping 1/90 of a cycle each time. The kick sign alternates from one kick of a node to the next, so the even-order part of the response cancels. With kicks of one sign, a run at 1 fC moved the ISF's DC term by a third against 2 fC. With alternating signs the two runs agree within 0.2% on the rms and 3% on the DC term at tt. The rising edges of ring are fitted as a fifth-order drift plus one step per kick, and edges within 1.2 periods after a kick are left out. The drift is needed because the ring's bias keeps settling by about 0.2% over the first 100 ns.

Device noise comes from `.noise` with the ring frozen at 30 points of one free-running cycle (`benches/ring_noise.sp`). Each ring node is held at its voltage at that point, and the current into it is read through a CCVS. Devices in a stage's own stack, found from the netlist as those reached from a ring node through channels, resistors and capacitors, are weighted by their node's ISF. Their white noise takes the ISF's rms over the cycle and their flicker takes the cycle mean of the ISF times the noise amplitude, which keeps the sign of the ISF. The bias network reaches all three stages through nbias and pbias. Its noise is taken as the covariance of the two line voltages, from `.noise` on each line and on their difference, and is weighted by the ISF-weighted slope of each node current against each line, summed over the nodes before it is squared. Doubling the frozen points to 60 changed no figure at tt.

The ISF and the frozen slopes also predict the ring's gain, which is held against the gain from two free runs at ±25 mV. They agree within 6% at every corner, which checks the signed path that carries the bias noise.

The other sources are as follows.

| source | measurement | assumption |
|---|---|---|
| pump | `.noise` on pll_bias and pll_cp with both halves on, and with each half alone (`benches/pump_noise.sp`) | on for the reset overlap each cycle, 150 ps here, so t_on/T of its white and (t_on/T)² of its flicker density, and one half alone for any static phase error |
| R2 | 4kTR2 with R2 from the filter fit | |
| divider | `.noise` of fb with its output inverter held at its switching point, divided by the fb slew (`benches/div_edge.sp`) | white part folded at 50 MHz, the whole white band integrated, so it reads high |
| reference | none | a flat -150 dBc/Hz, an ordinary 50 MHz crystal oscillator's floor |

R2, C2 and C3 come from `bolster_ring.loopfilter`, a fit of the admittance of vctrl in pll_top (`benches/loopfilter.sp`) with the pump enabled and idle, the detector held in reset and the ring biased. C3 therefore includes the pump's output, the replica amplifier's input, the V-to-I input and the wire loads. The fit runs from 10 kHz to 100 MHz, and its worst relative misfit is 7.8% at tt and 9.2% at ff_cold. A misfit above 15% fails the measurement.

The detector's own edge noise and the output buffer's noise are not included. The loop is shaped here by `loopgain.open_loop_gain` (continuous time), with Kvco from the free runs and the up current read in the pump noise deck. The sampled-loop gain of the model can be passed in its place.

## Results

Runs of `python -m bolster_ring.bench_model --local NAME --dir DIR` on the present schematic. The bench measures every block, runs the loop model and shapes the noise budget with the sampled loop at N = 20 and its lock point. All figures are model estimates from schematic blocks.

| quantity | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock point at N = 20 (range, band, vctrl) | 0, 7, 1.092 V | 1, 7, 0.895 V | 0, 5, 0.956 V |
| loop bandwidth, phase margin at N = 20 | 3.10 MHz, 68.6 deg | 2.97 MHz, 69.3 deg | 3.07 MHz, 66.7 deg |
| R2, C2, C3 | 8.08 k, 40.96 p, 0.956 p | 9.68 k, 45.93 p, 1.063 p | 6.80 k, 36.23 p, 0.891 p |
| jitter, 10 kHz to 25 MHz | 7.26 ps | 7.54 ps | 6.51 ps |
| of which ring, pump, R2, reference, divider | 7.18, 0.84, 0.47, 0.37, 0.15 ps | 7.46, 0.92, 0.53, 0.35, 0.21 ps | 6.44, 0.72, 0.41, 0.38, 0.11 ps |
| ring's share of the variance | 97.9% | 97.7% | 98.0% |
| CPU time of the bench | 767 s | 721 s | 895 s |

The jitter row (at most 12 ps) and the stretch row (9 ps) are met at the three corners. The crossed corners were not run through the model bench.

## Redesign of the starving bias

Before this change the model bench gave 33.3 ps at tt and 39.5 ps at ff_cold, and the ring carried 99.9% of the variance. The device table of `devicenoise.ring_noise` at tt put the starving mirror's diode xnb_d first (37.0 ps, of which 36.4 ps flicker) and the pbias sink xpb_sink second (8.4 ps). Both were nfet_01v8 devices of under 1 um² of gate, copied into the stage devices at about 9.7 times their current, so their flicker reached every stage amplified. The fixed share's amplifier (xx_pass, xx_in, xx_fb, xx_r and the divider resistors) came next at 2 to 5 ps each, because the fixed share ran at a quarter of the control share's current and was copied at twice its value.

The redesign has four parts:

- The starving NMOS devices (xnb_d, xpb_sink, xs1_ns to xs3_ns) are nfet_01v8_lvt. In the kit's models, nfet_01v8 has far more flicker noise than nfet_01v8_lvt at these sizes. With the sizes unchanged, xnb_d fell from 37.0 to 8.5 ps.
- The diode and the sink are 1 um long and carry about 0.4 of a stage's current instead of 0.1. The control share's copies were multiplied by four and the stage devices lengthened from 0.3 to 0.5 um.
- The fixed share runs at four times its former current (rx of 10.7 kOhm, 20 pass units), and its copies take their gate through 100 kOhm and 1 pF (gxf). The pole at about 1.6 MHz removes the amplifier's noise above the loop bandwidth, with a time constant of about 0.1 us after a cold start. A pole at 440 kHz (200 kOhm and 1.8 pF, attempt 3) was moved up because its time constant of 0.36 us would still be settling during the first range search. The settling after power-up was not simulated.
- The control amplifier's output stage was doubled to drive the fourfold copies on ga, and the fixed share's copies were raised by a further 28% to bring Kvco/f back to its former value. The fixed share now reaches the stages at about five times its former current.

The attempts are listed below. Their figures come from the device table of `devicenoise.ring_noise` at one operating point (range 1, band 6, 0.773 V at tt), shaped by a first-order high-pass at 3 MHz in place of the loop. That shaping read 1.2 times the model bench before the change (39.7 against 33.3 ps at tt) and 0.93 times after it (6.7 against 7.3 ps), so only the ranking and the ratios carry over. All are schematic.

| attempt | change | ring frequency | pll_vco power | jitter estimate at tt |
|---|---|---|---|---|
| before | | 1049 MHz | 1.34 mW | 39.7 ps |
| 1 | starving NMOS as nfet_01v8_lvt | 1048 MHz | 1.35 mW | 13.1 ps |
| 2 | 1, with twice the bias current, diode, sink and stage devices at 0.5 um, fixed share at four times its current | 1006 MHz | 1.57 mW | 9.4 ps |
| 3 | 2, with the 440 kHz filter on the fixed share's copies | 1006 MHz | 1.57 mW | 8.2 ps |
| 4 | 3, with the filter at 1.6 MHz and the diode and sink 1 um long at four times the gate area | 998 MHz | 1.64 mW | 7.7 ps (7.2 ps at ss_hot, 8.9 ps at ff_cold) |
| 5 | 4, with the copies doubled again, so the diode carries 0.4 of a stage's current | 993 MHz | 2.01 mW | 6.5 ps (5.9 ps at ss_hot, 7.6 ps at ff_cold) |
| present | 5, with the control amplifier's output stage doubled, the pbias diode at the stage length and the fixed share raised for Kvco/f | 1058 MHz | 2.18 mW | 6.7 ps (7.7 ps at ss_hot and 6.9 ps at ff_cold with 10% less fixed share) |

Three further variants were dropped. With the pbias diode at the stage devices' length but the control amplifier unchanged, the ring ran at 907 MHz and its frequency followed a 0.2 V step of vctrl within 1% only after 6 ns at tt and 10 ns at ss_hot, twice as long as before. With the stage starving devices 1 um long (w = 5 um), the ring was no longer current-limited: it ran at 1517 MHz with about half the Kvco/f. A variant of attempt 2 with lvt switching devices and doubled copies reached 8.7 ps but ran at 1123 MHz, 12% faster, which would have moved the ranges.

After the change the diode xnb_d still leads (3.6 ps at tt, 3.0 ps of it white). The fixed share's pass device, input pair and copies, the control pass device and the stage starving devices follow at 1.3 to 1.7 ps each. Halving the diode's ratio once more cost 0.37 mW between attempts 4 and 5 and would double the load on ga again.

The vctrl path stays fast. On the oscillator deck (range 1, band 3, schematic) a step of vctrl from 0.5 to 0.6 V·VDD/1.8 brings the frequency within 1% of its final value after 2.9 ns at tt and at ss_hot, against 3.5 ns and 4.1 ns before. A 0.2 V step takes 2.3 to 2.6 ns at tt and 3.6 to 3.8 ns at ss_hot, and a 0.8 V fall 11 ns at tt and 15 ns at ss_hot (scratch runs, 0.5 ns ramp, 30 ns per step). Counted as a pure delay, the longest of these small-step times (3.8 ns) costs 4.1 degrees of phase at the 3 MHz loop bandwidth, about what a single pole at 40 MHz would cost.

## Failure: the first bias network

The jitter row (at most 12 ps) is missed at every corner by a factor of about 2.5, and the ring's figure of merit misses the plan's -152 dBc/Hz by about 22 dB. The ring's stages alone are on budget. The bias network of pll_vco carries 99% of the jitter variance at every corner. At ff_cold it gives 15.6 ps of white and 27.3 ps of flicker jitter, while the stages give 2.6 ps in all.

| device | jitter at ff_cold, white and flicker |
|---|---|
| xref_n1 | 8.4 and 18.1 ps |
| xnb_diode | 2.7 and 16.8 ps |
| xref_n2 | 6.1 and 9.0 ps |
| xref_p1 | 7.2 and 3.8 ps |
| xref_r | 6.7 ps, thermal |
| xpb_sink | 0.9 and 5.4 ps |
| xref_p2 | 4.5 and 2.4 ps |

Two causes add up. The fixed share of the starving current comes from the beta multiplier (xref_n1, xref_n2, xref_p1, xref_p2, xref_r, mirrored by xref_out) with nothing to filter its noise before it joins nbias. The starving mirror then copies the 1.2 um wide diode xnb_diode (and xpb_sink with xpb_diode) into devices ten times wider, so the small diodes' noise reaches each stage ten times larger in current. Flicker of the minimum-length switches (xs1_n to xs3_n and xs1_p to xs3_p, l = 0.15) gives 0.9 to 1.1 ps, under 0.3% of the variance, so lengthening them would not help.

The fixed share can be low-pass filtered on its own, for example a MIM capacitor on bp behind a series resistor, well below the loop bandwidth. It does not carry vctrl, so no pole is added to the loop. The starving mirror's diodes need more area and a smaller ratio to the stage devices. The V-to-I path carries the control signal and cannot be filtered below the loop bandwidth, so its noise must be kept low by device area. Without the bias network the estimate falls to 2.2 to 2.7 ps. At ff_cold the row needs the bias network's 31 ps cut below 11.7 ps, about 9 dB of noise power, and the stretch row about 11 dB.

Runs of `python -m bolster_ring.devicenoise --corner NAME` on the first ring's schematic (beta-multiplier bias), band nearest 1000 MHz at 0.9 V·VDD/1.8, N = round(f/50 MHz), pump code from the trim's counts at the presets, 150 ps of pump overlap. All figures are model estimates from schematic blocks.

| quantity | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, ring frequency | 6, 1037 MHz | 7, 1031 MHz | 4, 984 MHz |
| N, pump code, pump current | 21, 31, 124.5 uA | 21, 52, 166.7 uA | 20, 21, 105.6 uA |
| R2, C2, C3 | 8.08 k, 40.96 p, 1.006 p | 9.69 k, 45.93 p, 1.113 p | 6.80 k, 36.23 p, 0.942 p |
| Kvco from free runs, from the ISF (MHz/V) | 396, 416 | 248, 259 | 526, 544 |
| pll_vco power | 1.99 mW | 1.71 mW | 2.41 mW |
| L(1 MHz) free running | -72.5 dBc/Hz | -75.3 dBc/Hz | -72.1 dBc/Hz |
| figure of merit at 1 MHz, whole ring | -129.8 dBc/Hz | -133.2 dBc/Hz | -128.2 dBc/Hz |
| figure of merit at 1 MHz, stages alone | -152.1 dBc/Hz | -154.3 dBc/Hz | -149.7 dBc/Hz |
| jitter, 10 kHz to 25 MHz | 30.1 ps | 23.0 ps | 31.5 ps |
| of which ring, pump, R2, reference, divider | 30.1, 0.46, 0.50, 0.33, 0.14 ps | 23.0, 0.35, 0.39, 0.33, 0.21 ps | 31.5, 0.50, 0.56, 0.34, 0.11 ps |

The phase noise by source at the worst corner after the noise redesign, ss_hot at 7.49 ps, is in `doc/plots/phase_noise_ss_hot.png` (`bench_model --local ss_hot --plot`, schematic blocks). The crossed corners were not run.

## CPU time of the first ring's pieces

| piece | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop filter fit | 3.1 s | 3.1 s | 5.9 s |
| ring (free runs, ISF, frozen noise, gain and trim points) | 54 s | 70 s | 79 s |
| pump | 3.3 s | 3.2 s | 4.2 s |
| divider | 10.1 s | 9.3 s | 10.6 s |

The band search of the command-line run (eight free runs, 21 to 27 s) is not needed when the band is given. The ISF transient is the largest part, about 40 s at tt.
