# pll_div: early first edge after reset

At tt with clk_div at 1800 MHz and at ss_hot at 1400 MHz, the first rising edge of fb came one clk_div edge early (edge N-1) while the period was still exactly N. In both runs rstb rose about 150 ps after a clk_div rising edge.

The first synchronizer flop is a kit sky130_fd_sc_hd__dfrtp_1. Its master latch is cleared by RESET_B only while CLK is high, because the clear acts through the feedback path. With D tied to vdd the master captures a one during every low phase in reset, and the high phase was too short to clear it again before the release. The slave, transparent while CLK is high, then passed the one straight to sync1, so the rising edge before the release was counted as edge 1.

The fix is to drive D of the first flop from rstb as well. In reset the master then captures a zero, and after the release it takes the one only in the next low phase, so the first edge counted is the first rising edge after the release. The tt run at 1800 MHz gave edge N after the fix.
