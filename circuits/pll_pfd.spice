.subckt pll_pfd ref fb rstb up upb dn dnb slip vdd vss
* input buffers
xrefn0 ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrefp0 ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefn1 ref_clk ref_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ sharp clock edge into the detector flop
xrefp1 ref_clk ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fb gets the same pair so both clock paths have equal delay
xfbn0 fb_n fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xfbp0 fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn1 fb_clk fb_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xfbp1 fb_clk fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tristate detector
xffup ref_clk vdd clear_b vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
xffdn fb_clk vdd clear_b vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1

* reset path
xbothn0 both_b q_up both_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xbothn1 both_mid q_dn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xbothp0 both_b q_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbothp1 both_b q_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the slow rise of clear is the reset delay that lets both pump halves turn fully on
xclearp0 clear both_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the reset delay
xclearp1 clear rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclearn0 clear both_b clear_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclearn1 clear_mid rstb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xclearbn clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the reset pins of both flops
xclearbp clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* up true and complement
xupn0 up_n q_up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupp0 up_n q_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupgn q_up vdd up_tg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate matches one inverter delay
xupgp q_up vss up_tg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupn1 up up_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a 10 fF switch gate
xupp1 up up_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupbn upb up_tg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupbp upb up_tg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dn true and complement
xdnn0 dn_n q_dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnp0 dn_n q_dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdngn q_dn vdd dn_tg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate matches one inverter delay
xdngp q_dn vss dn_tg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnn1 dn dn_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a 10 fF switch gate
xdnp1 dn dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnbn dnb dn_tg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnbp dnb dn_tg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling clock
* one sampler serves both signs. it is clocked about 1.4 ns after the earlier of ref_clk and fb_clk,
* because q_up and q_dn stay high for clock-to-q plus the reset overlap even at zero phase error.
xanyn0 any_b ref_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xanyn1 any_b fb_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xanyp0 any_top ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xanyp1 any_b fb_clk any_top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlate0n any_late any_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate0p any_late any_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.43 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for the sampling delay
xlate1n any_late_b any_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.43 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for the sampling delay
xlate1p any_late_b any_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsclkn sample_clk any_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ restores a sharp edge for the dynamic flop
xsclkp sample_clk any_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slip flop, tspc with a nor input stage
xs1p0 s1_top q_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xs1p1 s1_mid q_dn s1_top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p2 sample_n sample_clk s1_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n0 sample_n q_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n1 sample_n q_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p sample_eval sample_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n0 sample_eval sample_n s2_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xs2n1 s2_mid sample_clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xs3p slip_b sample_eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3n0 slip_b sample_clk s3_top vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xs3n1 s3_top sample_eval s3_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3n2 s3_mid rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3r slip_b rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslipn slip slip_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslipp slip slip_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* slip_b floats for about 10 ns a cycle while sample_clk is low, and the keeper holds it against leakage
xkeepn slip_b slip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak so the tspc output stage overrides it
xkeepp slip_b slip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak so the tspc output stage overrides it

* wire estimates
cw_ref_n ref_n vss 2f
cw_ref_clk ref_clk vss 4f
cw_fb_n fb_n vss 2f
cw_fb_clk fb_clk vss 4f
cw_q_up q_up vss 4f
cw_q_dn q_dn vss 4f
cw_both_b both_b vss 2f
cw_both_mid both_mid vss 2f
cw_clear clear vss 2f
cw_clear_mid clear_mid vss 2f
cw_clear_b clear_b vss 4f
cw_up_n up_n vss 2f
cw_up_tg up_tg vss 2f
cw_dn_n dn_n vss 2f
cw_dn_tg dn_tg vss 2f
cw_any_b any_b vss 2f
cw_any_top any_top vss 2f
cw_any_late any_late vss 2f
cw_any_late_b any_late_b vss 2f
cw_sample_clk sample_clk vss 3f
cw_s1_top s1_top vss 2f
cw_s1_mid s1_mid vss 2f
cw_sample_n sample_n vss 2f
cw_sample_eval sample_eval vss 2f
cw_s2_mid s2_mid vss 2f
cw_s3_top s3_top vss 2f
cw_s3_mid s3_mid vss 2f
cw_slip_b slip_b vss 2f
.ends
