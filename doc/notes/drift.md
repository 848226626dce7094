# Drift with temperature

At a held vctrl the ring runs faster hot, so the lock point of a part that was calibrated at one temperature moves as the die warms or cools. The model bench measures how far, for every N, in two tests. The drift margin test calibrates the part at -40 C or at 125 C and moves the die to the other end at 100 C a millisecond with the loop locked. The tracking test calibrates it at 27 C, puts it in standby for 10 ms while the ring drifts as from 27 to 125 C, and exits, with the controller's drift tracking on and off. Both run on the exact model (`chip.Chip`) over ring curves that the bench measures at -40, 27 and 125 C at the corner's own process, supply and passives. The model's README describes the functions, and this note the choices, the figures and the trials.

## Ring curves at three temperatures

The corner's own temperature takes the curves that the model bench measures anyway. At the other two the bench copies the corner's header with only its `.temp` card changed and runs the range search's transient (band 7 at vref_hi in every range), then two reference bands in every range that some N uses, at the three presets. Every other band takes the ratio of the reference bands to the corner's curves, linear in the band between them, and the ratio is carried on linearly in vctrl to 0.5 and 1.3 V·VDD/1.8.

Measuring every band costs far more than the bench can add, so the scheme was checked against every band of every range at the three temperatures, from `python -m bolster_ring.drift --rings CORNER --extracted --dir build/runs/rings_CORNER --output build/runs/rings_CORNER.json` (extracted ring, 99 oscillator runs a corner). The drift of a band changes with its capacitance, smoothly and in one direction across a range. The ratio's spread over the bands of a range, at its worst control point, was:

| corner | temperature | range 0 | range 1 | range 2 | range 3 |
|---|---|---|---|---|---|
| tt | -40 C against 27 C | 2.12% | 1.15% | 0.33% | 0.63% |
| tt | 125 C against 27 C | 5.73% | 3.04% | 1.19% | 0.24% |
| ss_hot | -40 C against 125 C | 5.96% | 3.35% | 1.19% | 0.69% |
| ss_hot | 27 C against 125 C | 4.29% | 2.44% | 1.02% | 0.17% |
| ff_cold | 27 C against -40 C | 4.22% | 1.91% | 0.67% | 0.31% |
| ff_cold | 125 C against -40 C | 15.66% | 3.72% | 0.83% | 1.15% |

The first scheme scaled every band of a range by one reference band, the one that the calibration picks for most N. On the tt set it moved the margin of single N by up to 0.217 V against every band, because the bands that the calibration picks at the other end take other ratios than the reference. Two reference bands, the band below the lowest and the band above the highest that the corner's calibration picks in the range, brought that to 0.011 V with five control points and to 0.016 V with the three presets (`python -m bolster_ring.model.temperature FILE --scaled` against the same file without it, static lock points). The presets alone were kept, since they cut the added time by a third. On the three sets, the scheme as the bench runs it gives:

| corner | margin, every band (V) | margin, two bands at the presets (V) | largest difference for one N (V) | median difference over N (V) |
|---|---|---|---|---|
| tt | -0.4185 | -0.4075 | 0.016 | 0.007 |
| ss_hot | -0.5355 | -0.5086 | 0.027 | 0.008 |
| ff_cold | -0.2644 | -0.3021 | 0.337 | 0.001 |

The large difference at ff_cold is N = 17 calibrated at 125 C, where the scaled curves lead the band search to band 3 instead of band 4. Range 0 at ff_cold and 125 C drifts by 10% in band 0 and by 28% in band 7 at 0.5 V·VDD/1.8, so no two bands describe it to better than a few per cent. The margin that the bench prints is therefore good to a few hundredths of a volt, and the trials below use every band.

## Drift margin

