pll_buf gated at eight phases of the ring, pll_vco at the 1000 MHz lock point of N = 20 at tt
* band 7 of range 1 locks at 1.145 V at tt on the drawn ring; vop scales with the supply as the presets do
.param b0=1 b1=1 b2=1 r0=1 r1=0 vop=1.145 f_op=1000e6 t_start=20n t_off=4n
.param t_step='(10+3/8)/f_op' t_stop='t_start+8*t_step+2n'
.param vth='0.2*vdd'

vdd vdd 0 {vdd}

* operating point
vctrl_src ctrl_src 0 {vop*vdd/1.8}
rctrl ctrl_src vctrl 50
vr0 r0_src 0 {r0*vdd}
vr1 r1_src 0 {r1*vdd}
rr0 r0_src range0 1k
rr1 r1_src range1 1k
vb0 b0_src 0 {b0*vdd}
vb1 b1_src 0 {b1*vdd}
vb2 b2_src 0 {b2*vdd}
rb0 b0_src band0 1k
rb1 b1_src band1 1k
rb2 b2_src band2 1k

* ring on throughout, started from a low ring node
vvco vco_src 0 {vdd}
rvco vco_src vco_en 1k
.ic v(ring)=0

* buffer off for t_off once per event, each event 3/8 of a period on in the ring's phase at f_op, so the
* eight events fall on every eighth of the period there
vbuf buf_src 0 pwl(0 {vdd}
+ {t_start+0*t_step} {vdd} {t_start+0*t_step+200p} 0 {t_start+0*t_step+t_off} 0 {t_start+0*t_step+t_off+200p} {vdd}
+ {t_start+1*t_step} {vdd} {t_start+1*t_step+200p} 0 {t_start+1*t_step+t_off} 0 {t_start+1*t_step+t_off+200p} {vdd}
+ {t_start+2*t_step} {vdd} {t_start+2*t_step+200p} 0 {t_start+2*t_step+t_off} 0 {t_start+2*t_step+t_off+200p} {vdd}
+ {t_start+3*t_step} {vdd} {t_start+3*t_step+200p} 0 {t_start+3*t_step+t_off} 0 {t_start+3*t_step+t_off+200p} {vdd}
+ {t_start+4*t_step} {vdd} {t_start+4*t_step+200p} 0 {t_start+4*t_step+t_off} 0 {t_start+4*t_step+t_off+200p} {vdd}
+ {t_start+5*t_step} {vdd} {t_start+5*t_step+200p} 0 {t_start+5*t_step+t_off} 0 {t_start+5*t_step+t_off+200p} {vdd}
+ {t_start+6*t_step} {vdd} {t_start+6*t_step+200p} 0 {t_start+6*t_step+t_off} 0 {t_start+6*t_step+t_off+200p} {vdd}
+ {t_start+7*t_step} {vdd} {t_start+7*t_step+200p} 0 {t_start+7*t_step+t_off} 0 {t_start+7*t_step+t_off+200p} {vdd})
rbuf buf_src buf_en 1k

xvco vctrl band0 band1 band2 range0 range1 vco_en ring vdd 0 pll_vco
xbuf ring buf_en clk_out clk_div vdd 0 pll_buf

* loads as in pll_top
cload clk_out 0 0.2p
xdiv clk_div 0 0 vdd 0 vdd vdd fb vdd 0 pll_div
cfb fb 0 10f
cw_ring ring 0 3f
cw_clk_div clk_div 0 5f
cw_buf_en buf_en 0 5f

.option method=trap klu
.tran 10p {t_stop} 0 10p

* period before the first event
.meas tran t_first when v(clk_out)='vdd/2' rise=1 td={t_start-12n}
.meas tran t_last when v(clk_out)='vdd/2' rise=11 td={t_start-12n}
.meas tran period param='(t_last-t_first)/10'
.meas tran f_mhz param='1e-6/period'

