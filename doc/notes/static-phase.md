# Static phase error

A locked loop settles where the pump leaves no net charge on vctrl over a reference cycle. Any charge Q that the detector and pump leave at zero phase error must be cancelled by one half running longer, so the loop settles at a phase error of -Q/S, where S is the charge gained per second of phase error near that point. S equals the pump current when both halves switch cleanly. Net up charge therefore gives fb early, which the loop bench reports as a negative static_phase_ps (fb's vdd/2 crossing minus ref's).

## Bench

`benches/pfd_cp.sp` drives pll_pfd and pll_cp as pll_top connects them. ref comes from 50 ohm with 200 ps edges, and fb comes through a copy of the divider's output stage with the divider's and the controller's gates on it. pll_bias feeds the pump, and vctrl is held at the loop's lock point by a source, through which the charge of each cycle is read. Each reference cycle places fb at its own phase error, so one run sweeps from fb early to fb late. The pump is enabled from the operating point, so the sweep sees the settled pump.

`python -m bolster_ring.detector --corner NAME --vctrl V --code K --dir RUNDIR` runs 21 cycles from -150 to +150 ps and prints the charge of each cause at zero phase error and the phase it gives through the local slope S. The causes are defined as follows, with t the charge through a control switch over its own DC current and w the width of the detector's up or dn output at vdd/2.

| cause | charge at zero phase error |
|---|---|
| current mismatch | (I_up - I_dn) times the mean on-time |
| detector widths | mean current times (w_up - w_dn) |
| steering | mean current times ((t_up - w_up) - (t_dn - w_dn)) |
| injection | net charge into vctrl less the two control switch charges |
| leakage | current into vctrl with the pump enabled, both halves on the dump node, times 20 ns |

The detector widths include the difference between the two clock paths. ref's 200 ps edge passes the input inverter later than fb's fast edge, so dn starts first at zero phase error at the pins.

## Cause

The table gives the budget before the fix at each corner's trimmed code and estimated lock point. Every figure is schematic, from the budget runs of the detector and pump bench at that corner.

| corner | vctrl | code | current mismatch | detector widths | steering | injection | leakage | sum | bench balance | S |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.790 V | 29 | -0.1 ps | +4.4 ps | -64.5 ps | +0.1 ps | 0.0 ps | -60.1 ps | -56.3 ps | 175 uA |
| ss_hot | 0.697 V | 50 | -2.6 ps | +1.2 ps | -55.6 ps | 0.0 ps | 0.0 ps | -56.9 ps | -57.2 ps | 219 uA |
| ff_cold | 0.970 V | 21 | +1.0 ps | +4.9 ps | -98.9 ps | 0.0 ps | 0.0 ps | -93.0 ps | -89.0 ps | 199 uA |

Steering dominates. The dn control switch was turned on through three high-Vt PMOS in series and its dump switch was turned off early, so the dn half delivered 403 ps of on-time against 493 ps for up at tt, 587 against 661 ps at ss_hot and 203 against 379 ps at ff_cold. The short dn pulses were not fully on, so S read 175 to 219 uA against pump currents of 106 to 160 uA, and the loop needed less phase error than the charge alone suggests. The current mismatch stays below 1% at every lock point, the dump node tracked vctrl within -15 to +14 mV over the sweep, the injection is below 0.1 fC and the leakage with the pump enabled is 0.13 nA at ss_hot, which together give less than 3 ps.

The first transistor loop read -64.9 ps at tt, -117.5 ps at ss_hot and -98.3 ps at ff_cold (the loop bench in sign-off). At tt and ff_cold the sums lie within 6 ps of the loop and the bench balances within 10 ps. At ss_hot the loop had not settled, as finding L5 of the design review of the first transistor loop records, so its figure was taken against a moving target. The loop bench's own deck and figures were therefore run at ss_hot outside sign-off with 110 settling cycles in place of 50, on the circuits before the fix and with the same trim (band 7, code 50). The error then reads -70.1 ps at vctrl 0.721 V, 13 ps beyond the bench balance, and still rises by 0.16 ps a cycle.

## Fix

The steering gates of pll_cp were rebuilt so that each switch gate is two stages from the detector outputs and the dn half mirrors the up half with NMOS and PMOS swapped (see the note on pll_cp, late dn steering). pll_pfd is unchanged. The ports, the preset behaviour, the DC currents and the standby current are unchanged, and no bias current is added.

## After the fix

Budget runs of the same bench after the fix, schematic.

