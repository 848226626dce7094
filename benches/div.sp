pll_div bench, divide ratio, first edge after reset and power
.param fin_mhz=1000 nval=20
.param tclk={1/(fin_mhz*1e6)}
.param advance=0.5
.param trel={(floor(5e-9/tclk)+1-advance)*tclk}
.param tstop={trel+(4*nval+4.3)*tclk}

* n0 to n4 are the binary digits of nval
.param bit0={nval-2*floor(nval/2)}
.param bit1={floor(nval/2)-2*floor(nval/4)}
.param bit2={floor(nval/4)-2*floor(nval/8)}
.param bit3={floor(nval/8)-2*floor(nval/16)}
.param bit4={floor(nval/16)-2*floor(nval/32)}

* supplies, the divider on its own source
vdiv vdd_div 0 {vdd}
vaux vdd 0 {vdd}
vn0 n0 0 {vdd*bit0}
vn1 n1 0 {vdd*bit1}
vn2 n2 0 {vdd*bit2}
vn3 n3 0 {vdd*bit3}
vn4 n4 0 {vdd*bit4}

* clock through 50 ohm and a kit inverter pair
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {0.5*tclk-50p} {tclk})
rclk clk_src clk_in 50
xdrv0 clk_in 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xdrv1 clk_n 0 0 vdd vdd clk_div sky130_fd_sc_hd__inv_2
cw_clk_div clk_div 0 5f

* release crosses vdd/2 at trel, advance periods ahead of a source clock edge
vrstb rstb_src 0 pwl(0 0 {trel-100p} 0 {trel+100p} {vdd})
rrstb rstb_src rstb 50

xdut clk_div n0 n1 n2 n3 n4 rstb fb vdd_div 0 pll_div

* pfd input inverter and controller input
xload0 fb 0 0 vdd vdd fb_pfd sky130_fd_sc_hd__inv_1
xload1 fb 0 0 vdd vdd fb_ctrl sky130_fd_sc_hd__inv_1
cw_fb fb 0 10f

.option method=trap klu
.tran 20p {tstop} 0 20p

* edge 1 is the first clk_div rise after rstb crosses vdd/2
.meas tran t_e1 when v(clk_div)='vdd/2' rise=1 td={trel}
.meas tran t_fb1 when v(fb)='vdd/2' rise=1
.meas tran t_fb2 when v(fb)='vdd/2' rise=2
.meas tran t_fb3 when v(fb)='vdd/2' rise=3
.meas tran t_fb4 when v(fb)='vdd/2' rise=4
.meas tran ratio_first param='(t_fb2-t_fb1)*fin_mhz*1e6'
.meas tran ratio param='(t_fb3-t_fb2)*fin_mhz*1e6'
.meas tran ratio_last param='(t_fb4-t_fb3)*fin_mhz*1e6'
.meas tran first_edge_cycles param='(t_fb1-t_e1)*fin_mhz*1e6'
.meas tran first_edge_count param='floor((t_fb1-t_e1)*fin_mhz*1e6)+1'

* fb stays high long enough for kit flops
.meas tran t_fb2_fall when v(fb)='vdd/2' fall=2
.meas tran fb_high_ns param='(t_fb2_fall-t_fb2)*1e9'

* the window is two whole fb periods, so its phase does not matter
.meas tran i_div avg i(vdiv) from={trel+(nval+3)*tclk} to={trel+(3*nval+3)*tclk}
.meas tran power_mw param='-i_div*vdd*1e3'

.end
