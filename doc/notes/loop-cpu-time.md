# Loop run time

The first whole transistor loop held about 810 transistors, of which 550 were in the divider and the phase detector, most of them inside kit flip-flops and delay cells. At tt it ran at about 19 ms of CPU time per time point (4.4 Newton iterations each, with matrix load taking 80% of the time), so the planned 2.6 us settling run and 20 cycles at 5 ps steps would have taken about 75 minutes a corner. The first trial of 3 us was stopped after 27 minutes.

Three changes brought the loop bench to 12 minutes at tt (78,880 time points, 714 s of analysis time):

- The divider's counters, synchroniser and output flop were rebuilt from the project's own TSPC flip-flops, 322 to 138 transistors.
- The detector's slip path became one sampler and a long-channel delay, 228 to 117 transistors. The two detector flip-flops are still kit cells.
- The loop deck uses KLU and saves only the five vectors that the bench reads.

The settling run was also cut to 50 reference cycles, since the loop locks in about 0.6 us at tt.

## Settling run from the preset

The loop bench now starts from the preset that the controller applies and releases the loop in the controller's timing, so the settling run must carry the frequency step from the preset (up to about 0.1 V of vctrl) through the slow tail of C2 charging through R2. lock_time refuses a run whose last ten errors still drift by more than a fifth of the 50 ps band over ten cycles.

At 85 reference cycles after the release the run at tt was refused in a sign-off run (the last ten errors drifted by 12.6 ps). In three local runs at tt (schematic, the ring and pump as then drawn), the drift first fell below 10 ps after 70 to 74 cycles, but each run then sat near -15 ps for about 20 cycles and moved to +2 to +6 ps within six cycles, so the drift rose to 15 to 27 ps again at 88 to 96 cycles and passed for good only after about 100 cycles. The settling run is therefore 110 reference cycles (2.2 us) at every corner, of which the last 20 also give the held count, the spur and the power.

## Device bypass and the late step

The step comes from `.option bypass=1`. With bypass, ngspice keeps a device's last evaluation while each terminal voltage moves by less than reltol times its value plus vntol, which is about 1 mV at the gate of the ring's V-to-I. In the settling tail vctrl moves by about 0.1 mV a reference cycle or less, so the ring's control devices are held until vctrl has moved by about 1 mV and then catch up in one step. At a Kvco near 370 MHz/V a 1 mV step is a ramp of about 7 ps of phase a reference cycle, and the phase error rises in steps of 3 to 8 ps between flat stretches of 10 to 20 cycles. Whether the drift test of lock_time passes then depends on where the last ten cycles fall. An earlier comparison found the step with and without bypass, on the circuits as then drawn. The runs below were made on the present circuits.

The loop bench's own deck at tt was run again from the same start (range 0, band 7, code 34, preset vref_hi) with three solver settings, schematic, 110 settling cycles.

| setting | lock_us | static_phase_ps | spur_dbc | power_mw | first error | settling tail | analysis time |
|---|---|---|---|---|---|---|---|
| KLU, bypass (the bench) | 0.97 | 7.3 | -57.7 | 4.006 | 36 ps | steps of 3 to 4 ps at cycles 70, 71, 91 and 92, drift refused at 93 to 95 | 1604 s |
| sparse, bypass | 0.91 | 7.0 | -58.0 | 4.005 | 3 ps | steps at 73 to 76 and 98 to 100 | 2583 s |
| KLU, no bypass | 0.87 | 4.0 | -57.9 | 4.007 | 110 ps | smooth, at most 1.7 ps a cycle after cycle 55 | 2458 s |

The first row ran with two other simulations on the machine, the other two with six to eight, which alone lengthened the matrix factor time of the KLU runs by 18%. The bench was also run without bypass at the other two corners, from its own starts (`bench_loop --local` on a copy of the deck, schematic, 110 cycles). The figures with bypass are those of the README.

| corner | lock_us | static_phase_ps | spur_dbc | power_mw | step_error_pct | drift below 5 ps from | analysis time |
|---|---|---|---|---|---|---|---|
| ss_hot, no bypass | 0.51 | -21.6 | -56.9 | 3.674 | 16.5 | cycle 57 | 2139 s |
| ss_hot, bypass | 0.47 | -8.0 | -56.9 | 3.68 | 13.0 | | |
| ff_cold, no bypass | 0.31 | 19.6 | -62.4 | 4.708 | refused | cycle 35 | 2455 s |
| ff_cold, bypass | 0.43 | 24.0 | -56.9 | 4.71 | 6.7 | | |

Both tails are smooth. At ff_cold the model settled within its first 100 cycles, so its track covered 100 of the transistor run's 112 reference edges and step_error refused the comparison, which needs 90% of them. The bench's own deck can meet the same refusal at any corner where the model settles that early. Without bypass the drift at tt stays below 5.4 ps from cycle 76 and below 2.6 ps from cycle 85, so tt sets the length of a run without bypass.

On the first 350 ns of the tt deck, run one after the other on the same machine, bypass takes 266 s of analysis time against 408 s without it, for the same 19,100 time points and 76,000 iterations. A vntol of 1e-4 without bypass cut that to 380 s (5% fewer iterations). Bypass with a reltol of 2e-4, which would make its steps five times smaller, took 389 s and 60% more time points. The loop without bypass therefore costs about 1.5 times as much a cycle, so a settling run without bypass is as long in CPU time as today's at about 70 cycles, and the tail at tt does not pass with margin there.

