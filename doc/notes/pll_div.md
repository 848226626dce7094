# pll_div: early first edge after reset

At tt with clk_div at 1800 MHz and at ss_hot at 1400 MHz, the first rising edge of fb came one clk_div edge early (edge N-1) while the period was still exactly N. In both runs rstb rose about 150 ps after a clk_div rising edge.

The first synchronizer flop is a kit sky130_fd_sc_hd__dfrtp_1. Its master latch is cleared by RESET_B only while CLK is high, because the clear acts through the feedback path. With D tied to vdd the master captures a one during every low phase in reset, and the high phase was too short to clear it again before the release. The slave, transparent while CLK is high, then passed the one straight to sync1, so the rising edge before the release was counted as edge 1.

The fix is to drive D of the first flop from rstb as well. In reset the master then captures a zero, and after the release it takes the one only in the next low phase, so the first edge counted is the first rising edge after the release. After the fix both cases launch the first fb edge on clk_div edge N (tt at 1800 MHz and ss_hot at 1400 MHz, N = 12, 13 and 20).

# pll_div: charge sharing in the counter flops

In the first version of the transistor counter, bit 1 toggled back within the same cnt0b high phase, so the upper count advanced on both edges of cnt0b and terminal count was never reached. In every stage-1 stack the clock PMOS sat at the supply end. While cnt0b was low the inner stack nodes charged to vdd, and when cnt1b fell with cnt0b high the data PMOS dumped that charge onto the stage-1 node. The node rose to about 1.1 V, which discharged the evaluation node and flipped the output back.

The fix puts the clock PMOS next to the stage-1 node in every stack, as the prescaler already does. With the clock device off, the stack charge can no longer reach the node.

# pll_div: late swallow at ss_hot

At ss_hot with clk_div at 1300 MHz, N = 19 divided by 18. The n0 swallow is requested in the first half of the terminal-count cycle. For n[4:2] = 4 that cycle is entered through a carry from 3 to 4, which ripples through all three upper bits before term rises. modeb fell about 60 ps after the clk_div edge at which prescaler flop b samples it.

The fix widens the evaluation and output devices of bits 1 to 3, the pull-up of the term gate and the n0 branch of the swallow gate. After the fix, N = 12 to 20 divide exactly at ss_hot at 1300 MHz, and N = 17 and 19 at 1350 MHz.

# pll_div: ratios of the tracking nudge

The drift tracking burst in standby counts at N and nudges at N - 2 and N + 2, so the divider must also divide by 10, 11, 21 and 22. benches/div.sp was run at every ratio from 10 to 22, each at the clk_div frequencies where it is used (N times 50 MHz for the count ratio N and for the nudge ratios N ± 2 of N = 12 to 20, which is 600 MHz for 10 and 1000 MHz for 22), at tt, ss_hot and ff_cold, with nval, fin_mhz and advance set in scratch copies (schematic). Each ratio divided exactly over its first three fb periods at every point, 162 runs in all.

The first fb edge came on clk_div edge N after the release in every run where the release crossed mid-supply 0.5 periods before a clock edge. With the release 0.15 periods after a source clock edge (advance 0.85), it came on edge N - 1 in 18 runs at tt and ss_hot from 800 MHz up. In those runs rstb crossed mid-supply 1 to 22 ps after a clk_div rising edge, and that edge was counted as the first. With a finer sweep of the release at N = 20 and 1000 MHz, the window ends between 16 and 28 ps at tt, 22 and 37 ps at ss_hot and 1 and 23 ps at ff_cold.

| corner | rstb after the clk_div edge, counted as the first edge (ps) | rstb after the clk_div edge, not counted (ps) |
|---|---|---|
| tt | 8.5, 16.4 | 27.5, 30.8 |
| ss_hot | 0.8, 4.1, 10.6, 21.8 | 36.9, 46.8 |
| ff_cold | 0.7 | 23.0, 31.0 |

This is the recovery window of the first synchronizer flop, some 20 to 35 ps wide, and not the 150 ps early edge described above. A release that falls inside it is resolved to either edge. The tracking burst releases the divider asynchronously to the ring, so 2 to 4% of the releases at 1000 MHz give a first fb edge one ring cycle early. The count then reads its last edge one ring cycle earlier, and the nudge pulse is one ring cycle shorter (up) or longer (down). The divider was left as it is.
