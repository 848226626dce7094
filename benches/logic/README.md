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
| closed | cp_en high | restart_when_locked, n_refused, standby_pin_locked, standby_bit_locked, writes_in_standby, standby_exit_timing, wrong_frequency_fast, wrong_frequency_slow, wrong_frequency_without_slip, count_errors, slips_in_a_window |

The first sample after a restore must equal the recorded sample, and every signal of the controller must equal its recorded value. This comparison counts as one check of the scenario, which also reports the waypoint as resumed_at. Recording stops at the first register write, standby request, forced or masked slip, fb glitch or chip fault, so no checkpoint contains a scenario's own stimulus. A scenario run alone finds no checkpoint and runs the whole cold start.

## Run time

The whole bench takes about 2 to 2.5 minutes of one core on the project's shared 8-core machine, against about 5.5 minutes before the cold start was shared. The time depends on the other load on the machine. Most of it is spent in the chip model (about 40% of the Python time), in cocotb's scheduling and in Icarus, whose cost rises with every fb edge because the sequencer's combinational block is evaluated again when the count changes.
