bias start-up, unit current and presets
* supply ramps from zero, then en is dropped and raised again
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_bias vdd_bias 0 pwl(0 0 1u {vdd})
ven_src en_src 0 pwl(0 0 5u 0 5.0002u {vdd} 8u {vdd} 8.0002u 0)
ren_src en_src en_in 50
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut en iref_bias vref_lo vref_mid vref_hi vdd_bias 0 pll_bias
viref iref_bias iref 0

* pump as the iref load, in standby
xcp 0 vdd 0 vdd 0 0 0 vdd vdd vdd vdd vdd 0 iref vref_lo vref_mid vref_hi vctrl vdd 0 pll_cp
cvctrl vctrl 0 42p

.option method=trap
.tran 1n 12u 0 2n

.meas tran i_unit avg i(viref) from=4.5u to=5u
.meas tran i_supply avg i(vdd_bias) from=4.5u to=5u
.meas tran i_ramp find i(viref) at=3u
.meas tran i_off avg i(vdd_bias) from=7.5u to=8u
.meas tran i_en find i(viref) at=10u
.meas tran i_end avg i(viref) from=11.5u to=12u
.meas tran vref_lo_v avg v(vref_lo) from=4.5u to=5u
.meas tran vref_mid_v avg v(vref_mid) from=4.5u to=5u
.meas tran vref_hi_v avg v(vref_hi) from=4.5u to=5u
.meas tran vref_mid_en find v(vref_mid) at=10u
.meas tran i_unit_ua param='i_unit*1e6'
.meas tran power_uw param='-i_supply*vdd*1e6'
.meas tran off_na param='-i_off*1e9'
.meas tran ramp_error_pct param='100*(i_ramp/i_unit-1)'
.meas tran en_error_pct param='100*(i_en/i_end-1)'
.meas tran vref_en_error_mv param='1000*(vref_mid_en-vref_mid_v)'
.end
