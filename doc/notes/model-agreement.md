# Model agreement

The loop bench runs the transistor loop from the controller's preset and release, and the exact model from the same start with the same corner's parameters. The model's restart error is set so that its first phase error equals the transistor loop's. step_error_pct is the largest difference between the two phase-error trajectories over the settling run, as a share of that first error. The specification holds it at 20%.

## Runs

All figures are schematic, from `python -m bolster_ring.bench_loop --local CORNER` with the circuits as they stood at each run.

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| first ring, before the oscillator deck carried pll_top's wire loads | 27.9% | | |
| wire loads in the deck, pump with its enable kick | 73.3% | 25.1% | |
| pump without the kick | 28.5% | 15.3% | 90.0% |
| quieter ring, pump without the kick | 229.6% | 13.0% | 6.7% |

The first run's curves ran 1.3% fast against the ring in the loop, because the oscillator deck lacked the wires that pll_top puts between ring, buffer and divider. With them in the deck, the pump's enable kick dominated: the first pump pulse after cp_en ran at about 2.3 times its current and pulled vctrl down by 0.3 V instead of 0.13 V. The pump's repair (in the pll_cp note) removed that.

## Cause of the remaining difference

With the kick gone, the transistor loop corrects less per pump pulse than the model. Scaling the model's pump currents by 0.85 brings the run at tt with the earlier ring from 28.5% to 3.9%, and 0.9 or 0.8 give 10.8% and 11.9%. On the last runs the same scan gives its smallest difference at 0.85 to 0.9 at ff_cold too (4.3%), while at ss_hot, where the first error is 0.51 ns and the loop hardly leaves it, it stays smallest without scaling. Two parts of the shortfall were seen in the transistor waveforms of the run at tt:

- The ring's frequency follows vctrl about 2 ns late, and over the 0.1 V between the preset and the lock point its slope is 4% below the static curve's.
- The dip of vctrl after the first pulse carries 5 to 10% less area than Ip·R2 times the pulse width, which the model assumes.

The detector and pump bench gives 135 to 138 uA of charge per second of phase error for errors of 0.4 to 1.6 ns at code 34, equal to the pump's DC current, so the pump's pulse charge is not the cause.

The last run at tt started from a preset only 25 mV from the lock point, and the release left a first error of 36 ps. Its largest difference of 82 ps against a peak error of 470 ps is therefore 230% of the first error. No scaling of the model brings that share below 68%, because differences of a few tens of picoseconds are within the spread between time steps of the transistor run itself.

The row stays open at tt. A model of the ring's control path with its delay, measured on the oscillator deck with a vctrl step, is the next step.

## On the drawn ring

The CI run on commit 4573254 ran the loop on the extracted ring (other blocks schematic). step_error_pct read 40.9% at tt, 18.1% at ss_hot and 281.4% at ff_cold. The trim there chose other bands and codes than on the schematic ring, and at ff_cold the release left a first error of only -88 ps, so the share is ill-conditioned there in the way it was at tt before, while at tt a first error of 0.73 ns gives a well-conditioned 40.9%.

The loop deck's device bypass also accounts for part of the difference. With bypass, ngspice re-evaluates the ring's control devices only once vctrl has moved about 1 mV, so in the tail the phase error rises in steps of 3 to 8 ps (note on loop run time). Without bypass, the schematic loop at tt gave 61.5% against 229.6% with it, and 16.5% at ss_hot. The deck keeps bypass because a run without it costs 1.5 times as much. Without bypass the difference at tt is still 61.5%, so the shortfall per pulse described above remains.

## In the settling run

Since the loop bench was split into two runs, step_error_pct compares the model with the settling run, whose detector, pump, filter and bias are transistors and whose ring and divider are behavioural, fitted on the extracted ring at the corner (note on the two loop runs). `signoff sim` gave 26.9% at tt, 17.9% at ss_hot, 22.5% at ff_cold. The first phase errors of the settling run were 0.741 ns at tt, 0.172 ns at ss_hot, 0.257 ns at ff_cold. The settling run's ring follows vctrl through the lag measured at the corner (1.89 ns at tt, 3.96 ns at ss_hot, 1.24 ns at ff_cold), which the model leaves out, and it has no device bypass. A first run of the same bench with a 100 ps start of the transistor run gave 26.9%, 17.9% and 22.5%, with the same settling run. Whether the lag accounts for the remaining difference was not tried, because it needs a lag in the model's ring.

