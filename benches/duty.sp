ring and buffer duty cycle, band 4 at mid control
.param vctrl_v='0.9*vdd/1.8'

* supply, control and band 4
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl_v}
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 {vdd}
vr0 range0 0 0
vr1 range1 0 0

ven en_src 0 pwl(0 0 1n 0 1.2n {vdd})
ren en_src en 50

xvco vctrl band0 band1 band2 range0 range1 en ring vdd 0 pll_vco
xbuf ring en clk_out clk_div vdd 0 pll_buf

* loads: output pad and the divider itself, counting by 20 on its own supply
cload clk_out 0 0.2p
vdd_div vdd_div 0 {vdd}
xdiv clk_div 0 0 vdd_div 0 vdd_div vdd_div fb vdd_div 0 pll_div
cfb fb 0 10f

.option method=trap klu
.tran 10p 55n 0 10p

* 12 periods once the bias has settled
.meas tran t_first when v(clk_out)='vdd/2' rise=1 td=25n
.meas tran t_last when v(clk_out)='vdd/2' rise=13 td=25n
.meas tran t_fall when v(clk_out)='vdd/2' fall=7 td=25n
.meas tran t_rise when v(clk_out)='vdd/2' rise=7 td=25n
.meas tran period param='(t_last-t_first)/12'
.meas tran f_mhz param='1e-6/period'

* the seventh fall can precede the seventh rise, so the high time is folded into one period
.meas tran high param='t_fall-t_rise<0 ? t_fall-t_rise+period : t_fall-t_rise'
.meas tran duty_pct param='high/period*100'

* the divider tap, same cycles
.meas tran div_fall when v(clk_div)='vdd/2' fall=7 td=25n
.meas tran div_rise when v(clk_div)='vdd/2' rise=7 td=25n
.meas tran div_high param='div_fall-div_rise<0 ? div_fall-div_rise+period : div_fall-div_rise'
.meas tran div_duty_pct param='div_high/period*100'
.end
