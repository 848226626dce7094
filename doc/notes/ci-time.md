# CI time

The clean-clone CI run on e586831 took 69 minutes on 8 cores, of which 2374 s went to the specification check and 1584 s to the three faults. The fault r2_half_length was aimed at bandwidth_low, so it ran the model bench again at every corner (2082 to 2612 s of CPU time a corner in the release run). It is now aimed at a deck of about one second a corner.

## R2 fault on the filter bench

The trim holds Ip·Kvco/N to K_TARGET in unit currents, so the trimmed loop's bandwidth goes as I_unit·R2. The unit current is vref_mid across R_ref in pll_bias, and R_ref and R2 are the same res_high_po at the same width, so the product follows only the supply (through vref_mid) and the ratio of R2 to R_ref. A drawn R2 of half its length leaves the unit current alone and halves the product, which the trim cannot see.

The filter bench (`benches/filter.sp`) holds pll_bias, pll_cp with en high and up and dn low (code 31), and pll_lf. It reads the unit current at the operating point through a 0 V source in the iref line, and the filter's admittance at vctrl at 1 kHz and 1 MHz. C2 + C3 comes from the susceptance at 1 kHz, and R2 and C2 from the admittance at 1 MHz after the conductance at 1 kHz (the 10 Mohm hold) and the susceptance of C2 + C3 are taken out. On a plain R2, C2 and C3 network this solve is exact to 1e-4 (tests/test_filter_bench.py). It prints r2_unit_mv, and r2_unit_1v8_mv, the same product scaled to 1.8 V, which row filter_gain holds to 24.9 to 41.5 mV, that is 4 uA·8.3 kohm = 33.2 mV for 3 MHz with the specification's ±25%.

`signoff sim signoff/pll.toml filter --corner C`, schematic (pll_bias, pll_cp and pll_lf are not drawn), with the fault's patch applied to a copy of the project for the last three rows:

| corner | unit current | R2 | C2 | C3 | C2 + C3 | r2_unit_mv | r2_unit_1v8_mv | filter_gain |
|---|---|---|---|---|---|---|---|---|
| tt | 4.001 uA | 8.303 kohm | 40.95 pF | 1.059 pF | 42.01 pF | 33.22 | 33.22 | met |
| ss_hot | 3.172 uA | 9.939 kohm | 45.94 pF | 1.172 pF | 47.11 pF | 31.53 | 33.19 | met |
| ff_cold | 5.033 uA | 6.941 kohm | 36.22 pF | 0.942 pF | 37.16 pF | 34.93 | 33.27 | met |
| tt, r2_half_length applied | 4.001 uA | 4.288 kohm | 40.95 pF | 1.052 pF | 42.01 pF | 17.16 | 17.16 | missed |
| ss_hot, r2_half_length applied | 3.172 uA | 5.125 kohm | 45.94 pF | 1.167 pF | 47.11 pF | 16.26 | 17.11 | missed |
| ff_cold, r2_half_length applied | 5.033 uA | 3.590 kohm | 36.22 pF | 0.938 pF | 37.16 pF | 18.07 | 17.21 | missed |

The spread of r2_unit_1v8_mv over the corners is 0.25%. Half the drawn length gives 0.516 of R2, because the resistor's ends do not scale with it. On the model, halving R2 in the tt parameter set (tests/cases/chip_tt.json) moves bw_min_mhz from 2.950 to 1.703 MHz, below the 2.25 MHz of bandwidth_low, so the fault still fails the model's row as well (tests/test_filter_bench.py).

The model bench's fit of the same network (`loopfilter.filter_values`, pll_top with the extracted ring, tt, 10 kHz to 100 MHz) gives R2 = 8.072 kohm, C2 = 40.95 pF and C3 = 0.956 pF. C2 agrees to 0.02% and C2 + C3 to 0.23%, while R2 reads 2.9% higher on the filter bench. The pump's idle output adds about 0.2 pF through some 30 kohm to vctrl, whose conductance rises from 10 MHz. The fit's three elements take part of it into R2 and C3, and a readout of the conductance at 100 MHz would give R2 = 6.43 kohm (8.297 kohm with the pump left out). The filter bench reads at 1 MHz for that reason.

## Exit runs of the model bench

Each N has its own exit: the ring's operating point at the lock point, 100 us of standby from the lock point (ring_standby.sp, up to 20 ns steps), and the exit from its end state (ring_restart.sp, 20 ps steps, 88 ns). The CPU time of each run, from the nine exits of `bench_model.exit_states` on `blocks.model_ring` with the extracted ring (`corner.local`, as `--local CORNER --extracted`), one run after another in two processes:

| run | tt, a run | tt, nine runs | ff_cold, a run | ff_cold, nine runs |
|---|---|---|---|---|
| ring operating point | 0.33 to 0.41 s | 3.4 s | 0.37 to 0.48 s | 3.5 s |
| standby, 100 us | 7.4 to 8.8 s | 72.3 s | 8.7 to 10.4 s | 85.0 s |
| exit | 5.6 to 6.9 s | 54.8 s | 6.0 to 6.8 s | 56.7 s |
| all | | 130.5 s | | 145.2 s |