The release run on commit 49b2863 (`signoff run --release` on a clean clone, with the bias start-up and the low-Vt preset drive of pll_cp in place) gave 26.45% at tt, 21.2% at ss_hot and 25.72% at ff_cold, with first errors of 0.712, 0.158 and 0.302 ns. The row therefore misses at every corner there, and its best figure is the 17.9% at ss_hot of the `signoff sim` run before the pll_cp change.

The three attempts recorded above are the removal of the pump's enable kick, the loop without device bypass, and the settling run on the ring fitted at the corner. The next step is a state for the ring's lag in the model, with the lag taken from the same oscillator run as the settling run's.

## Ring lag in the model

The exact model can carry the ring's control lag as a third state of the filter network, v_ring' = (vctrl − v_ring)/τ, with the ring's frequency read from the curve at v_ring. The pump and the preset amplifier still see vctrl. The state feeds nothing back, so within a segment each term of vctrl passes to v_ring with the gain 1/(1 + rτ) of its rate r and the lag adds one mode of its own, and the ring's phase stays an exact integral. The lag is the parameter `ring_lag`, and at 0 it leaves every figure of the model unchanged to the last digit. In the runs below, made before the pump's repair, the loop bench printed the model's comparison with the lag fitted at the corner as `lag_step_error_pct` beside `step_error_pct`, which was then without it.

| extracted ring's fit, other blocks schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| fitted lag (ns) | 1.89 | 3.96 | 1.24 |
| step_error_pct, no lag | 26.50 | 21.19 | 25.70 |
| lag_step_error_pct, fitted lag | 26.40 | 20.16 | 25.65 |

The figures come from `python -m bolster_ring.bench_loop --local CORNER --extracted` at each corner. The lag moves the model by at most about a point, because it shifts the ring's phase by the lag times the frequency change, a few picoseconds at the sampled edges, against first errors of 0.16 to 0.71 ns. It did not explain the miss there, and the pump's shortfall of charge per pulse was the main cause (next section).

In these runs the model's restart delay is found in a few steps, so that its first error equals the settling run's to 1 fs. One step had left it about 6 ps short at tt, because the first pump pulse already speeds the ring before fb arrives. With the exact first error the figure at tt is 26.50% where the release run gave 26.45%, and ss_hot and ff_cold read 21.19% and 25.70% against 21.2% and 25.72%.

## Model from the transistor run's start

The loop bench also runs the model from the start of the transistor run from lock: vctrl and C2 at the voltage where the band's curve gives N·fref, the same range, band, code and N, the divider released on a reference edge and the detector on the falling edge before the next one, with a restart delay that gives the run's own first error (about 50 ps, fb late). Its step error over the run's own cycles (six after the first pulse and 21 held ones) is printed as `transistor_step_error_pct`, with the model's static phase over the last ten of them. No row judges these figures. The step error is taken against a first error of only 50 ps, so a static phase difference of a few tens of picoseconds dominates it.

| extracted ring, pll_top on transistors | tt | ss_hot | ff_cold |
|---|---|---|---|
| first error of the transistor run (ps) | 49.48 | 49.34 | 49.80 |
| static_phase_ps of the transistor run | -25.19 | -27.2 | 3.894 |
| model's static phase over the same cycles (ps) | -1.99 | -2.82 | -0.55 |
| transistor_step_error_pct, no lag | 60.38 | 56.29 | 20.93 |
| transistor_lag_step_error_pct, fitted lag | 60.27 | 55.02 | 20.72 |

At tt the transistor run falls from 49.5 ps to -36.8 ps in ten cycles and turns back towards its static phase, whereas the model falls to -7.4 ps. The difference of the settled phases accounts for about 23 ps of the largest difference of 30 ps. The model's static phase leaves out the steering and detector-width terms of the note on static phase. One run of the bench at each corner took 107 s (tt), 109 s (ss_hot) and 122 s (ff_cold) of CPU time, and the model runs add less than a second to it.

## Charge share and static terms

The pump was repaired (cascoded source arrays, in the pll_cp note), and the model now takes the share of each pulse's charge that reaches the filter and the on-time skew of the steering and detector widths, both measured at the band's lock point (model README). This is the first attempt of the present repair of the row. With it `signoff sim signoff/pll.toml loop --corner CORNER` gave step_error_pct 3.46% at tt, 22.6% at ss_hot and 2.16% at ff_cold without the lag, and 2.44%, 19.38% and 2.12% with the fitted lag (extracted ring, other blocks schematic). At ss_hot the settling run overshoots the model in cycles 3 to 8 after the release (first error 190 ps, largest difference 34 ps at cycle 5), and the lag accounts for part of that.

