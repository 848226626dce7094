bolster-ring ring control input capacitance at the lock point
.param vlock=0.9 b0=1 b1=1 b2=1 r0=0 r1=0

vdd vdd 0 {vdd}

* codes through the controller's drive
von on_d 0 {vdd}
ren on_d en 1k
vb0 band0_d 0 {b0*vdd}
vb1 band1_d 0 {b1*vdd}
vb2 band2_d 0 {b2*vdd}
vr0 range0_d 0 {r0*vdd}
vr1 range1_d 0 {r1*vdd}
rb0 band0_d band0 1k
rb1 band1_d band1 1k
rb2 band2_d band2 1k
rr0 range0_d range0 1k
rr1 range1_d range1 1k

xvco vctrl band0 band1 band2 range0 range1 en ring vdd 0 pll_vco
xbuf ring en clk_out clk_div vdd 0 pll_buf
cload clk_out 0 0.2p
cw_ring ring 0 3f
cw_clk_div clk_div 0 5f

* vctrl held through 10 Mohm, so the test current sees the ring's input alone above 1 MHz
vhold hold 0 {vlock}
rhold hold vctrl 10meg
itest 0 vctrl dc 0 ac 1

.option klu noopiter
.ac dec 5 1meg 100meg

.control
run
let admittance = 1/v(vctrl)
let capacitance = imag(admittance)/(2*pi*real(frequency))
set wr_singlescale
set wr_vecnames
wrdata ring_input.dat capacitance
quit
.endc
.end