The bench runs the controller's calibration on the curves at the start, then takes the static lock point of the calibrated band on the interpolated curve every 0.5 C. The last 10 us of the ramp run in the exact model from the static lock point there, with the ring's curve moved every 10 reference cycles. The model's lag behind a ramp this slow is a few tens of microvolts, and a run of the exact model over a whole ramp (`--full-ramp`) agrees with the static lock points to a fraction of a millivolt (table below). Where the lock point leaves the measured curve (0.5 to 1.3 V·VDD/1.8) it is carried on along the curve's end segment, and the exact model is not run. A margin below -0.1 V·VDD/1.8 is such an estimate.

The figures below are from `python -m bolster_ring.bench_model --local CORNER --extracted --dir build/runs/final_CORNER --full-ramp` (model, on the extracted ring and the other blocks from their schematics).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| drift_margin_v (V), project row, at least 0 | -0.4115 (missed) | -0.5385 (missed) | -0.3021 (missed) |
| calibrated at -40 C and warmed, least margin (V) and worst N | -0.3949, N = 20 | -0.5385, N = 15 | -0.3021, N = 19 |
| calibrated at 125 C and cooled, least margin (V) and worst N | -0.4115, N = 14 | -0.5091, N = 13 | -0.1966, N = 17 |
| runs whose lock point stays on the measured curve, of 18 | 1 | 0 | 12 |
| largest difference of the exact tails from the static lock points (mV) | 0.077 | none | 0.13 |
| whole ramp in the exact model, N and largest difference (mV) | N = 17 warming, 0.13 | none | N = 20 warming, 0.079; N = 18 cooling, 0.112 |
| least margin of the whole ramp and of its tail (V) | -0.02505, -0.02505 | | 0.1461, 0.1461; -0.02291, -0.02291 |

A whole ramp is 82,500 reference cycles and took 30 s of CPU time at tt and 53 s for the two at ff_cold. At every corner the ring runs faster hot in the ranges in use, so a part warmed from -40 C ends with its lock point low and one cooled from 125 C ends high. At tt and ss_hot every run leaves the window, and all but one by more than 0.1 V. At ff_cold the ring drifts least, and eight of the eighteen runs stay inside.

## Why no calibration holds the lock point

Over -40 to 125 C the lock point of a calibrated band moves by about as much as the accepted window is wide. On every band of the three sets (static lock points):

| corner | move of the lock point, warming (V) | cooling (V) | accepted window (V) |
|---|---|---|---|
| tt | 0.491 to 0.592 | 0.533 to 0.624 | 0.600 |
| ss_hot | 0.604 to 0.689 | 0.532 to 0.743 | 0.570 |
| ff_cold | 0.243 to 0.582 | 0.243 to 0.373 | 0.630 |

A part that may be calibrated anywhere in the range and then move to either end would need twice that room. A band step of about 10% of frequency is 0.3 to 0.5 V of vctrl, so the calibration can place the lock point only coarsely, and at tt and ss_hot the move alone already fills the window.

## Trials of the calibration

Each trial is `python -m bolster_ring.model.temperature build/runs/rings_CORNER.json` with the settings named, on every band of the rings above and with static lock points (model). The present calibration has a range margin m of 1/8. trim.RANGE_MARGIN was not changed.

| trial | tt (V) | ss_hot (V) | ff_cold (V) | worst of the three (V) |
|---|---|---|---|---|
| present, m = 1/8 | -0.4185 | -0.5355 | -0.2644 | -0.5355 |
| m = 0 | -0.4813 | -0.6071 | -1.557 | -1.557 |
| m = 1/16 | -0.4185 | -0.5355 | -1.557 | -1.557 |
| m = 3/16 | -0.4170 | -0.5355 | -0.1695 | -0.5355 |
| m = 1/4 | -0.3849 | -0.5355 | -0.1695 | -0.5355 |
| m = 3/8 | -0.3331 | -0.5057 | -0.0258 | -0.5057 |
| m = 1/2 | -0.3243 | -0.4680 | -0.1577 | -0.4680 |
| band whose estimated lock point is nearest 0.9 V among the searched one and its neighbours | -0.4185 | -0.5385 | -0.4769 | -0.5385 |
| the trim's estimate held to 0.7 to 1.1 V, or to 0.8 to 1.0 V, before the band steps | -0.4185 | -0.5355 | -0.2644 | -0.5355 |
| a calibration that knows where the die will go and starts the lock point at the edge away from the drift | -0.2803 | -0.4447 | -0.2644 | -0.4447 |
| the same with m = 1/2 | -0.3066 | -0.3112 | -0.1577 | -0.3112 |

