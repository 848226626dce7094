pll_vco and pll_buf, one operating point
.param vctrl_v=0.9 b0=0 b1=0 b2=0

* supply, control and band
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl_v}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vr0 range0 0 0
vr1 range1 0 0

* the ring starts from its parked state when en rises
ven en_src 0 pwl(0 0 1n 0 1.2n {vdd})
ren en_src en 50

xvco vctrl band0 band1 band2 range0 range1 en ring vdd 0 pll_vco
xbuf ring en clk_out clk_div vdd 0 pll_buf

* loads: output pad and the divider itself, counting by 20 on its own supply
cload clk_out 0 0.2p
vdd_div vdd_div 0 {vdd}
xdiv clk_div 0 0 vdd_div 0 vdd_div vdd_div fb vdd_div 0 pll_div
cfb fb 0 10f

* 10 ps is 50 points a period at 2 GHz, the top of the fast corner
.option method=trap klu
.tran 10p 65n 0 10p

* frequency and duty over 12 periods once the bias has settled, within 0.3% by 20 ns after en
.meas tran t_first when v(clk_out)='vdd/2' rise=1 td=25n
.meas tran t_last when v(clk_out)='vdd/2' rise=13 td=25n
.meas tran t_fall when v(clk_out)='vdd/2' fall=7 td=25n
.meas tran t_rise when v(clk_out)='vdd/2' rise=7 td=25n
.meas tran period param='(t_last-t_first)/12'
.meas tran f_mhz param='1e-6/period'

* the seventh fall can precede the seventh rise, so the high time is folded into one period
.meas tran high param='t_fall-t_rise<0 ? t_fall-t_rise+period : t_fall-t_rise'
.meas tran duty_pct param='high/period*100'

* supply power over 40 ns, at least 15 periods in the slowest band
.meas tran i_vdd avg i(vdd) from=25n to=65n
.meas tran power_mw param='-i_vdd*vdd*1e3'
.end
