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

The exact model can carry the ring's control lag as a third state of the filter network, v_ring' = (vctrl − v_ring)/τ, with the ring's frequency read from the curve at v_ring. The pump and the preset amplifier still see vctrl. The state feeds nothing back, so within a segment each term of vctrl passes to v_ring with the gain 1/(1 + rτ) of its rate r and the lag adds one mode of its own, and the ring's phase stays an exact integral. The lag is the parameter `ring_lag`, which is 0 by default and then leaves every figure of the model unchanged to the last digit. The loop bench prints the model's comparison with the lag fitted at the corner as `lag_step_error_pct` beside `step_error_pct`, which stays without it.

| extracted ring's fit, other blocks schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| fitted lag (ns) | 1.89 | 3.96 | 1.24 |
| step_error_pct, no lag | 26.50 | 21.19 | 25.70 |
| lag_step_error_pct, fitted lag | 26.40 | 20.16 | 25.65 |

The figures come from `python -m bolster_ring.bench_loop --local CORNER --extracted` at each corner. The lag moves the model by at most about a point, because it shifts the ring's phase by the lag times the frequency change, a few picoseconds at the sampled edges, against first errors of 0.16 to 0.71 ns. It does not explain the miss, and it stays off. The pump's shortfall of charge per pulse remains the main cause.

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