A larger range margin moves N into a faster range, whose ring is less starved and drifts less, so m = 1/2 is the best of the plain trials, at -0.468 V. At ff_cold, m = 3/8 comes within 0.026 V. With m = 3/8 or 1/2, range_low still holds at the three corners (band 0 of N = 12's range at 0.6 V·VDD/1.8 reads 506.4 MHz at tt and 509.1 MHz at ss_hot with m = 1/2, against 600 MHz, on the same curves), but the crossings were not checked. A narrower window for the trim's estimate changes nothing, because the neighbouring band's lock point lies 0.3 to 0.5 V away and fails the narrower test as well, so the band stays. Even a calibration that knew the direction of the drift stays below -0.28 V at tt and ss_hot. No setting of the calibration gives a margin of 0 V or more at tt or ss_hot.

A part that leaves its band therefore relies on the controller's search after a lasting loss of lock (`trim.LOSS_WINDOWS`). The margin would need a ring whose frequency at a held vctrl moves less with temperature, for example a starving current with a temperature coefficient that cancels the ring's, or an accepted window about twice as wide with the pump's headroom to match.

## Drift tracking in standby

The tracking test runs at N = 20 and at the N whose lock point ends nearest an edge of the window on the band calibrated at 27 C. The bursts follow the controller's sequence with buf_en low, with the restart error of the bench's simulated exit at that N on every divider release. When a burst's stale test finds the tracked lock point outside the window, the controller calibrates the ring again in standby (range search, band search, trim and code on the ring as it is), holds the preset nearest the new lock point for `HoldCycles`, parks with the new codes and goes on tracking from a pulse count of 0. The exit is then the fast relock on the new band. Only a calibration that fails leaves the calibration stale, and the exit then searches again.

| figure | tt |
|---|---|
| N with the least room at 125 C | 13 |
| track_relock_us (us), project row, at most 1, the slower N | 0.50, N = 13 |
| untracked_relock_us (us), the same N | 132.2, did not lock |
| N = 20 with and without tracking (us) | 0.40, 0.70 |
| calibrations in standby | 1, N = 13 after burst 28 at 72.2 C, band 6 to band 5 of range 0 |
| lock point of N = 20 at 27 C and 125 C on its band (V) | 0.798, 0.544 |
| stored voltage at the exit of N = 20, with and without tracking (V) | 0.540, 0.799 |

Model, `python -m bolster_ring.bench_model --local tt --extracted --dir build/runs/model_tt` (extracted ring, other blocks schematic). ss_hot and ff_cold have not been run with the calibration in standby. A burst comes every 8236 reference cycles (the 8192 asleep, the burst's 43 and the park), 60 in 10 ms. At N = 13 the stale test failed after burst 28, the calibration in standby moved the part to band 5 with an estimated lock point of 0.954 V and held it at the mid preset, and the exit found the stored voltage at 0.819 V against a lock point of 0.814 V on that band at 125 C and relocked in 0.50 us. Without tracking the same exit did not lock and searched again. N = 20 needed no calibration in standby and relocked in 0.40 us, although its lock point ended at 0.544 V, below the window, for the reason given under the width of the tracking pulse.

A calibration in standby keeps the ring running for its count windows and the hold, 5526 reference cycles (110.5 us) in the run above (five search windows, one trim and the hold), against 43 cycles a burst. The bench prints their number and their running cycles over the tracked runs for the standby energy.

### Stale calibration without a search in standby

Before the controller calibrated in standby, the bursts stopped once the stale test failed and the exit searched again. In five of the six runs (model bench at tt, ss_hot and ff_cold, extracted ring, other blocks schematic) the lock point at 125 C lay below the accepted window, so the relock was the search:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| N with the least room at 125 C | 13 | 13 | 20 |
| track_relock_us (us), the slower N | 111.7, N = 13, stale after 28 bursts | 126.2, N = 20, stale after 27 bursts | 110.8, N = 20, stale after 42 bursts |
| untracked_relock_us (us), the same N | 132.2, did not lock | 3.36 | 131.3, did not lock |
| N = 20 with tracking (us) | 0.36 | 126.2, stale | 110.8, stale |
| N = 20 without tracking (us) | 0.68 | 3.36 | 131.3, did not lock |
| lock point of N = 20 at 27 C and 125 C on its band (V) | 0.798, 0.543 | 0.804, 0.488 | 0.822, 0.525 |
| stored voltage at the exit of N = 20, with and without tracking (V) | 0.541, 0.798 | 0.662, 0.779 | 0.628, 0.823 |

The ring's drift from 27 to 125 C alone moves the lock point of these N out of the window, for the reasons of the drift margin above. The fix is the calibration in standby, which the tt run above tests.

### Width of the tracking pulse

The pulse lasts `TRACK_PULSE_CYCLES` ring cycles plus the divider's restart delay for an up pulse and minus it for a down pulse, and that delay (-0.85 to +0.86 ns in the exit runs of the three corners) is a large share of two ring cycles (1.7 to 3.3 ns). An up and a down pulse therefore move the stored voltage by different amounts, while the stale test counts every pulse as one nominal step (runs of the table above):

| run | up pulse (mV) | down pulse (mV) | step that the stale test counts (mV) | restart delay at that N (ns) |
|---|---|---|---|---|
| tt, N = 20 | +6.65 | -9.37 | 8.23 | -0.34 |
| tt, N = 13 | +10.40 | -8.41 | 9.80 | +0.39 |
| ss_hot, N = 13 | +5.83 | -8.21 | 9.95 | -0.34 |
| ff_cold, N = 20 | +10.63 | -8.23 | 7.44 | +0.30 |

The count of pulses then strays from the lock point by tens of millivolts over a long standby. At tt, N = 20 ended at 0.541 V, outside the window that starts at 0.6 V, without being marked stale, and N = 13 was marked stale at 0.631 V, still inside it. At ss_hot, N = 20 took 27 down pulses in a row without catching up with the drift, because its restart delay of +0.66 ns leaves a down pulse of about two thirds of its width. The calibration in standby does not remove this fault, it only changes what a false stale test costs (a calibration in standby instead of a search at the exit). A pulse whose width does not depend on the divider's delay (for example the same restart path for both directions and a pulse timed against a second reference edge), or a stale test that counts up and down pulses with their own weights, would remove it.

A calibration in standby leaves vctrl at the nearest preset, up to 0.1 V·VDD/1.8 from the trim's estimated lock point. In the first version of the calibration in standby the pulse count started from that estimate, so the bursts that carried vctrl from the preset to the lock point moved the tracked point away from the estimate by about the same amount. The controller and the model now start the tracked point at the preset's offset (`trim.preset_offset`, 0, 2d or 4d), where vctrl is. The tt figures above were run before that change.

## Runs and added time

The bench prints the CPU time that the drift and tracking add, without the whole ramps, which run only with `--full-ramp`. The model bench took 1789, 1518 and 1523 s of CPU time in these runs, with two simulations at a time on the shared machine.

| corner | simulations (s) | model (s) | added (s) | oscillator runs |
|---|---|---|---|---|
| tt | 155 | 3 | 158 | 2 range searches, 12 reference bands |
| ss_hot | 128 | 2 | 130 | 2 range searches, 12 reference bands |
| ff_cold | 107 | 4 | 112 | 2 range searches, 8 reference bands |

Each of these oscillator runs costs 9 to 11 s. The added time is above the 100 s a corner that the model bench was meant to grow by. One reference band a range would bring it to about 90 s at tt, at the cost shown in the first section.
