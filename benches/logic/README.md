# Logic bench

The logic bench runs pll_ctrl in Icarus through cocotb, with the exact chip model of `bolster_ring/model/chip.py` in place of the analog blocks, and then the reset test of `pll_ctrl_reset_tb.sv`. `python -m benches.logic.run` prints failures, scenarios and unknown_outputs, and writes every scenario's checks and figures to scenarios.md in its run folder. A scenario can be run alone with `--testcase`.

## Closed loop

Every output of the controller is sampled at ReadOnly after each reference edge, and the chip model is run over the half cycle that follows with those outputs as its controls. The fb edges that it returns are driven onto fb_i as 1 ns pulses, and its slip level onto slip_i 0.5 ns before the next reference edge. The reference clock is generated in the GPI layer.

## Shared cold start

Most scenarios begin with the same cold start at tt and N = 20 and differ only after some point of the sequence. The first scenario that runs this cold start (cold_start_tt) records a checkpoint at the first sample of each waypoint below. A checkpoint holds every flop of the controller and its fb counter, the controller's inputs, a copy of the chip model, the bench's history of samples, counts and fb edges, and the fb pulses still due. A scenario that starts at a waypoint restores the checkpoint and carries on from there, so the controller and the chip model go through the same states as in a cold start of its own.

| waypoint | first sample with | scenarios that resume there |
|---|---|---|
| range | state range | restart_in_range_search |
| band | state band | restart_in_band_search, standby_pin_in_band_search |
| trim_lo | state trim_lo | standby_bit_in_trim |
| trim_hi | state trim_hi | restart_in_trim |
| hold | state hold | restart_in_release |
| track | state track | restart_before_lock |
| closed | cp_en high | restart_when_locked, n_refused, standby_pin_locked, standby_bit_locked, writes_in_standby, standby_exit_timing, wrong_frequency_fast, wrong_frequency_slow, wrong_frequency_without_slip, count_errors, slips_in_a_window, standby_with_fb_late, lasting_loss_of_lock, short_upset, drift_tracked, standby_long_without_tracking |

The first sample after a restore must equal the recorded sample, and every signal of the controller must equal its recorded value. This comparison counts as one check of the scenario, which also reports the waypoint as resumed_at. Recording stops at the first register write, standby request, forced or masked slip, fb glitch or chip fault, so no checkpoint contains a scenario's own stimulus. A scenario run alone finds no checkpoint and runs the whole cold start.

## Standby, loss of lock and drift

Every standby entered through the bench's entry helper checks the order of the pins: pfd_rstb, cp_en and the preset off on a falling edge, then vco_en, buf_en and div_rstb off on the next rising edge, and the sequencer parked in standby there. The scenarios below cover the entry with a lagging fb, the loss of lock and the drift tracking.

| scenario | what it shows |
|---|---|
| standby_with_fb_late | standby written on the edge after an exit's divider release, with the chip model's restart error at 1 ns, so that fb lags by about 1 ns on the last reference edge that the detector sees. That edge's up pulse ends at its fb edge, and the filter moves by its charge alone. |
| lasting_loss_of_lock | the ring's curves scaled by 0.85, which leaves 1000 MHz outside the locked band. A new search starts 16 lock windows after the loss of lock, and the loop locks again at the search's result. |
| short_upset | eight forced slips in a window while the curves step by 1%. Lock returns, and no search follows over 18 windows. |
| drift_tracked | tracking on, the ring 0.2% slower before each of three bursts and then 0.12% faster before each of three more. Every pulse follows its own count, the first three are up and the last three down, and an exit requested during the count of the next burst parks it and relocks in one window. |
| drift_stale | bands 5 and 6 redrawn so that the trim's lock point is 1.179 V, then the ring 0.3% slower before each burst. At the pulse where trim.track_stale says so, the controller calibrates again in standby with buf_en low throughout, holds the new nearest preset, parks in the entry's order, and picks a new band whose counts and codes match trim.py. The next burst comes a tracking period after that park and tracks from the new trim's offset, and the exit relocks in one window. |
| drift_stale_fb_dead | as drift_stale, with fb dead during the calibration in standby. It ends with cal_error, the calibration stays stale, no burst follows over 1.25 periods, and the exit searches again and locks. |
| drift_stale_exit_in_search | as drift_stale, with the exit requested during the band search in standby. buf_en rises within four cycles and stays high, and the search goes on to an ordinary release and lock. |
| standby_long_without_tracking | tracking off and the ring 1% slower, for 1.25 tracking periods. Every pin keeps its standby level and the drift timer stays at zero. |

For each burst the bench checks the timing of the pins against the controller's sequence (rtl/README.md), counts the fb edges that it drove between the divider's release and the sampling edge, and requires the ratio that trim.track_direction and trim.track_ratio give for that count. It then checks in the chip model that the first fb edge after the pulse's release comes the restart error plus the new ratio's ring cycles after it, that the detector's comparison at the next reference edge has the pulse's sign and ends at that fb edge, and that the charge on the filter moves by the pump current times that width, within 30%.

A tracking period is 8192 reference cycles, and a standby of 10 ms holds about 60 of them, too long for Icarus. The drift scenarios therefore move the ring by 0.12 to 0.3% a period, far faster than any die warms, so that a few periods show what a long standby would. Their chip model has a restart error of 0.5 ns, within the first errors of -0.19 to 0.82 ns that the standby bench measured after an exit on transistors. With the 3 ns of the other scenarios, a down pulse of two ring cycles at 1000 MHz would become an up pulse.

## Run time

The whole bench takes about 1.5 to 2.5 minutes of one core on the project's shared 8-core machine, against about 5.5 minutes before the cold start was shared. The six scenarios of standby, loss of lock and drift added about 25 s (85 s for the whole bench on 49df1f5), most of it in the drift scenarios' standby periods. The time depends on the other load on the machine. Most of it is spent in the chip model (about 40% of the Python time), in cocotb's scheduling and in Icarus, whose cost rises with every fb edge because the sequencer's combinational block is evaluated again when the count changes.
