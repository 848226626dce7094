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
