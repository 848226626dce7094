.subckt pll_vco vctrl band0 band1 band2 range0 range1 en ring vdd vss
* enable
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed current
* a beta multiplier carries the fixed share of the starving current because its output holds
* within 2% over the corners, where a resistor from vdd would add the ring's own spread
xref_n1 bn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_n2 bp bn bs vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_r bs vss vss sky130_fd_pr__res_high_po w=1.41 l=22
xref_p1 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_p2 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out nbias bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up
xsu_load st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_sense st bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_kick bp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_park st enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* v-to-i
xvi_in pa vctrl vs vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low vt puts the knee below 0.5 V
xvi_r vs vr vss sky130_fd_pr__res_high_po w=1.41 l=65
xvi_boost pa vctrl vr vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ square law offsets the ring's compression
xvi_sw vr en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvi_diode pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ low density keeps pa above vctrl - vt
xvi_mirror nbias pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* starving bias, 1:10 to each stage
xnb_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.35 as=0.35 pd=2.98 ps=2.98
xpb_sink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3 ad=0.35 as=0.35 pd=2.98 ps=2.98
xpb_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* standby clamps
xoff_bp bp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_bn bn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pa pa en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pb pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_nb nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_1 ring enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_2 n2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_3 n3 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band decode, band 0 connects every capacitor
* the bank weights run 1 : 2.1 : 4.5 rather than binary to keep every band step under 21%
xbd0_n sel0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd0_p sel0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd1_n sel1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd1_p sel1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd2_n sel2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2_p sel2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 1
xs1_ps s1p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt for headroom at 1.71 V
xs1_p ring n3 s1p vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs1_n ring n3 s1n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs1_ns s1n nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x lmin for flicker
xs1_cf ring vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ sets the top band
xs1_c0 s1k0 ring sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22
xs1_sw0 s1k0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_c1 s1k1 ring sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
xs1_sw1 s1k1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1_c2 s1k2 ring sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xs1_sw2 s1k2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 2
xs2_ps s2p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xs2_p n2 ring s2p vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs2_n n2 ring s2n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs2_ns s2n nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2_cf n2 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs2_c0 s2k0 n2 sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22
xs2_sw0 s2k0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_c1 s2k1 n2 sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
xs2_sw1 s2k1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2_c2 s2k2 n2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xs2_sw2 s2k2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 3
xs3_ps s3p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xs3_p n3 n2 s3p vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs3_n n3 n2 s3n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs3_ns s3n nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs3_cf n3 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xs3_c0 s3k0 n3 sky130_fd_pr__cap_mim_m3_1 w=3.22 l=3.22
xs3_sw0 s3k0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_c1 s3k1 n3 sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
xs3_sw1 s3k1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3_c2 s3k2 n3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xs3_sw2 s3k2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cw_enb enb vss 3f
cw_bn bn vss 2f
cw_bp bp vss 3f
cw_bs bs vss 2f
cw_st st vss 2f
cw_pa pa vss 3f
cw_vs vs vss 2f
cw_vr vr vss 2f
cw_nbias nbias vss 5f
cw_pbias pbias vss 5f
cw_sel0 sel0 vss 3f
cw_sel1 sel1 vss 3f
cw_sel2 sel2 vss 3f
cw_ring ring vss 4f
cw_n2 n2 vss 4f
cw_n3 n3 vss 4f
cw_s1p s1p vss 2f
cw_s1n s1n vss 2f
cw_s2p s2p vss 2f
cw_s2n s2n vss 2f
cw_s3p s3p vss 2f
cw_s3n s3n vss 2f
cw_s1k0 s1k0 vss 2f
cw_s1k1 s1k1 vss 2f
cw_s1k2 s1k2 vss 2f
cw_s2k0 s2k0 vss 2f
cw_s2k1 s2k1 vss 2f
cw_s2k2 s2k2 vss 2f
cw_s3k0 s3k0 vss 2f
cw_s3k1 s3k1 vss 2f
cw_s3k2 s3k2 vss 2f
.ends