| corner | vctrl | code | current mismatch | detector widths | steering | injection | sum | bench balance |
|---|---|---|---|---|---|---|---|---|
| tt | 0.600 V | 29 | -3.9 ps | +4.7 ps | -5.7 ps | +0.2 ps | -4.7 ps | -4.7 ps |
| tt | 0.790 V | 29 | -0.2 ps | +5.9 ps | -1.3 ps | +0.4 ps | +4.9 ps | +4.4 ps |
| tt | 1.200 V | 29 | +4.6 ps | +5.5 ps | -0.1 ps | -0.1 ps | +9.9 ps | +9.1 ps |
| ss_hot | 0.570 V | 50 | -6.4 ps | -0.5 ps | -11.0 ps | 0.0 ps | -17.9 ps | -20.7 ps |
| ss_hot | 0.697 V | 50 | -3.9 ps | -0.6 ps | -7.6 ps | +0.1 ps | -12.0 ps | -11.1 ps |
| ss_hot | 1.140 V | 50 | +2.7 ps | -0.4 ps | -2.2 ps | 0.0 ps | +0.1 ps | +0.1 ps |
| ff_cold | 0.630 V | 21 | -3.0 ps | +6.5 ps | -1.9 ps | +0.6 ps | +2.1 ps | +2.1 ps |
| ff_cold | 0.970 V | 21 | +1.9 ps | +6.6 ps | +5.2 ps | +0.2 ps | +13.8 ps | +13.8 ps |
| ff_cold | 1.260 V | 21 | +4.6 ps | +8.0 ps | +8.5 ps | +0.5 ps | +21.6 ps | +17.9 ps |

Leakage contributes less than 0.1 ps in every row, and the dump node tracks vctrl within -10 to +10 mV at the lock points. The first and last rows of each corner are the ends of the accepted lock window. S lies between 111 and 188 uA. At vdd/2 and code 31 the crossed corners read -20.7 ps (ss_cold), +8.8 ps (ff_hot_low_supply), -7.2 ps (ss_hot_low_passives) and +13.7 ps (ff_cold_high_passives). The crossings' other lock points were not run.

The transistor loop was run after the fix with `signoff sim signoff/pll.toml loop` at each corner (schematic).

| corner | static_phase_ps | drift over the last 25 cycles | lock_us | held_cycles | spur_dbc | power_mw |
|---|---|---|---|---|---|---|
| tt | +5.7 | +0.26 ps a cycle | 0.65 | 20 | -63.5 | 3.92 |
| ss_hot | -76.4 | +3.3 ps a cycle | 1.03 | 19 | -57.8 | 3.58 |
| ff_cold | +16.4 | 0.0 ps a cycle | 0.47 | 20 | -59.9 | 4.67 |
| ss_hot, 110 settling cycles | -16.1 | +0.37 ps a cycle | 1.41 | 20 | -62.5 | 3.56 |

At tt the loop ends at vctrl 0.809 V, between the bench points at 0.790 V (+4.4 ps) and 1.200 V (+9.1 ps). At ff_cold it ends settled at 0.984 V, against +13.8 ps from the bench at 0.970 V. At ss_hot the error still rose from -143 to -65 ps over the last 25 cycles, the same unsettled tail as before the fix, so the loop figure again lies beyond the bench balance of -11.1 ps. held_cycles falls to 19 there because one cycle of the fine run lies 50.7 ps from the mean of the last ten, which moves with the tail. The last row is the loop bench's own deck and figures at ss_hot with 110 settling cycles in place of 50, run outside sign-off with the same trim (band 7, code 50). The error has then come to -16.1 ps and still rises by 0.37 ps a cycle towards the bench balance. Its lock_us is longer only because lock is judged against the later settled value.

## After the guard and start-charge changes

The guard switches and the start-charge capacitors that the note on pll_cp describes (enable kick, leakage on vctrl in standby) add capacitance on psum and nsum. Budget runs of the same bench with them, schematic:

| corner | vctrl | code | current mismatch | detector widths | steering | injection | sum | bench balance |
|---|---|---|---|---|---|---|---|---|
| tt | 0.600 V | 29 | -3.5 ps | +4.6 ps | -5.0 ps | -0.1 ps | -4.1 ps | -4.1 ps |
| tt | 0.790 V | 29 | -0.1 ps | +4.7 ps | -1.9 ps | 0.0 ps | +2.7 ps | +2.5 ps |
| tt | 1.200 V | 29 | +3.5 ps | +4.6 ps | -2.1 ps | -0.1 ps | +6.0 ps | +5.7 ps |
| ss_hot | 0.570 V | 50 | -6.9 ps | 0.0 ps | -15.9 ps | +0.1 ps | -22.7 ps | -23.5 ps |
| ss_hot | 0.697 V | 50 | -4.1 ps | -0.1 ps | -12.2 ps | +0.1 ps | -16.3 ps | -14.7 ps |
| ss_hot | 1.140 V | 50 | +2.8 ps | -0.5 ps | -9.7 ps | 0.0 ps | -7.3 ps | -6.7 ps |
| ff_cold | 0.630 V | 21 | -3.3 ps | +6.9 ps | +1.2 ps | +0.5 ps | +5.3 ps | +5.3 ps |
| ff_cold | 0.970 V | 21 | +1.8 ps | +6.3 ps | +4.9 ps | -0.1 ps | +12.9 ps | +12.9 ps |
| ff_cold | 1.260 V | 21 | +4.1 ps | +7.5 ps | +8.8 ps | +0.5 ps | +20.9 ps | +19.1 ps |

