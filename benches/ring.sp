drawn pll_vco with pll_buf and the divider as load, band 7 and range 3 at the top of the accepted window
.include $ROOT/circuits/pll_buf.spice
.include $ROOT/circuits/pll_div.spice

* supply
vdd vdd 0 {vdd}

* control at 1.2 V scaled by the supply, through 50 ohm
vctrl_src ctrl_src 0 {1.2*vdd/1.8}
rctrl ctrl_src vctrl 50

* every bank capacitor off and the highest current range, from the controller's drive
vhigh high_src 0 {vdd}
rb0 high_src band0 1k
rb1 high_src band1 1k
rb2 high_src band2 1k
rr0 high_src range0 1k
rr1 high_src range1 1k

* enabled from the start, with the ring node held low for the operating point so that it starts at once
ven en_src 0 {vdd}
ren en_src en 50
.ic v(ring)=0

xvco vctrl band0 band1 band2 range0 range1 en ring vdd 0 pll_vco
xbuf ring en clk_out clk_div vdd 0 pll_buf

* loads: output pad and the divider, counting by 20 on its own supply
cload clk_out 0 0.2p
vdd_div vdd_div 0 {vdd}
xdiv clk_div 0 0 vdd_div 0 vdd_div vdd_div fb vdd_div 0 pll_div
cfb fb 0 10f

* wires between the blocks, as pll_top has them
cw_ring ring 0 3f
cw_clk_div clk_div 0 5f

* The operating point goes straight to gmin stepping, because the plain Newton start overflowed a kit
* model expression at ff_cold and ngspice printed an error, although gmin stepping then converged.
.option method=trap klu noopiter
.tran 5p 50n 0 5p

* two runs of 12 periods after the first 15 ns
.meas tran t_first when v(clk_out)='vdd/2' rise=1 td=15n
.meas tran t_middle when v(clk_out)='vdd/2' rise=13 td=15n
.meas tran t_last when v(clk_out)='vdd/2' rise=25 td=15n
.meas tran period_early param='(t_middle-t_first)/12'
.meas tran period param='(t_last-t_middle)/12'
.meas tran drift_pct param='100*(period_early/period-1)'

* a ring still settling reads as zero, which fails the row
.meas tran fmax_mhz param='abs(drift_pct) < 0.5 ? 1e-6/period : 0'
.end
