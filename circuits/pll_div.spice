.subckt pll_div clk_div n0 n1 n2 n3 n4 rstb fb vdd vss
* reset synchronizer
* edges 1 and 2 after release are spent here, and the reset state below makes up for them
* rstb is also the data of the first flop. the kit flop clears its master only while clk is high,
* so with d tied high a release just after a rising edge would let that edge count
xsync1 clk_div rstb rstb vss vss vdd vdd sync1 sky130_fd_sc_hd__dfrtp_1
xsync2 clk_div sync1 rstb vss vss vdd vdd run rst sky130_fd_sc_hd__dfrbp_1

* prescaler flop a, next a = nor(a, b), held low by rst
xpa_rst  a_k1  rst     vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four-high stack must rise in half a cycle
xpa_b    a_k2  ps_b    a_k1  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_a    a_k3  ps_a    a_k2  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_clk  a_st1 clk_div a_k3  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna_a    a_st1 ps_a    vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xna_b    a_st1 ps_b    vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xna_rst  a_st1 rst     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xpa_pre  a_st2 clk_div vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna_ev   a_st2 a_st1   a_k4  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fast discharge keeps the output glitch small
xna_evc  a_k4  clk_div vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa_hold a_st2 run     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xpa_out  ps_a  a_st2   vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna_outc ps_a  clk_div a_k5  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna_out  a_k5  a_st2   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna_clr  ps_a  rst     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* prescaler flop b, next b = a and mode
xpb_a    b_k1  pclk    vdd   vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb_m    b_k2  modeb   b_k1  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb_clk  b_st1 clk_div b_k2  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb_a    b_st1 pclk    vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb_m    b_st1 modeb   vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xpb_pre  b_st2 clk_div vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb_ev   b_st2 b_st1   b_k4  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb_evc  b_k4  clk_div vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb_hold b_st2 run     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xpb_out  ps_b  b_st2   vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb_outc ps_b  clk_div b_k5  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb_out  b_k5  b_st2   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb_clr  ps_b  rst     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* counter clock, rises as ps_a falls
xp_pclk  pclk  ps_a    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_pclk  pclk  ps_a    vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* program counter
* counts up from 15-P to 14 and reloads; cnt0 is kept true and bits 1 to 3 inverted so that reset lands on 14
xcnt0 pclk cnt0_d  run vss vss vdd vdd cnt0  sky130_fd_sc_hd__dfrtp_1
xcnt1 pclk cnt1b_d run vss vss vdd vdd cnt1b sky130_fd_sc_hd__dfrtp_1
xcnt2 pclk cnt2b_d run vss vss vdd vdd cnt2b sky130_fd_sc_hd__dfrtp_1
xcnt3 pclk cnt3b_d run vss vss vdd vdd cnt3b sky130_fd_sc_hd__dfrtp_1

* terminal count and swallow
* with S of 0 or 1 the swallow counter reduces to one gate, the divide-by-3 cycle being the one after terminal count
xterm  cnt3b cnt2b cnt1b vss vss vdd vdd term sky130_fd_sc_hd__nor3_1
xswal  term n0 vss vss vdd vdd modeb sky130_fd_sc_hd__nand2_1

* next state
xnext0 term n1 cnt0 vss vss vdd vdd cnt0_d sky130_fd_sc_hd__a21oi_1

xsum1  cnt1b cnt0 vss vss vdd vdd sum1b sky130_fd_sc_hd__xor2_1
xnext1 term n2 sum1b vss vss vdd vdd cnt1b_d sky130_fd_sc_hd__a21o_1

xcar2  cnt1b cnt0 vss vss vdd vdd carry2 sky130_fd_sc_hd__nor2b_1
xsum2  cnt2b carry2 vss vss vdd vdd sum2b sky130_fd_sc_hd__xor2_1
xnext2 term n3 sum2b vss vss vdd vdd cnt2b_d sky130_fd_sc_hd__a21o_1

xcar3  cnt2b cnt1b cnt0 vss vss vdd vdd carry3 sky130_fd_sc_hd__nor3b_1
xsum3  cnt3b carry3 vss vss vdd vdd sum3b sky130_fd_sc_hd__xor2_1
xnext3 term n4 sum3b vss vss vdd vdd cnt3b_d sky130_fd_sc_hd__a21o_1

* output flop, high for counts 12 and 13
* count 14 is the reset state, so fb_d must be low there to avoid an early edge
xfbdec cnt3b cnt2b cnt1b vss vss vdd vdd fb_d sky130_fd_sc_hd__nor3b_1
xfb    pclk fb_d run vss vss vdd vdd fb sky130_fd_sc_hd__dfrtp_1

* wire loads
cw_sync1   sync1   vss 2f
cw_run     run     vss 5f
cw_rst     rst     vss 4f
cw_a_st1   a_st1   vss 2f
cw_a_st2   a_st2   vss 2f
cw_ps_a    ps_a    vss 3f
cw_b_st1   b_st1   vss 2f
cw_b_st2   b_st2   vss 2f
cw_ps_b    ps_b    vss 2f
cw_pclk    pclk    vss 5f
cw_modeb   modeb   vss 3f
cw_term    term    vss 4f
cw_cnt0    cnt0    vss 4f
cw_cnt1b   cnt1b   vss 4f
cw_cnt2b   cnt2b   vss 4f
cw_cnt3b   cnt3b   vss 4f
cw_cnt0_d  cnt0_d  vss 2f
cw_cnt1b_d cnt1b_d vss 2f
cw_cnt2b_d cnt2b_d vss 2f
cw_cnt3b_d cnt3b_d vss 2f
cw_sum1b   sum1b   vss 2f
cw_sum2b   sum2b   vss 2f
cw_sum3b   sum3b   vss 2f
cw_carry2  carry2  vss 2f
cw_carry3  carry3  vss 2f
cw_fb_d    fb_d    vss 2f
.ends