Every row stays within ±30 ps. At ss_hot the steering term grew by 5 to 8 ps towards fb early, so the low end of the window there moved from -20.7 to -23.5 ps. At tt and ff_cold the rows moved by less than 4 ps. Leakage contributes less than 0.1 ps in every row. The loop table above belongs to the circuit before these changes. The loop bench on the present pump and the quieter ring, started from the nearest preset with 110 settling cycles (`bench_loop --local`, schematic), ends at +7.3 ps at tt (vctrl near 1.07 V, code 34), -8.0 ps at ss_hot (code 39) and +24.0 ps at ff_cold (code 30), and at +19.8 ps at N = 12 at ff_cold, all within ±30 ps.

## After the cascodes

The note on pll_cp (charge into the real filter) replaces the guards with cascodes and drain-matches the mirrors. Budget runs of the same bench at the lock points that the trim chose on the present ring, before and after that change, schematic (`python -m bolster_ring.detector --corner NAME --vctrl V --code K --dir DIR`, the pump before the change run from its own netlist):

| corner | vctrl | code | pump | current mismatch | detector widths | steering | injection | sum | bench balance | S |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.146 V | 41 | before | +3.5 ps | +5.8 ps | -4.3 ps | 0.0 ps | +4.9 ps | +4.3 ps | 165 uA |
| tt | 1.146 V | 41 | after | +1.2 ps | +4.5 ps | -3.2 ps | +0.1 ps | +2.6 ps | +2.4 ps | 192 uA |
| ss_hot | 0.855 V | 58 | before | -1.1 ps | -0.6 ps | -14.4 ps | +0.1 ps | -16.0 ps | -14.2 ps | 177 uA |
| ss_hot | 0.855 V | 58 | after | +4.1 ps | -0.1 ps | -22.5 ps | +0.2 ps | -18.3 ps | -20.8 ps | 207 uA |
| ff_cold | 0.958 V | 35 | before | +1.4 ps | +6.4 ps | +3.8 ps | +0.1 ps | +11.7 ps | +11.7 ps | 238 uA |
| ff_cold | 0.958 V | 35 | after | -1.2 ps | +7.1 ps | +0.9 ps | 0.0 ps | +6.7 ps | +6.7 ps | 209 uA |

Every term stays within ±30 ps. At ss_hot the steering term grew by 8 ps towards fb early. There the up half now delivers 690 ps of its 706 ps width, against 684 ps before, while the dn half delivers 664 ps of its 706 ps (670 ps before).

## Run time of reset_time and slip_window

The model bench calls `bolster_ring.detector.reset_time` and `slip_window` at every corner. Both run the same deck as the budget. reset_time now places 7 reference cycles across ±200 ps in place of 11, which still leaves three cycles on each plateau for its fit, and both functions allow 1 ns steps between edges in place of 200 ps. The static budget keeps its 21 cycles and 200 ps steps. Each pair below was run side by side outside sign-off on the present pll_cp (schematic), and the CPU time is that of ngspice.

| corner | reset_time before | after | CPU before | after | slip window before | after | CPU before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 485.5 ps | 483.6 ps | 46.0 s | 29.7 s | -0.417, +0.423 ns | -0.417, +0.423 ns | 91.9 s | 73.5 s |
| ss_hot | 647.3 ps | 647.5 ps | 39.4 s | 24.9 s | -0.725, +0.715 ns | -0.725, +0.714 ns | 88.0 s | 74.8 s |
| ff_cold | 375.0 ps | 373.4 ps | 52.2 s | 32.2 s | -0.251, +0.270 ns | -0.251, +0.270 ns | 99.1 s | 83.7 s |

The reset time moves by at most 0.5% and the slip window by at most 1.2 ps. Together the two functions take 22 to 25% less CPU time. Most of the slip run's time goes into the coarse cycles beyond the window (0.8 to 1.2 ns), which are kept so that the search still brackets a wider window at other corners.

## What depends on the ring

The bench holds vctrl with a source, so its figures do not depend on the ring except through the lock points and codes that the trim chose on the present ring. The leakage term includes the ring's V-to-I gate, which draws no DC current in these models. The loop figures depend on the present ring throughout.
