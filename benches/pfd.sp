pll_pfd bench, pulse widths, reset overlap, output skew and slip
.param tdel_ns=2
.param tref=12n
.param tcheck=108n

* supply and clocks
vdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} {tref} 200p 200p 9.8n 20n)
rref ref_src ref 50
vfb fb_src 0 pulse(0 {vdd} {tref+tdel_ns*1n} 200p 200p 9.8n 20n)
rfb fb_src fb 50

* rstb is dropped again after the measured cycles to show the hold
vrstb rstb_src 0 pwl(0 0 5n 0 5.2n {vdd} 110n {vdd} 110.2n 0)
rrstb rstb_src rstb 50

xdut ref fb rstb up upb dn dnb slip vdd 0 pll_pfd

* steering switch gates
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
cslip slip 0 10f

* the default 1 pA current tolerance stalls Newton at some clock edges (timestep too small)
.option method=trap abstol=1e-10
.tran 4p 150n 0 4p

* pulse widths over cycles 3 to 5
.meas tran up3 trig v(up) val='vdd/2' rise=3 targ v(up) val='vdd/2' fall=3
.meas tran up4 trig v(up) val='vdd/2' rise=4 targ v(up) val='vdd/2' fall=4
.meas tran up5 trig v(up) val='vdd/2' rise=5 targ v(up) val='vdd/2' fall=5
.meas tran dn3 trig v(dn) val='vdd/2' rise=3 targ v(dn) val='vdd/2' fall=3
.meas tran dn4 trig v(dn) val='vdd/2' rise=4 targ v(dn) val='vdd/2' fall=4
.meas tran dn5 trig v(dn) val='vdd/2' rise=5 targ v(dn) val='vdd/2' fall=5
.meas tran up_ns param='(up3+up4+up5)/3*1e9'
.meas tran dn_ns param='(dn3+dn4+dn5)/3*1e9'
.meas tran net_ns param='up_ns-dn_ns'

* overlap of up and dn in cycle 3
.meas tran up_rise when v(up)='vdd/2' rise=3
.meas tran up_fall when v(up)='vdd/2' fall=3
.meas tran dn_rise when v(dn)='vdd/2' rise=3
.meas tran dn_fall when v(dn)='vdd/2' fall=3
.meas tran reset_ps param='(min(up_fall,dn_fall)-max(up_rise,dn_rise))*1e12'

* true and complement crossings in cycle 3
.meas tran upb_fall when v(upb)='vdd/2' fall=3
.meas tran upb_rise when v(upb)='vdd/2' rise=3
.meas tran dnb_fall when v(dnb)='vdd/2' fall=3
.meas tran dnb_rise when v(dnb)='vdd/2' rise=3
.meas tran skew_ps param='max(abs(upb_fall-up_rise),abs(upb_rise-up_fall))*1e12'
.meas tran dn_skew_ps param='max(abs(dnb_fall-dn_rise),abs(dnb_rise-dn_fall))*1e12'

* supply power over cycles 3 and 4
.meas tran ivdd avg i(vdd) from=52n to=92n
.meas tran power_uw param='-ivdd*vdd*1e6'

* slip after cycle 5, then the hold under rstb low
.meas tran slip_v find v(slip) at={tcheck}
.meas tran hold_up_v max v(up) from=111n to=150n
.meas tran hold_dn_v max v(dn) from=111n to=150n
.meas tran hold_slip_v find v(slip) at=150n

.end
