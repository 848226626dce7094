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