* last pulse before each enable and first pulse after it, timed at a fifth of the supply so that a
* runt which never reaches mid-supply is still timed
.meas tran stop_rise0 when v(clk_out)='vth' rise=last from={t_start+0*t_step-3n} to={t_start+0*t_step+t_off}
.meas tran stop_fall0 when v(clk_out)='vth' fall=last from={t_start+0*t_step-3n} to={t_start+0*t_step+t_off}
.meas tran start_rise0 when v(clk_out)='vth' rise=1 td={t_start+0*t_step+t_off}
.meas tran start_fall0 when v(clk_out)='vth' fall=1 td={t_start+0*t_step+t_off}
.meas tran stop_high0 param='stop_fall0-stop_rise0'
.meas tran start_high0 param='start_fall0-start_rise0'
.meas tran stop_rise1 when v(clk_out)='vth' rise=last from={t_start+1*t_step-3n} to={t_start+1*t_step+t_off}
.meas tran stop_fall1 when v(clk_out)='vth' fall=last from={t_start+1*t_step-3n} to={t_start+1*t_step+t_off}
.meas tran start_rise1 when v(clk_out)='vth' rise=1 td={t_start+1*t_step+t_off}
.meas tran start_fall1 when v(clk_out)='vth' fall=1 td={t_start+1*t_step+t_off}
.meas tran stop_high1 param='stop_fall1-stop_rise1'
.meas tran start_high1 param='start_fall1-start_rise1'
.meas tran stop_rise2 when v(clk_out)='vth' rise=last from={t_start+2*t_step-3n} to={t_start+2*t_step+t_off}
.meas tran stop_fall2 when v(clk_out)='vth' fall=last from={t_start+2*t_step-3n} to={t_start+2*t_step+t_off}
.meas tran start_rise2 when v(clk_out)='vth' rise=1 td={t_start+2*t_step+t_off}
.meas tran start_fall2 when v(clk_out)='vth' fall=1 td={t_start+2*t_step+t_off}
.meas tran stop_high2 param='stop_fall2-stop_rise2'
.meas tran start_high2 param='start_fall2-start_rise2'
.meas tran stop_rise3 when v(clk_out)='vth' rise=last from={t_start+3*t_step-3n} to={t_start+3*t_step+t_off}
.meas tran stop_fall3 when v(clk_out)='vth' fall=last from={t_start+3*t_step-3n} to={t_start+3*t_step+t_off}
.meas tran start_rise3 when v(clk_out)='vth' rise=1 td={t_start+3*t_step+t_off}
.meas tran start_fall3 when v(clk_out)='vth' fall=1 td={t_start+3*t_step+t_off}
.meas tran stop_high3 param='stop_fall3-stop_rise3'
.meas tran start_high3 param='start_fall3-start_rise3'
.meas tran stop_rise4 when v(clk_out)='vth' rise=last from={t_start+4*t_step-3n} to={t_start+4*t_step+t_off}
.meas tran stop_fall4 when v(clk_out)='vth' fall=last from={t_start+4*t_step-3n} to={t_start+4*t_step+t_off}
.meas tran start_rise4 when v(clk_out)='vth' rise=1 td={t_start+4*t_step+t_off}
.meas tran start_fall4 when v(clk_out)='vth' fall=1 td={t_start+4*t_step+t_off}
.meas tran stop_high4 param='stop_fall4-stop_rise4'
.meas tran start_high4 param='start_fall4-start_rise4'
.meas tran stop_rise5 when v(clk_out)='vth' rise=last from={t_start+5*t_step-3n} to={t_start+5*t_step+t_off}
.meas tran stop_fall5 when v(clk_out)='vth' fall=last from={t_start+5*t_step-3n} to={t_start+5*t_step+t_off}
.meas tran start_rise5 when v(clk_out)='vth' rise=1 td={t_start+5*t_step+t_off}
.meas tran start_fall5 when v(clk_out)='vth' fall=1 td={t_start+5*t_step+t_off}
.meas tran stop_high5 param='stop_fall5-stop_rise5'
.meas tran start_high5 param='start_fall5-start_rise5'
.meas tran stop_rise6 when v(clk_out)='vth' rise=last from={t_start+6*t_step-3n} to={t_start+6*t_step+t_off}
.meas tran stop_fall6 when v(clk_out)='vth' fall=last from={t_start+6*t_step-3n} to={t_start+6*t_step+t_off}
.meas tran start_rise6 when v(clk_out)='vth' rise=1 td={t_start+6*t_step+t_off}
.meas tran start_fall6 when v(clk_out)='vth' fall=1 td={t_start+6*t_step+t_off}
.meas tran stop_high6 param='stop_fall6-stop_rise6'
.meas tran start_high6 param='start_fall6-start_rise6'
.meas tran stop_rise7 when v(clk_out)='vth' rise=last from={t_start+7*t_step-3n} to={t_start+7*t_step+t_off}
.meas tran stop_fall7 when v(clk_out)='vth' fall=last from={t_start+7*t_step-3n} to={t_start+7*t_step+t_off}
.meas tran start_rise7 when v(clk_out)='vth' rise=1 td={t_start+7*t_step+t_off}
.meas tran start_fall7 when v(clk_out)='vth' fall=1 td={t_start+7*t_step+t_off}
.meas tran stop_high7 param='stop_fall7-stop_rise7'
.meas tran start_high7 param='start_fall7-start_rise7'

