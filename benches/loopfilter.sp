loop filter admittance at vctrl, pll_top idle between pump pulses
.param vlock='0.9*vdd/1.8' b0=1 b1=1 b2=1 r0=0 r1=0 c0=1 c1=1 c2=1 c3=1 c4=1 c5=0

vdd vdd 0 {vdd}

* reference held low through its 50 ohm source
vref ref_source 0 0
rref ref_source ref 50

* static codes through the controller's drive
vb0 band0_d 0 {b0*vdd}
vb1 band1_d 0 {b1*vdd}
vb2 band2_d 0 {b2*vdd}
vr0 range0_d 0 {r0*vdd}
vr1 range1_d 0 {r1*vdd}
vc0 code0_d 0 {c0*vdd}
vc1 code1_d 0 {c1*vdd}
vc2 code2_d 0 {c2*vdd}
vc3 code3_d 0 {c3*vdd}
vc4 code4_d 0 {c4*vdd}
vc5 code5_d 0 {c5*vdd}
rb0 band0_d band0 1k
rb1 band1_d band1 1k
rb2 band2_d band2 1k
rr0 range0_d range0 1k
rr1 range1_d range1 1k
rc0 code0_d code0 1k
rc1 code1_d code1 1k
rc2 code2_d code2 1k
rc3 code3_d code3 1k
rc4 code4_d code4 1k
rc5 code5_d code5 1k
rn0 0 n0 1k
rn1 0 n1 1k
rn2 vdd n2 1k
rn3 0 n3 1k
rn4 vdd n4 1k

* pump enabled with the detector held in reset, as between pulses in lock
von on_d 0 {vdd}
ren_vco on_d vco_en 1k
ren_buf on_d buf_en 1k
ren_bias on_d bias_en 1k
ren_cp on_d cp_en 1k
rpreset0 preset0 0 1k
rpreset1 preset1 0 1k
rpfd pfd_rstb 0 1k
rdiv div_rstb 0 1k

xtop ref clk_out fb slip band0 band1 band2 range0 range1 code0 code1 code2 code3 code4 code5
+ n0 n1 n2 n3 n4 preset0 preset1 pfd_rstb cp_en vco_en buf_en div_rstb bias_en vdd 0 pll_top
cload clk_out 0 0.2p
xfb_in fb 0 0 vdd vdd fb_in sky130_fd_sc_hd__inv_1
xslip_in slip 0 0 vdd vdd slip_in sky130_fd_sc_hd__inv_1

* vctrl floats on the filter, so a 10 Mohm holds its operating point, well below the band fitted
vhold hold 0 {vlock}
rhold hold xtop.vctrl 10meg
itest 0 xtop.vctrl dc 0 ac 1

.ac dec 10 10k 100meg

.control
run
let admittance = 1/v(xtop.vctrl)
let conductance = real(admittance)
let susceptance = imag(admittance)
set wr_singlescale
set wr_vecnames
wrdata admittance.dat conductance susceptance
quit
.endc
.end
