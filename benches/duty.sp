pll_vco and pll_buf with the divider as load, at the 1000 MHz lock point of N = 20
* The operating point is the loop bench's at tt on the drawn ring (ring_lock_v of the clean-clone CI run on
* 2606f69): the range and band that the controller picks for N = 20 and the control voltage where they run at
* 1000 MHz (range 2, band 5, 0.7952 V). Band 7 of range 2 already runs above 1000 MHz below the window, so
* band 5 is where the output runs fastest in use. The point is set on the next line alone and scales with the
* supply as the presets do.
* 40 ns and 15 ps gave the duty cycle of 55 ns and 10 ps within 0.02 point at tt and ss_hot
.param r0=0 r1=1 b0=1 b1=0 b2=1 vop=0.7952 t_stop=40n t_max=15p

* supply, the ring's own supply sensed
vdd vdd 0 {vdd}
vsense vdd vdd_vco 0

* control through 50 ohm
vctrl_src ctrl_src 0 {vop*vdd/1.8}
rctrl ctrl_src vctrl 50

* band and range bits from the controller's drive
vr0_src r0_src 0 {r0*vdd}
vr1_src r1_src 0 {r1*vdd}
rr0 r0_src range0 1k
rr1 r1_src range1 1k
vb0 b0_src 0 {b0*vdd}
vb1 b1_src 0 {b1*vdd}
vb2 b2_src 0 {b2*vdd}
rb0 b0_src band0 1k
rb1 b1_src band1 1k
rb2 b2_src band2 1k

* enabled from the start, with the ring node held low for the operating point so that it starts at once
ven en_src 0 {vdd}
ren en_src en 50
.ic v(ring)=0

xvco vctrl band0 band1 band2 range0 range1 en ring vdd_vco 0 pll_vco
xbuf ring en clk_out clk_div vdd 0 pll_buf

* loads: output pad and the divider itself, counting by 20 on its own supply
cload clk_out 0 0.2p
vdd_div vdd_div 0 {vdd}
xdiv clk_div 0 0 vdd_div 0 vdd_div vdd_div fb vdd_div 0 pll_div
cfb fb 0 10f

* wires between the blocks, as pll_top has them; without them the ring runs 1.3% fast against the loop at tt
cw_ring ring 0 3f
cw_clk_div clk_div 0 5f

.option method=trap klu
.tran 10p {t_stop} 0 {t_max}

* 12 periods within the last 25 ns
.meas tran t_first when v(clk_out)='vdd/2' rise=1 td={t_stop-25n}
.meas tran t_last when v(clk_out)='vdd/2' rise=13 td={t_stop-25n}
.meas tran t_fall when v(clk_out)='vdd/2' fall=7 td={t_stop-25n}
.meas tran t_rise when v(clk_out)='vdd/2' rise=7 td={t_stop-25n}
.meas tran period param='(t_last-t_first)/12'
.meas tran f_mhz param='1e-6/period'

* the ring node at mid-supply over the same cycle, which parts the ring's own duty from the buffer's
.meas tran ring_fall when v(ring)='vdd/2' fall=7 td={t_stop-25n}
.meas tran ring_rise when v(ring)='vdd/2' rise=7 td={t_stop-25n}
.meas tran ring_high param='ring_fall-ring_rise<0 ? ring_fall-ring_rise+period : ring_fall-ring_rise'
.meas tran ring_duty_pct param='ring_high/period*100'

* the seventh fall can precede the seventh rise, so the high time is folded into one period
.meas tran high param='t_fall-t_rise<0 ? t_fall-t_rise+period : t_fall-t_rise'
.meas tran duty_pct param='high/period*100'

* ring supply over the same stretch
.meas tran i_vco avg i(vsense) from={t_stop-25n} to={t_stop}
.meas tran power_mw param='i_vco*vdd*1e3'
.end
