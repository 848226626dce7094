# Loop run time

The first whole transistor loop held about 810 transistors, of which 550 were in the divider and the phase detector, most of them inside kit flip-flops and delay cells. At tt it ran at about 19 ms of CPU time per time point (4.4 Newton iterations each, with matrix load taking 80% of the time), so the planned 2.6 us settling run and 20 cycles at 5 ps steps would have taken about 75 minutes a corner. The first trial of 3 us was stopped after 27 minutes.

Three changes brought the loop bench to 12 minutes at tt (78,880 time points, 714 s of analysis time):

- The divider's counters, synchroniser and output flop were rebuilt from the project's own TSPC flip-flops, 322 to 138 transistors.
- The detector's slip path became one sampler and a long-channel delay, 228 to 117 transistors. The two detector flip-flops are still kit cells.
- The loop deck uses KLU and saves only the five vectors that the bench reads.

The settling run was also cut to 50 reference cycles, since the loop locks in about 0.6 us at tt.

## Settling run from the preset

The loop bench now starts from the preset that the controller applies and releases the loop in the controller's timing, so the settling run must carry the frequency step from the preset (up to about 0.1 V of vctrl) through the slow tail of C2 charging through R2. lock_time refuses a run whose last ten errors still drift by more than a fifth of the 50 ps band over ten cycles.

At 85 reference cycles after the release the run at tt was refused in a sign-off run (the last ten errors drifted by 12.6 ps). In three local runs at tt (schematic, the ring and pump as then drawn), the drift first fell below 10 ps after 70 to 74 cycles, but each run then sat near -15 ps for about 20 cycles and moved to +2 to +6 ps within six cycles, so the drift rose to 15 to 27 ps again at 88 to 96 cycles and passed for good only after about 100 cycles. The detector and pump bench shows no dead zone there (the charge against phase error is monotonic from -40 to +40 ps, with a slope of 150 to 290 uA), and the same step appears with and without device bypass, so its cause is not settled. The settling run is therefore 110 reference cycles (2.2 us) at every corner, of which the last 20 also give the held count, the spur and the power.

The run uses `.option bypass=1`, which skips the evaluation of devices whose terminal voltages have not moved. Over the first 150 ns it shortened the run by a fifth and moved the first phase errors by 12 to 35 ps, less than the 40 to 90 ps by which a 10 ps time step moves them against 20 ps. The 110-cycle run takes about 126,000 time points and 26 to 37 minutes of CPU time at tt on the shared machine (1542 to 2218 s of analysis time in local runs with other simulations running), which is most of the CI time.
