preset sequence into the loop filter with the pump disabled
vdd vdd 0 {vdd}

* preset 10, 01, 11, then 00 with the loop open and en low
vpre1_src pre1_src 0 pwl(0 0 3u 0 3.0002u {vdd} 6u {vdd} 6.0002u 0 9u 0 9.0002u {vdd})
vpre0_src pre0_src 0 pwl(0 {vdd} 3u {vdd} 3.0002u 0 9u 0 9.0002u {vdd})
rpre1_src pre1_src pre1_in 50
rpre0_src pre0_src pre0_in 50
xpre1 pre1_in 0 0 vdd vdd preset1 sky130_fd_sc_hd__inv_2
xpre0 pre0_in 0 0 vdd vdd preset0 sky130_fd_sc_hd__inv_2

xbias vdd iref vref_lo vref_mid vref_hi vdd 0 pll_bias
xdut 0 vdd 0 vdd 0 preset0 preset1 vdd vdd vdd vdd vdd 0 iref
+ vref_lo vref_mid vref_hi vctrl vdd 0 pll_cp

xlf vctrl 0 pll_lf
.ic v(vctrl)=0 v(xlf.nz)=0

.option method=trap
.tran 1n 12u 0 2n

.meas tran vmid_v find v(vctrl) at=3u
.meas tran vlo_v find v(vctrl) at=6u
.meas tran vhi_v find v(vctrl) at=9u
.meas tran mid_error_mv find par('1000*(v(vctrl)-v(vref_mid))') at=3u
.meas tran lo_error_mv find par('1000*(v(vctrl)-v(vref_lo))') at=6u
.meas tran hi_error_mv find par('1000*(v(vctrl)-v(vref_hi))') at=9u
.meas tran mid_c2_error_mv find par('1000*(v(xlf.nz)-v(vref_mid))') at=3u
.meas tran lo_c2_error_mv find par('1000*(v(xlf.nz)-v(vref_lo))') at=6u
.meas tran hi_c2_error_mv find par('1000*(v(xlf.nz)-v(vref_hi))') at=9u

* settling of c2 to within 5 mV, from the start of each phase
.meas tran t_mid when par('v(xlf.nz)-v(vref_mid)')=-0.005 rise=1
.meas tran t_lo when par('v(xlf.nz)-v(vref_lo)')=0.005 fall=1 td=3u
.meas tran t_hi when par('v(xlf.nz)-v(vref_hi)')=-0.005 rise=1 td=6u
.meas tran settle_mid_us param='t_mid*1e6'
.meas tran settle_lo_us param='(t_lo-3u)*1e6'
.meas tran settle_hi_us param='(t_hi-6u)*1e6'

* release to the loop with en low: vctrl floats on the filter
.meas tran v_release find v(vctrl) at=9.5u
.meas tran v_hold find v(vctrl) at=12u
.meas tran release_step_mv param='1000*(v_release-vhi_v)'
.meas tran hold_drift_mv param='1000*(v_hold-v_release)'
.end
