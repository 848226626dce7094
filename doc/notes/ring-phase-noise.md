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

Runs of `python -m bolster_ring.devicenoise --corner NAME` on the present schematic, band nearest 1000 MHz at 0.9 V·VDD/1.8, N = round(f/50 MHz), pump code from the trim's counts at the presets, 150 ps of pump overlap. All figures are model estimates from schematic blocks.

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

The phase noise by source at the worst corner is in `doc/plots/phase_noise_ff_cold.png`. The crossed corners were not run.

## Failure: the ring's bias network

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

The fix belongs to pll_vco and was not tried here. The fixed share can be low-pass filtered on its own, for example a MIM capacitor on bp behind a series resistor, well below the loop bandwidth. It does not carry vctrl, so no pole is added to the loop. The starving mirror's diodes need more area and a smaller ratio to the stage devices. The V-to-I path carries the control signal and cannot be filtered below the loop bandwidth, so its noise must be kept low by device area. Without the bias network the estimate falls to 2.2 to 2.7 ps. At ff_cold the row needs the bias network's 31 ps cut below 11.7 ps, about 9 dB of noise power, and the stretch row about 11 dB.

## CPU time

| piece | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop filter fit | 3.1 s | 3.1 s | 5.9 s |
| ring (free runs, ISF, frozen noise, gain and trim points) | 54 s | 70 s | 79 s |
| pump | 3.3 s | 3.2 s | 4.2 s |
| divider | 10.1 s | 9.3 s | 10.6 s |

The band search of the command-line run (eight free runs, 21 to 27 s) is not needed when the band is given. The ISF transient is the largest part, about 40 s at tt.