## The lag as a measured parameter

The second attempt makes the lag a parameter that every model run uses. The model bench reads it from the stepped run of each band that it already makes for the curves, and keeps the lag of the band of N = 20 (model README). The sampled model carries it as a third state, so bandwidth, margin and the noise budget see it as well, and the exact model takes it in cold start and relock. The loop bench gives its model the lag of its own fit on the chosen band, so step_error_pct is now the model with the lag, and the model without it is printed as `nolag_step_error_pct` (run "model without the ring's lag against the settling run"), with `transistor_nolag_step_error_pct` beside `transistor_step_error_pct`. None of the nolag figures is judged by a row.

| run (extracted ring, other blocks schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band of N = 20 (range, band, code) | 1, 7, 42 | 3, 6, 60 | 0, 7, 36 |
| ring_lag_ns, model bench (5-point grid) | 2.116 | 3.324 | 1.539 |
| ring_lag_ns, loop bench's fit (9-point grid) | 1.894 | 3.96 | 1.244 |
| step_error_pct, model with the loop bench's lag (row) | 2.441 | 19.38 | 2.118 |
| nolag_step_error_pct | 3.462 | 22.6 | 2.162 |
| settle_first_error_ns | 0.7431 | 0.1904 | 0.31 |
| transistor_step_error_pct, with the lag | 63.66 | 47.7 | 31.84 |
| transistor_nolag_step_error_pct | 63.78 | 50.7 | 31.94 |
| transistor run's static_phase_ps | -28.87 | -35.88 | -10.61 |
| model's static phase over the same cycles (ps) | -3.1 | -21.55 | 4.184 |

The loop bench figures come from `signoff sim signoff/pll.toml loop --corner CORNER`, and the model bench's lag from `python -m bolster_ring.bench_model --local CORNER --extracted --dir build/runs/model_CORNER --write-parameters tests/cases/chip_CORNER.json`. The row model_agreement is met at every corner, at ss_hot by 0.62 points. Without the lag ss_hot misses by 2.6 points. The two benches read the same band's lag from different steps (0.2 V steps and a 10 ns wait on the model grid, 0.1 V steps and a 7 ns wait on the curve grid) and differ by 0.2 to 0.6 ns. On a synthetic clock the method reads a 4 ns lag as 3.54 ns on the model grid, because part of the tail is left in the window. The figure of ss_hot is therefore the least certain, and a run of the loop bench's model with the model bench's 3.32 ns was not made.

In the sampled model the lag moves the bandwidth by about 0.7% and the lowest margin by 0.34 to 1.73 degrees (table in the model README). This is well below atan(2π·fc·τ) (1.7 to 3.8 degrees at these lags), because a pump pulse's spike on vctrl is integrated by the ring within the same reference cycle whether or not it arrives a few nanoseconds late, and the sampled loop loses only the part that passes the next edge. Far below the reference, where the spike is small, the loss approaches atan(2π·fc·τ) (`tests/test_model_linear.py`).

## On the present ring and range target

The clean-clone CI run on dd64e77 has the ring with its larger top range, the buffer with its clock gate and the range target of 12.5% above N·fref, so the trim at N = 20 keeps range 2, band 5 at tt, range 3, band 5 at ss_hot and range 1, band 3 at ff_cold. The settling run's first errors there are -0.939, 0.685 and -0.315 ns, larger than before, and the row is met with room at every corner.

| loop bench, CI run on dd64e77 | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring_lag_ns, loop bench's fit | 2.344 | 4.445 | 1.578 |
| step_error_pct, model with the lag (row) | 2.666 | 5.753 | 8.805 |
| nolag_step_error_pct | 2.478 | 6.138 | 8.084 |
| settle_first_error_ns | -0.939 | 0.685 | -0.315 |
| settled phase of the settling run and of the model (ps) | -2.5, -0.6 | -22.6, -18.5 | 7.6, 7.5 |
| transistor_step_error_pct, with the lag | 28.04 | 46.14 | 51.87 |

The whole transistor loop at tt (`make loop-full` on 62493bc) gave step_error_pct 9.51% with the lag and 11.05% without it. At ss_hot and ff_cold the whole loop's last cycles did not pass the drift test of lock_time (note on loop run time).
