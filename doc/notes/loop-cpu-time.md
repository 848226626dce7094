# Loop run time

The first whole transistor loop held about 810 transistors, of which 550 were in the divider and the phase detector, most of them inside kit flip-flops and delay cells. At tt it ran at about 19 ms of CPU time per time point (4.4 Newton iterations each, with matrix load taking 80% of the time), so the planned 2.6 us settling run and 20 cycles at 5 ps steps would have taken about 75 minutes a corner. The first trial of 3 us was stopped after 27 minutes.

Three changes brought the loop bench to 12 minutes at tt (78,880 time points, 714 s of analysis time):

- The divider's counters, synchroniser and output flop were rebuilt from the project's own TSPC flip-flops, 322 to 138 transistors.
- The detector's slip path became one sampler and a long-channel delay, 228 to 117 transistors. The two detector flip-flops are still kit cells.
- The loop deck uses KLU and saves only the five vectors that the bench reads.

The settling run was also cut to 50 reference cycles, since the loop locks in about 0.6 us at tt.
