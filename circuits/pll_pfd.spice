.subckt pll_pfd ref fb rstb up upb dn dnb slip vdd vss
* input buffers
xrefin0 ref vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_1
xrefin1 ref_n vss vss vdd vdd ref_clk sky130_fd_sc_hd__inv_2
* fb gets the same pair so both clock paths have equal delay
xfbin0 fb vss vss vdd vdd fb_n sky130_fd_sc_hd__inv_1
xfbin1 fb_n vss vss vdd vdd fb_clk sky130_fd_sc_hd__inv_2

* tristate detector
xffup ref_clk vdd clear_b vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
xffdn fb_clk vdd clear_b vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1

* reset path
xboth q_up q_dn vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1
xrstdly both_b vss vss vdd vdd both_b_late sky130_fd_sc_hd__dlygate4sd1_1
xclear both_b_late rstb vss vss vdd vdd clear_b sky130_fd_sc_hd__and2_1

* up true and complement
xupn0 up_n q_up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupp0 up_n q_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupgn q_up vdd up_tg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupgp q_up vss up_tg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupn1 up up_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupp1 up up_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupbn upb up_tg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupbp upb up_tg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dn true and complement
xdnn0 dn_n q_dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnp0 dn_n q_dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdngn q_dn vdd dn_tg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdngp q_dn vss dn_tg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnn1 dn dn_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnp1 dn dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnbn dnb dn_tg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnbp dnb dn_tg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slip samplers
xrefdly0 ref_clk vss vss vdd vdd ref_late0 sky130_fd_sc_hd__clkdlybuf4s50_1
xrefdly1 ref_late0 vss vss vdd vdd ref_late1 sky130_fd_sc_hd__clkdlybuf4s50_1
xrefdly2 ref_late1 vss vss vdd vdd ref_late2 sky130_fd_sc_hd__clkdlybuf4s50_1
xrefdly3 ref_late2 vss vss vdd vdd ref_late sky130_fd_sc_hd__clkdlybuf4s25_1
xfbdly0 fb_clk vss vss vdd vdd fb_late0 sky130_fd_sc_hd__clkdlybuf4s50_1
xfbdly1 fb_late0 vss vss vdd vdd fb_late1 sky130_fd_sc_hd__clkdlybuf4s50_1
xfbdly2 fb_late1 vss vss vdd vdd fb_late2 sky130_fd_sc_hd__clkdlybuf4s50_1
xfbdly3 fb_late2 vss vss vdd vdd fb_late sky130_fd_sc_hd__clkdlybuf4s25_1
xslipup ref_late q_up rstb vss vss vdd vdd slip_up sky130_fd_sc_hd__dfrtp_1
xslipdn fb_late q_dn rstb vss vss vdd vdd slip_dn sky130_fd_sc_hd__dfrtp_1
xslip slip_up slip_dn vss vss vdd vdd slip sky130_fd_sc_hd__or2_1

* wire estimates
cw_ref_n ref_n vss 2f
cw_ref_clk ref_clk vss 4f
cw_fb_n fb_n vss 2f
cw_fb_clk fb_clk vss 4f
cw_q_up q_up vss 4f
cw_q_dn q_dn vss 4f
cw_both_b both_b vss 2f
cw_both_b_late both_b_late vss 2f
cw_clear_b clear_b vss 4f
cw_up_n up_n vss 2f
cw_up_tg up_tg vss 2f
cw_dn_n dn_n vss 2f
cw_dn_tg dn_tg vss 2f
cw_ref_late0 ref_late0 vss 2f
cw_ref_late1 ref_late1 vss 2f
cw_ref_late2 ref_late2 vss 2f
cw_ref_late ref_late vss 2f
cw_fb_late0 fb_late0 vss 2f
cw_fb_late1 fb_late1 vss 2f
cw_fb_late2 fb_late2 vss 2f
cw_fb_late fb_late vss 2f
cw_slip_up slip_up vss 2f
cw_slip_dn slip_dn vss 2f
.ends
