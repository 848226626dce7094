.subckt pll_vco vctrl band0 band1 band2 range0 range1 en ring vdd vss
* enable
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier tail bias
xtb_sw tb_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb_r tb_top tb vss sky130_fd_pr__res_xhigh_po w=0.35 l=40
xtb_d tb tb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* third-of-supply reference, held on its capacitor in standby
xvb_sw vb_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvb_r1 vb_top vb_mid vss sky130_fd_pr__res_high_po w=0.35 l=70
xvb_r2 vb_mid vb vss sky130_fd_pr__res_high_po w=0.35 l=70
xvb_r3 vb vb_bot vss sky130_fd_pr__res_high_po w=0.35 l=70
xvb_swn vb_bot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvb_c vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* control share, vctrl forced across ra
* a symmetrical amplifier lets ga swing below vctrl, which a plain mirror load cannot
xa_tail ta tb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_fb d_r ra ta vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native pair works down to vctrl = 0.45 V
xa_in d_v vctrl ta vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa_dr d_r d_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_dv d_v d_v vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_cr ga d_r a_ps vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa_cv o_n d_v vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa_nd o_n o_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_nm ga o_n a_ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_sp a_ps enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa_sn a_ns en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_pass ra ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=40 ad=0.44 as=0.44 pd=3.58 ps=3.58
xa_r ra ra_b vss sky130_fd_pr__res_high_po w=0.69 l=26
xa_rsw ra_b en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed share, vb forced across rx
xx_tail tx tb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx_fb x_d rx tx vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx_in gx vb tx vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx_ld x_d x_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx_lm gx x_d x_ps vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx_sp x_ps enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx_cc gx vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xx_pass rx gx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx_r rx rx_b vss sky130_fd_pr__res_high_po w=0.69 l=23
xx_rsw rx_b en vss vss sky130_fd_pr__nfet_01v8 w=9.2 l=0.15 ad=2.67 as=2.67 pd=19 ps=19 $ same on-resistance share as xa_rsw

* range decode, thermometer t1..t3 active low
xrd1_pa t1b_m range0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd1_pb t1b range1 t1b_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd1_na t1b range0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrd1_nb t1b range1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrd2_p t2b range1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd2_n t2b range1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrd3_pa t3b range0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd3_pb t3b range1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd3_na t3b range0 t3b_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd3_nb t3b_m range1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The fixed share's copies take their gate through a 1.6 MHz low-pass, which removes the fixed
* amplifier's noise above the loop bandwidth. That line does not carry vctrl, so the loop sees no pole.
* The low-pass is opened in standby, because gx steps by about 30 mV when the amplifier's output
* stage loses its supply and then drifts, and gxf would bring that back as a slow tail at every exit.
* The switch sits on the capacitor's side: with the resistor on a node that only the switch held, the
* plain Newton start of an operating point overflowed the resistor's voltage coefficient.
xx_rf gx gx_hold vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xx_hold gx_hold enb gxf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx_cf gxf vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output copies, the control pass current once and 2.55 times the fixed one
* a base always on and segments of 0.4, 0.6 and 0.9 of it by range
xca_base kc ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=40 ad=0.44 as=0.44 pd=3.58 ps=3.58
xcx_base kc gxf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=51 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca_r1 k1 ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=16 ad=0.44 as=0.44 pd=3.58 ps=3.58
xcx_r1 k1 gxf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_r1 kc t1b k1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xca_r2 k2 ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=24 ad=0.44 as=0.44 pd=3.58 ps=3.58
xcx_r2 k2 gxf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=30 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_r2 kc t2b k2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xca_r3 k3 ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1.5 m=36 ad=0.44 as=0.44 pd=3.58 ps=3.58
xcx_r3 k3 gxf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_r3 kc t3b k3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
* xsw_en is a wide lvt device because its source sits near 1 V. At 16 um of standard Vt it put the copies into
* triode in range 3 at ss, -40 C, 1.71 V. The range switches stay standard Vt, because lvt ones leaked segment
* current into range 0 at ff, 125 C while off.
xsw_en nbias enb kc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starving bias, the pmos side sized to centre the duty cycle at clk_out
* These diodes set most of the ring's phase noise, so they are 1 um long and carry about 0.4 of a
* stage's current. The nmos diode is twice the stage devices' length, and its width was set from the
* simulated stage current rather than from the ratio of sizes.
xnb_d nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=22.8 l=1 ad=6.61 as=6.61 pd=46.2 ps=46.2
xpb_sink pbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=19.7 l=1 ad=5.71 as=5.71 pd=40 ps=40
xpb_d pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33.6 l=0.35 ad=9.74 as=9.74 pd=68 ps=68

* standby clamps
* the resistors and copies are cut off and the amplifier output stages lose their supplies, so that ga and
* gx keep their charge and the ring restarts near its old frequency
xoff_tb tb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_dr d_r en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_dv d_v en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_on o_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_xd x_d en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xoff_nb nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pb pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_1 ring enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_2 n2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_3 n3 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band decode, band 0 connects every capacitor
xbd0_n sel0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd0_p sel0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd1_n sel1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd1_p sel1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd2_n sel2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2_p sel2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The stage nodes carry no fixed MIM. The drawn ring's wiring adds 40 to 45 fF to each node, and with
* the former 2 um fixed capacitor band 0 missed range_low at ff_cold and band 7 had 2% to spare at ss_hot.
* stage 1
xs1_ps s1p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_p ring n3 s1p vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xs1_n ring n3 s1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1_ns s1n nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 m=12 ad=0.73 as=0.73 pd=5.58 ps=5.58
xs1_c0 s1k0 ring sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs1_sw0 s1k0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_c1 s1k1 ring sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xs1_sw1 s1k1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1_c2 s1k2 ring sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xs1_sw2 s1k2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 2
xs2_ps s2p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_p n2 ring s2p vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xs2_n n2 ring s2n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_ns s2n nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 m=12 ad=0.73 as=0.73 pd=5.58 ps=5.58
xs2_c0 s2k0 n2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs2_sw0 s2k0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_c1 s2k1 n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xs2_sw1 s2k1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2_c2 s2k2 n2 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xs2_sw2 s2k2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 3
xs3_ps s3p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_p n3 n2 s3p vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
xs3_n n3 n2 s3n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs3_ns s3n nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 m=12 ad=0.73 as=0.73 pd=5.58 ps=5.58
xs3_c0 s3k0 n3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xs3_sw0 s3k0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_c1 s3k1 n3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xs3_sw1 s3k1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3_c2 s3k2 n3 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xs3_sw2 s3k2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