Cutting the run also moves the figures taken over its last 20 cycles, since the tail still drifts there. On the no-bypass run at tt, evaluated on its first 85 cycles, spur_dbc reads -55.0 and static_phase_ps -1.3 against -57.9 and 4.0 at 110 cycles. The deck keeps bypass and 110 cycles for that reason. The bypass steps remain in its tail, and its static phase differs from the no-bypass runs by 3.3 ps at tt, 13.6 ps at ss_hot and 4.4 ps at ff_cold.

The detector and pump deck (benches/pfd_cp.sp) must never be given KLU and bypass together. With both at 20 ps steps it read a net charge of 12.9 fC at +363 ps and -7.3 fC at -357 ps at the tt lock point (code 34, vctrl 1.0655 V), where the deck as written reads +50 and -50 fC. With either option alone it reads right. That deck holds vctrl and the dump node with sources, so the pump's output devices sit at fixed voltages while their gates switch. The loop bench is the only deck of the project that uses bypass.

## Bench scheduling

Every simulation of a bench process takes one of three slots (`spice.SLOTS`), and a run started through `spice.in_background` waits while any other run waits. The model bench runs the detector's reset and slip runs and the leakage beside the range search, every band of the chosen ranges at once, then the ring's free run, its impulse-sensitivity and noise runs ahead of the pump codes, the filter and the other noise sources. The pump is measured one code a run. Every operating point of that deck is solved afresh, so the currents are the same to the last digit as with all codes in one run. The oscillator bench runs three bands at a time, and the loop bench runs its model measurements in the background of the transistor loop.

Local runs (`--local`, schematic), with the other workloads of the shared machine beside them:

| bench, corner | before | after |
|---|---|---|
| model, tt | 366 s wall, 605 s CPU | 274 s wall, 744 s CPU, with six to eight other simulations on the machine |
| model, ff_cold | 415 s wall, 681 s CPU | 247 s wall, 715 s CPU |
| vco, tt | 99 s wall, 173 s CPU | 78 s wall, 165 s CPU |

The model figures at tt, ss_hot and ff_cold and every figure of the oscillator bench at tt are unchanged to the printed digit. The critical path of the model bench at tt is now the range search (33 s), the eight bands (three rounds of about 25 s), the free run (4 s) and the impulse-sensitivity run (83 s), about 200 s on an idle machine.

## Sign-off time

signoff starts a configuration's runs in the order of its rows, with the locked limits first, so the order of the benches in signoff/pll.toml changes nothing. With eight slots the first eight runs are the three oscillator corners and the first five duty samples, and the third loop corner (ff_cold) starts only when an oscillator run ends. The fault on R2 reruns the model bench at every corner in a sign-off of its own with two slots, so the fault stage lasts about two model runs.

A processor-sharing estimate of an otherwise idle 8-core machine, from the CPU times above, gives about 2100 s for the specification check and 710 s for the faults before these changes, and about 2160 s and 450 s after them. The faults gain from the model bench, while the specification check loses a little, because more simulations share the cores with the loop's transistor runs in its first minutes. The specification check is set by the loop at ff_cold, about 165 s of waiting and 2000 s of its own, since its transistor run is one process of 1600 to 1800 s. The estimate of the whole sign-off is therefore about 44 minutes on 8 cores, beyond the 30 minutes of the CI budget, and no setting of the loop deck tried here shortens its transistor run without moving its figures.

## Two runs in place of the whole loop

The loop bench now runs the settling run with a behavioural ring and divider beside a short transistor run from lock (note on the two loop runs). Its CPU time a corner, from `signoff sim signoff/pll.toml loop` on the extracted ring, at tt and ff_cold with the three corners at once and one simulation slot each, and at ss_hot alone with three slots:

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| settling run, analysis time | 312 s | 352 s | 327 s |
| transistor run from lock, short start and main run, analysis time | 630 s | 538 s | 644 s |
| whole bench (cpu_s) | 1158 s | 1126 s | 1270 s |
| whole bench before, the full loop in the CI run on 4573254 | 2271 | 2178 | 2379 |

The bench is about 0.51 to 0.53 of its former CPU time, above the 12 minutes a corner that would bring the whole CI near its 30 minutes. The settling run holds 110 reference cycles at steps of up to 100 ps, and the transistor run 26 reference cycles (24 in the runs at tt and ff_cold) at 20 ps without bypass, which alone took 530 to 650 s. The rest is the range search, band search and trim, the band's curve and the model's block runs. The transistor run could be shortened only by holding fewer cycles, and lock_held needs 20 held cycles.

## The whole loop on the present circuits

On the present circuits and this machine the whole transistor loop (`python -m bolster_ring.bench_loop --full --local CORNER --extracted`, `benches/loop.sp` with bypass, 110 reference cycles) took 358 s of analysis time at tt, 413 s at ss_hot and 446 s at ff_cold, the last two beside a CI run on all eight cores. That is below the 30 minutes a corner beyond which the specification lets the two runs stand in. At tt the run settles: lock 1.09 us, 20 held cycles, spur -57.37 dBc, power 5.266 mW, static phase -8.3 ps and step_error_pct 9.51% against the model with the ring's lag (11.05% without it), with 264 s of CPU time for the whole bench (`make loop-full` on 62493bc). At ss_hot and ff_cold lock_time refused the run, because its last ten errors still drifted by -14 ps and +62 ps over ten cycles, beyond a fifth of the 50 ps band. The loop bench in CI therefore keeps the settling run and the transistor run from lock, and the whole loop is listed in signoff/pending. A longer run without bypass, about 1.5 times as costly a cycle, is the next step.
