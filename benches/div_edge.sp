pll_div output edge, slew of fb into its loads and noise at its switching point
.param fin_mhz=1000 nval=12
.param tclk={1/(fin_mhz*1e6)}
.param trel={(floor(5e-9/tclk)+0.5)*tclk}
.param tstop={trel+(nval+3.5)*tclk}

* n0 to n4 are the binary digits of nval
.param bit0={nval-2*floor(nval/2)}
.param bit1={floor(nval/2)-2*floor(nval/4)}
.param bit2={floor(nval/4)-2*floor(nval/8)}
.param bit3={floor(nval/8)-2*floor(nval/16)}
.param bit4={floor(nval/16)-2*floor(nval/32)}

vdiv vdd_div 0 {vdd}
vaux vdd 0 {vdd}
vn0 n0 0 {vdd*bit0}
vn1 n1 0 {vdd*bit1}
vn2 n2 0 {vdd*bit2}
vn3 n3 0 {vdd*bit3}
vn4 n4 0 {vdd*bit4}

* clock through 50 ohm and a kit inverter pair, ac input for .noise
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {0.5*tclk-50p} {tclk}) ac 1
rclk clk_src clk_in 50
xdrv0 clk_in 0 0 vdd vdd clk_n sky130_fd_sc_hd__inv_2
xdrv1 clk_n 0 0 vdd vdd clk_div sky130_fd_sc_hd__inv_2
cw_clk_div clk_div 0 5f

vrstb rstb_src 0 pwl(0 0 {trel-100p} 0 {trel+100p} {vdd})
rrstb rstb_src rstb 50

xdut clk_div n0 n1 n2 n3 n4 rstb fb vdd_div 0 pll_div

* pfd input inverter and controller input
xload0 fb 0 0 vdd vdd fb_pfd sky130_fd_sc_hd__inv_1
xload1 fb 0 0 vdd vdd fb_ctrl sky130_fd_sc_hd__inv_1
cw_fb fb 0 10f

* the transient or the held output stage for .noise is appended per run
.end