The nine exits run in parallel, as the bench runs them, took 152 s of CPU time and 82 s of wall time with two simulations at once at tt, and 160 s and 87 s at ff_cold. No two N share a standby run. The lock point is where the band's curve crosses N·50 MHz, so it differs between any two N in the same band and code, and the standby deck holds N on the divider as well.

The standby run's end state depends on the solver settings, and the exit's edges follow it by far more than the 0.1 ps that the bench prints. The nine exits were run with these settings at tt, and two of them at ff_cold. The entry step stayed within 0.007 mV of the bench's. Where the exit ran without bypass, the fb edges of N = 16 at tt and N = 17 at ff_cold moved by the shift less one ring period, and the ranges below give the shift.

| standby run | exit run | CPU, nine exits | first fb edge against the bench | restart error against the bench |
|---|---|---|---|---|
| bypass, 20 ns (the bench) | bypass, 20 ps | 130.5 s | | |
| bypass, 200 ns | bypass, 20 ps | 95.7 s | -9.7 to +15.8 ps | -14.1 to +20.3 ps |
| bypass, 1 us | bypass, 20 ps | 90.2 s | -12.1 to +13.9 ps | -15.6 to +18.0 ps |
| no bypass, 20 ns | bypass, 20 ps | 132.9 s | +21 to +62 ps | +25 to +77 ps |
| no bypass, 1 us | bypass, 20 ps | 95.9 s | +31 to +59 ps | +40 to +75 ps |
| no bypass, 1 us | no bypass, 20 ps | 85.4 s | +150 to +230 ps | +219 to +325 ps |
| no bypass, 1 us | no bypass, 10 ps | 112.6 s | +87 to +202 ps | +139 to +281 ps |
| no bypass, 1 us | no bypass, 5 ps, N = 12, 14, 16, 20 | | +71 to +175 ps | +117 to +250 ps |
| ff_cold, bypass, 20 ns (the bench) | bypass, 20 ps | 145.2 s | | |
| ff_cold, no bypass, 1 us | no bypass, 20 ps | 107.3 s | +77 to +106 ps | +117 to +156 ps |

Bypass keeps a device's last evaluation while its terminals move by less than the tolerance, and during standby the buffer's internal node gm, the pump's amplifier tail and load and the ring's parked nodes drift slowly on leakage. With bypass they end up to 0.15 V from where they end without it (gm at 0.821 V against 0.671 V at N = 13). Without bypass the end state is the same at 20 ns and 1 us steps to within 3 mV on every node. In the exit run, bypass moves the first fb edge by 116 to 175 ps at every N, and halving the step to 10 ps moves it by another 23 to 65 ps, more at larger N. The second fb edge comes 80 ns after the ring starts, so a simulated frequency 0.1% off moves it by 80 ps, and the ring runs faster at larger N with fewer steps to a period. Without bypass the exit converges as the square of the step. From 10 ps to 5 ps the restart error moves by a quarter of its move from 20 ps to 10 ps (8 to 22 ps against 30 to 85 ps), which puts the converged restart error 110 to 246 ps above the bench's at N = 12, 14, 16 and 20.

The exits were therefore left as they are. No setting that saves time keeps the printed digits, and those digits are finer than the runs resolve by two to three orders of magnitude. The standby run without bypass at 1 us steps is the more faithful one and takes 2.6 to 3.3 s, so standby and exit without bypass cost 85 s of CPU time for nine N against 131 s at tt, and 107 s against 145 s at ff_cold. With the exit at 10 ps steps, within about 20 ps of its converged value, the nine exits at tt take 113 s. Changing them moves the model's relock figures. With both runs without bypass and the exit at 20 ps, relock_us on the tt parameter set goes from 0.48 to 0.46 us, the relock of N = 16 from 0.14 to 0.46 us, and the worst N from 17 to 16. The change must also be made together with the standby bench's own standby and exit decks, which use bypass in the same way and are compared with these in row restart_error.

Bypass was later taken out of the standby and exit decks of both benches, because with the cascoded pump it froze gxf at different values in pll_top and in the blocks without the detector, and restart_error was missed at ss_hot (note on standby). The standby runs keep their 20 ns step limit and the exits their 20 ps steps. The nine exits of the model bench at tt then report 75.2 s of analysis time in their standby runs and 52.2 s in their exits (`bench_model --local tt --extracted`), close to the 72.3 and 54.8 s with bypass above.

## Model bench time

The whole model bench at tt on the extracted ring printed cpu_s = 210 under `signoff sim signoff/pll.toml model --corner tt` (110 s of wall time with two simulations at once) and 230 under `bench_model --local tt --extracted` (116 s), with the same figures to the last printed digit. The standby and exit runs of the nine exits reported 121 s of that in their own logs. The 2082 to 2612 s a corner that the release run printed, and the 900 to 1000 s estimated for its exits, were not reproduced on this machine with the same netlist and header.
