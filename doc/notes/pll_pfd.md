# pll_pfd design notes

## Slip raised at zero phase error

The first slip samplers were clocked by ref and fb through three 200 ps delay buffers (about 0.6 ns). At tt, slip was high at every phase error including zero. The sampled flip-flop output q_up rises about 0.29 ns after ref_clk and is cleared about 0.57 ns later, so it was still high at the 0.6 ns sample. The sampling delay must cover clock-to-Q plus the reset overlap before any window is left. Each chain now has three 400 ps buffers and one 200 ps buffer (about 1.4 ns), which places the slip threshold at 0.46 ns of phase error of either sign at tt.

## Timestep too small at clock edges

With the default current tolerance (abstol of 1 pA), some bench runs stopped with "timestep too small" at a reference edge, for example tdel_ns = 0.4375 and 0.25 at tt. A smaller or larger maximum step moved the failure to other delays rather than removing it. The bench now sets abstol to 0.1 nA, and every run since then has completed. The bench measures no current below a microampere, so the looser tolerance costs no accuracy there.

## Sampling delay moved with the phase error

The slip path was rebuilt as one TSPC flop, clocked by the earlier of ref_clk and fb_clk after a delay of about 1.4 ns, to cut the transistor count. The first delay stage was a NAND of ref_n and fb_n with two long-channel PMOS in parallel. At small phase errors both PMOS pulled up together and the delay fell from about 1.4 ns to 1.0 ns, which left a slip window below 0.21 ns at tt. The clocks are now combined by a NOR of minimum length, and the delay comes from the two inverters after it, each of whose slow edge is driven by one long-channel device (L = 1.43 um). The delay is then about 1.46 ns from ref_clk at every phase error, and the slip threshold lies at 0.44 ns of either sign at tt.