* ring phase at each disable, a share of the period after the ring's last rise
.meas tran en_fall0 when v(buf_en)='vdd/2' fall=1 td={t_start+0*t_step}
.meas tran ring_rise0 when v(ring)='vdd/2' rise=last from={t_start+0*t_step-2n} to={t_start+0*t_step+100p}
.meas tran phase0 param='(en_fall0-ring_rise0)/period'
.meas tran en_fall1 when v(buf_en)='vdd/2' fall=1 td={t_start+1*t_step}
.meas tran ring_rise1 when v(ring)='vdd/2' rise=last from={t_start+1*t_step-2n} to={t_start+1*t_step+100p}
.meas tran phase1 param='(en_fall1-ring_rise1)/period'
.meas tran en_fall2 when v(buf_en)='vdd/2' fall=1 td={t_start+2*t_step}
.meas tran ring_rise2 when v(ring)='vdd/2' rise=last from={t_start+2*t_step-2n} to={t_start+2*t_step+100p}
.meas tran phase2 param='(en_fall2-ring_rise2)/period'
.meas tran en_fall3 when v(buf_en)='vdd/2' fall=1 td={t_start+3*t_step}
.meas tran ring_rise3 when v(ring)='vdd/2' rise=last from={t_start+3*t_step-2n} to={t_start+3*t_step+100p}
.meas tran phase3 param='(en_fall3-ring_rise3)/period'
.meas tran en_fall4 when v(buf_en)='vdd/2' fall=1 td={t_start+4*t_step}
.meas tran ring_rise4 when v(ring)='vdd/2' rise=last from={t_start+4*t_step-2n} to={t_start+4*t_step+100p}
.meas tran phase4 param='(en_fall4-ring_rise4)/period'
.meas tran en_fall5 when v(buf_en)='vdd/2' fall=1 td={t_start+5*t_step}
.meas tran ring_rise5 when v(ring)='vdd/2' rise=last from={t_start+5*t_step-2n} to={t_start+5*t_step+100p}
.meas tran phase5 param='(en_fall5-ring_rise5)/period'
.meas tran en_fall6 when v(buf_en)='vdd/2' fall=1 td={t_start+6*t_step}
.meas tran ring_rise6 when v(ring)='vdd/2' rise=last from={t_start+6*t_step-2n} to={t_start+6*t_step+100p}
.meas tran phase6 param='(en_fall6-ring_rise6)/period'
.meas tran en_fall7 when v(buf_en)='vdd/2' fall=1 td={t_start+7*t_step}
.meas tran ring_rise7 when v(ring)='vdd/2' rise=last from={t_start+7*t_step-2n} to={t_start+7*t_step+100p}
.meas tran phase7 param='(en_fall7-ring_rise7)/period'

* clk_out held low while the buffer is off
.meas tran off_peak0 max v(clk_out) from={t_start+0*t_step+2n} to={t_start+0*t_step+t_off}
.meas tran off_peak1 max v(clk_out) from={t_start+1*t_step+2n} to={t_start+1*t_step+t_off}
.meas tran off_peak2 max v(clk_out) from={t_start+2*t_step+2n} to={t_start+2*t_step+t_off}
.meas tran off_peak3 max v(clk_out) from={t_start+3*t_step+2n} to={t_start+3*t_step+t_off}
.meas tran off_peak4 max v(clk_out) from={t_start+4*t_step+2n} to={t_start+4*t_step+t_off}
.meas tran off_peak5 max v(clk_out) from={t_start+5*t_step+2n} to={t_start+5*t_step+t_off}
.meas tran off_peak6 max v(clk_out) from={t_start+6*t_step+2n} to={t_start+6*t_step+t_off}
.meas tran off_peak7 max v(clk_out) from={t_start+7*t_step+2n} to={t_start+7*t_step+t_off}
.meas tran off_peak_v param='max(max(max(off_peak0,off_peak1),max(off_peak2,off_peak3)),max(max(off_peak4,off_peak5),max(off_peak6,off_peak7)))'

.meas tran shortest_stop param='min(min(min(stop_high0,stop_high1),min(stop_high2,stop_high3)),min(min(stop_high4,stop_high5),min(stop_high6,stop_high7)))'
.meas tran shortest_start param='min(min(min(start_high0,start_high1),min(start_high2,start_high3)),min(min(start_high4,start_high5),min(start_high6,start_high7)))'
.meas tran pulse_share param='min(shortest_stop,shortest_start)/(period/2)'
.end
