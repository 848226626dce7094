# pll_pfd design notes

## Slip raised at zero phase error

The first slip samplers were clocked by ref and fb through three 200 ps delay buffers (about 0.6 ns). At tt, slip was high at every phase error including zero. The sampled flip-flop output q_up rises about 0.29 ns after ref_clk and is cleared about 0.57 ns later, so it was still high at the 0.6 ns sample. The sampling delay must cover clock-to-Q plus the reset overlap before any window is left. Each chain now has three 400 ps buffers and one 200 ps buffer (about 1.4 ns), which places the slip threshold at 0.46 ns of phase error of either sign at tt.

## Timestep too small at clock edges

With the default current tolerance (abstol of 1 pA), some bench runs stopped with "timestep too small" at a reference edge, for example tdel_ns = 0.4375 and 0.25 at tt. A smaller or larger maximum step moved the failure to other delays rather than removing it. The bench now sets abstol to 0.1 nA, and every run since then has completed. The bench measures no current below a microampere, so the looser tolerance costs no accuracy there.

## Sampling delay moved with the phase error

The slip path was rebuilt as one TSPC flop, clocked by the earlier of ref_clk and fb_clk after a delay of about 1.4 ns, to cut the transistor count. The first delay stage was a NAND of ref_n and fb_n with two long-channel PMOS in parallel. At small phase errors both PMOS pulled up together and the delay fell from about 1.4 ns to 1.0 ns, which left a slip window below 0.21 ns at tt. The clocks are now combined by a NOR of minimum length, and the delay comes from the two inverters after it, each of whose slow edge is driven by one long-channel device (L = 1.43 um). The delay is then about 1.46 ns from ref_clk at every phase error, and the slip threshold lies at 0.44 ns of either sign at tt.

## Clock paths against the reference edge

The two clock paths of the detector are equal, but ref arrives with 200 ps edges from 50 ohm while fb comes from the divider's output stage with a much faster edge. The input inverter switches later on the slower edge, so at zero phase error at the pins dn starts first. In the static phase budget at the trimmed lock points (detector and pump bench, schematic), dn is then 5.7 ps wider than up at tt and 8.6 ps at ff_cold, and 0.6 ps narrower at ss_hot, which moves the static phase by +5.9, +6.6 and -0.6 ps. It is left in place, because a correction would hold only for one reference driver. The pfd bench now drives fb through the same copy of the divider's output stage and loads up, upb, dn and dnb with pll_cp itself.

## Reset time and slip window

The model reads both from the detector and pump bench through `bolster_ring.detector`. The reset time is each half's charge, as the later half, over its own DC current, averaged over up and dn at code 31 and vdd/2. The slip window is found in 200 ps steps and then 40 ps steps on each side, so each edge is known to within 20 ps. Schematic figures:

| corner | reset time | slip below | slip above |
|---|---|---|---|
| tt | 494 ps | -417 ps | +423 ps |
| ss_hot | 657 ps | -725 ps | +716 ps |
| ff_cold | 380 ps | -251 ps | +270 ps |
