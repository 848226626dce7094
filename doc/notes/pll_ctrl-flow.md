# pll_ctrl through the OpenROAD flow

## Half-cycle path behind the fb synchroniser

The first run of the flow missed setup by 14.2 ns at the slow corner after the clock tree, from the second fb synchroniser flop to acc_q[14]. Both synchroniser flops were clocked on the falling edge, so the Gray decode, the window and trim subtractions, the lock point comparison and the pump code accumulator all had to settle in the half cycle before the next rising edge. The decode was also written as a 13-stage XOR chain.

The second flop was first moved to the rising edge, with the decode rewritten in four levels, so that the sequencer still saw the same sample. The routed design then missed by 3.90 ns at the slow corner, because ABC mapped the decode back to ten XOR levels (4.1 ns) and the subtractions to ripple chains of full adders. Moving the decode between the two flops met timing in the routed design with OpenROAD's swap of arithmetic operators (0.37 ns of setup slack at the slow corner), but ABC made it a 13-stage XOR chain of 6 ns, which left the first flop only 2.7 ns to resolve. That design was dropped.

Both synchroniser flops are now on the falling edge again with nothing between them, and the decoded count is registered on the following rising edge. The decode has the half cycle and the arithmetic behind the new flop has a whole cycle. Each sample now reaches the sequencer one cycle later than before, which shifts every count window by one cycle. The first lock window after a release opens on the sample taken half a cycle after the divider's release, before the divider's first fb edge, so it still holds exactly 64 edges of a locked loop. Opening it one cycle later instead, on the same sample as before, delayed lock after a standby exit to 66.5 cycles after the release, beyond the one window that the logic bench allows. The logic bench gave 0 failures in 28 scenarios and 0 unknown outputs in its reset test with the final design.

## fb clock

fb was first timed at 400 MHz, the rate at which the 14-bit counter still holds a 2048-cycle count. Its incrementer, mapped to a ripple of half adders, took 4.8 ns at the slow corner and missed by 2.79 ns in the routed design. The controller never counts fb that fast. Its fastest count is band 7 of range 3 at vref_hi and N = 12, below 170 MHz even at ff_cold, where the extracted ring reaches 2037 MHz at 1.2 V·VDD/1.8. fb is now timed at 200 MHz.

With the stock ripple mapping the counter still missed by 0.41 ns after global routing. The platform's adder map, which builds every adder as a ripple of full and half adders, is therefore left out, and yosys and ABC build the adders as parallel prefixes. OpenROAD's swap of arithmetic operators (SWAP_ARITH_OPERATORS) also met timing but raised the synthesized area from about 19,100 um2 to about 28,600 um2 and took 3 minutes of synthesis.

## Run time

The first routed run took 21 minutes of wall time and 31 minutes of CPU time with two threads on the shared machine at a load average near 8. Pin access took about 3 minutes of wall time in global routing and again in detailed routing, detailed routing started from 1138 violations at 51% utilisation, and the repair after global routing spent 4 minutes on the path above that it could not mend.

The core utilisation was then lowered from 40% to 30%, which did not shorten detailed routing. In the run that the README names (35% utilisation after repair), detailed routing took 10.7 minutes of wall time and 1123 s of CPU time from 1755 violations down to none in six iterations, and the whole flow took 947 s of wall time and 1565 s of CPU time. That is more than the few minutes planned for the flow in CI. Fewer routing iterations would cut it but could leave violations, so the flow runs to the stock limit.

## LVS

The flow's `make lvs` stops in KLayout with "Can't find a value for a R, C or L device", at the resistor that the platform's CDL gives the tie cell (conb_1). It is left out of the script.

## Area of the drift tracking's stale test

The first drift tracking (0d0806b) counted the net pulses in 15 bits, multiplied the count by the step for N and judged the sum with a second copy of the lock window test. The routed design held 5265 cells in 33,406 um2, with 0.539 ns of setup slack at the slow corner, 0.158 ns of hold slack at the fast corner and no route violation. The flow's synthesis stage, run alone on variants of the controller, showed that the stale test was most of the growth:

| controller | synthesized area (um2) |
|---|---|
| before the park step, the lasting loss of lock and the drift tracking (b8c3b73) | 21,101 |
| 0d0806b with the stale test removed | 22,703 |
| 0d0806b, net pulses times the step, a second window test | 29,512 |
| the step summed with each pulse, a second window test | 26,570 |
| the step summed, the trim's own window test shared | 25,357 |
| the sum loaded with the trim's offset at the release, the trim's window test shared (49df1f5) | 24,514 |

The controller now keeps the tracked lock point itself, loaded with the trim's offset at the release that follows a search and moved by the step with each pulse, and judges it with the trim's window test, which is idle in standby. The routed design on 49df1f5 (`make flow`) has 4312 cells in 28,192 um2 at 34.9% utilisation, 0.430 ns of setup slack at the slow corner and 3.396 ns at the fast, 0.575 and 0.140 ns of hold slack, and no route violation. The worst setup path is still the fb counter's, whose minimum period is 4.57 ns of its 5 ns. The flow took 575 s of wall time and 1009 s of CPU time on the shared machine.

## Calibration in standby

The calibration in standby adds one flop and reuses the whole search, so it costs little area. The routed design on f9b16f1 (`make flow`) has 4367 cells in 28,838 um2 at 35.0% utilisation, 0.494 ns of setup slack at the slow corner and 3.435 ns at the fast, 0.632 and 0.149 ns of hold slack, no negative slack and no route violation. The flow took 570 s of wall time on the shared machine.
