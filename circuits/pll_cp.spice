.subckt pll_cp up upb dn dnb en preset0 preset1 code0 code1 code2 code3 code4 code5 iref vref_lo vref_mid vref_hi vctrl vdd vss
* mode decode
xinv_en en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xinv_p0 preset0 vss vss vdd vdd preset0b sky130_fd_sc_hd__inv_1
xinv_p1 preset1 vss vss vdd vdd preset1b sky130_fd_sc_hd__inv_1
xnor_loop preset0 preset1 vss vss vdd vdd sel_loop sky130_fd_sc_hd__nor2_1
xnor_lo preset0b preset1 vss vss vdd vdd sel_lo sky130_fd_sc_hd__nor2_1
xnor_mid preset0 preset1b vss vss vdd vdd sel_mid sky130_fd_sc_hd__nor2_1
xnor_hi preset0b preset1b vss vss vdd vdd sel_hi sky130_fd_sc_hd__nor2_1
xinv_loop sel_loop vss vss vdd vdd preset_on sky130_fd_sc_hd__inv_2
xinv_lo sel_lo vss vss vdd vdd sel_lob sky130_fd_sc_hd__inv_1
xinv_mid sel_mid vss vss vdd vdd sel_midb sky130_fd_sc_hd__inv_1
xinv_hi sel_hi vss vss vdd vdd sel_hib sky130_fd_sc_hd__inv_1
xnand_amp enb sel_loop vss vss vdd vdd amp_on sky130_fd_sc_hd__nand2_1
xinv_amp amp_on vss vss vdd vdd amp_onb sky130_fd_sc_hd__inv_1
xinv_code0 code0 vss vss vdd vdd code0b sky130_fd_sc_hd__inv_1
xinv_code1 code1 vss vss vdd vdd code1b sky130_fd_sc_hd__inv_1
xinv_code2 code2 vss vss vdd vdd code2b sky130_fd_sc_hd__inv_1
xinv_code3 code3 vss vss vdd vdd code3b sky130_fd_sc_hd__inv_1
xinv_code4 code4 vss vss vdd vdd code4b sky130_fd_sc_hd__inv_1
xinv_code5 code5 vss vss vdd vdd code5b sky130_fd_sc_hd__inv_1

* steering gates
* en low opens all four switches; a preset parks both currents on the dump node
* each switch gate is two stages from the detector, and the dn half mirrors the up half with nmos and pmos
* swapped, so that both halves switch at the same time over process and temperature
xnand_loopen en sel_loop vss vss vdd vdd loop_enb sky130_fd_sc_hd__nand2_1
xinv_loopen loop_enb vss vss vdd vdd loop_en sky130_fd_sc_hd__inv_1

* run and park
xinv_park en vss vss vdd vdd park sky130_fd_sc_hd__inv_2
xinv_run park vss vss vdd vdd run sky130_fd_sc_hd__inv_2
xinv_ndummy run vss vss vdd vdd ndummy sky130_fd_sc_hd__inv_8
xinv_pdummy park vss vss vdd vdd pdummy sky130_fd_sc_hd__inv_8

* up to vctrl
xmupa_p up_a upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmupa_n up_a upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmupc_p gate_upctrl up_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmupc_pen gate_upctrl loop_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmupc_n gate_upctrl up_a upc_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmupc_nen upc_mid loop_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up to dump
xmupb_p up_b up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmupb_pen up_b sel_loop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmupb_n up_b up upb_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmupb_nen upb_mid sel_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmupd_p gate_updump up_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmupd_pen gate_updump en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmupd_n gate_updump up_b upd_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmupd_nen upd_mid en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dn to vctrl
xmdna_n dn_a dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ skewed so that the dn on-time matches up at tt
xmdna_p dn_a dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdnc_n gate_dnctrl dn_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdnc_nen gate_dnctrl loop_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnc_p gate_dnctrl dn_a dnc_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdnc_pen dnc_mid loop_enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dn to dump
xmdnb_n dn_b dnb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmdnb_nen dn_b preset_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnb_p dn_b dnb dnb_mid vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmdnb_pen dnb_mid preset_on vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmdnd_n gate_dndump dn_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdnd_nen gate_dndump enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnd_p gate_dndump dn_b dnd_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdnd_pen dnd_mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias lines
* both lines stay biased in standby so that the pump and amplifier restart within a few ns
* the generator and both diodes sit under cascodes at the arrays' current density, so that every copy
* works with the same drain voltage as the device it copies
xmiref iref_src iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um long keeps the dn current flat against vctrl
xmiref_cascode iref vcasn iref_src vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ the array cascode near code 31, above the narrow-width bins
xmpline_gen pline_src iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpline_gen_cascode pline vcasn pline_src vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmpline pline_ref pline vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpline_cascode pline vcasp pline_ref vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ the array cascode at code 40

* cascode lines
* each line is a diode of the cascode's own length on a quarter of the unit current above a resistor of
* r_ref's type, so the diode follows the cascode's gate voltage and the resistor sets the arrays' drain
* headroom as a share of the supply. Both lines are fed from iref and pamp, which do not pass through
* a cascode, so they start with the bias alone.
xmcasn_feed vcasn pamp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrcasn vcasn casn_diode vss sky130_fd_pr__res_high_po w=1.41 l=1450 $ 335k
xmcasn_diode casn_diode casn_diode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcasp_feed vcasp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcasp vdd casp_diode vss sky130_fd_pr__res_high_po w=1.41 l=1850 $ 427k
xmcasp_diode vcasp vcasp casp_diode vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xccasn vss vcasn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xccasp vdd vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode start charge
* the cascode gates leave the rails when en rises and draw their charge from the lines, so each line is
* kicked back by a capacitor from the enable edge of the opposite sign
xcstart_p vcasp park sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcstart_n vcasn run sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* amplifier tail lines
* the amplifier tails switch with en, so they hang on copies of the two lines at a quarter of the unit current
* to keep their start off the pump lines
xmnamp_gen1 namp pline namp_gen1 vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnamp_gen2 namp_gen1 pline namp_gen2 vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnamp_gen3 namp_gen2 pline namp_gen3 vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnamp_gen4 namp_gen3 pline vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnamp1 namp namp namp_stack1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnamp2 namp_stack1 namp namp_stack2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnamp3 namp_stack2 namp namp_stack3 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnamp4 namp_stack3 namp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpamp_gen1 pamp iref pamp_gen1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpamp_gen2 pamp_gen1 iref pamp_gen2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpamp_gen3 pamp_gen2 iref pamp_gen3 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpamp_gen4 pamp_gen3 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpamp1 pamp pamp pamp_stack1 vdd sky130_fd_pr__pfet_01v8 w=11.86 l=2 ad=3.4394 as=3.4394 pd=24.3 ps=24.3
xmpamp2 pamp_stack1 pamp pamp_stack2 vdd sky130_fd_pr__pfet_01v8 w=11.86 l=2 ad=3.4394 as=3.4394 pd=24.3 ps=24.3
xmpamp3 pamp_stack2 pamp pamp_stack3 vdd sky130_fd_pr__pfet_01v8 w=11.86 l=2 ad=3.4394 as=3.4394 pd=24.3 ps=24.3
xmpamp4 pamp_stack3 pamp vdd vdd sky130_fd_pr__pfet_01v8 w=11.86 l=2 ad=3.4394 as=3.4394 pd=24.3 ps=24.3

* bit 0
xmngate0_n iref code0 ngate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmngate0_p iref code0b ngate0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmngate0_off ngate0 code0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate0_n pline code0 pgate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate0_p pline code0b pgate0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate0_off pgate0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsink0 nsum_src ngate0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ binary weight in unit fingers
xmsource0 psum_src pgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bit 1
xmngate1_n iref code1 ngate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmngate1_p iref code1b ngate1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmngate1_off ngate1 code1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate1_n pline code1 pgate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate1_p pline code1b pgate1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate1_off pgate1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsink1 nsum_src ngate1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmsource1 psum_src pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* bit 2
xmngate2_n iref code2 ngate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmngate2_p iref code2b ngate2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmngate2_off ngate2 code2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate2_n pline code2 pgate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate2_p pline code2b pgate2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate2_off pgate2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsink2 nsum_src ngate2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmsource2 psum_src pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* bit 3
xmngate3_n iref code3 ngate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmngate3_p iref code3b ngate3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmngate3_off ngate3 code3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate3_n pline code3 pgate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate3_p pline code3b pgate3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate3_off pgate3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsink3 nsum_src ngate3 vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xmsource3 psum_src pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=2 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* bit 4
xmngate4_n iref code4 ngate4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmngate4_p iref code4b ngate4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmngate4_off ngate4 code4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate4_n pline code4 pgate4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate4_p pline code4b pgate4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate4_off pgate4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsink4 nsum_src ngate4 vss vss sky130_fd_pr__nfet_01v8 w=128 l=4 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmsource4 psum_src pgate4 vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22

* bit 5
xmngate5_n iref code5 ngate5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmngate5_p iref code5b ngate5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmngate5_off ngate5 code5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate5_n pline code5 pgate5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate5_p pline code5b pgate5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpgate5_off pgate5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsink5 nsum_src ngate5 vss vss sky130_fd_pr__nfet_01v8 w=256 l=4 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86
xmsource5 psum_src pgate5 vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* start charge of the sources
* each bit carries mos capacitors that invert when en rises, taking back the channel charge that its sources
* give up on their gate lines as they leave deep triode
xmsink_dummy0 ndummy ngate0 ndummy vss sky130_fd_pr__nfet_01v8 w=2.158 l=4 ad=0.6257 as=0.6257 pd=4.855 ps=4.855
xmsource_dummy0 pdummy pgate0 pdummy vdd sky130_fd_pr__pfet_01v8 w=2.79 l=2 ad=0.8091 as=0.8091 pd=6.119 ps=6.119
xmsink_dummy1 ndummy ngate1 ndummy vss sky130_fd_pr__nfet_01v8 w=4.315 l=4 nf=2 ad=0.6257 as=1.251 pd=4.855 ps=9.709
xmsource_dummy1 pdummy pgate1 pdummy vdd sky130_fd_pr__pfet_01v8 w=5.58 l=2 nf=2 ad=0.8091 as=1.618 pd=6.119 ps=12.24
xmsink_dummy2 ndummy ngate2 ndummy vss sky130_fd_pr__nfet_01v8 w=8.63 l=4 nf=4 ad=1.251 as=1.877 pd=9.709 ps=14.56
xmsource_dummy2 pdummy pgate2 pdummy vdd sky130_fd_pr__pfet_01v8 w=11.16 l=2 nf=4 ad=1.618 as=2.427 pd=12.24 ps=18.36
xmsink_dummy3 ndummy ngate3 ndummy vss sky130_fd_pr__nfet_01v8 w=17.26 l=4 nf=8 ad=2.503 as=3.129 pd=19.42 ps=24.27
xmsource_dummy3 pdummy pgate3 pdummy vdd sky130_fd_pr__pfet_01v8 w=22.32 l=2 nf=8 ad=3.236 as=4.045 pd=24.48 ps=30.6
xmsink_dummy4 ndummy ngate4 ndummy vss sky130_fd_pr__nfet_01v8 w=34.52 l=4 nf=16 ad=5.006 as=5.631 pd=38.84 ps=43.69
xmsource_dummy4 pdummy pgate4 pdummy vdd sky130_fd_pr__pfet_01v8 w=44.64 l=2 nf=16 ad=6.473 as=7.282 pd=48.96 ps=55.07
xmsink_dummy5 ndummy ngate5 ndummy vss sky130_fd_pr__nfet_01v8 w=69.04 l=4 nf=32 ad=10.01 as=10.64 pd=77.67 ps=82.53
xmsource_dummy5 pdummy pgate5 pdummy vdd sky130_fd_pr__pfet_01v8 w=89.28 l=2 nf=32 ad=12.95 as=13.75 pd=97.91 ps=104

* steering switches
xmup_ctrl vctrl gate_upctrl psum vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmup_dump dump gate_updump psum vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmdn_ctrl vctrl gate_dnctrl nsum vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmdn_dump dump gate_dndump nsum vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascodes
* en low turns both cascodes off with their gates at the rails, and psum and nsum are parked at the far rail,
* so the control switches are held off with reverse gate drive instead of leaking into vctrl
xmup_cascode psum gate_upcas psum_src vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=8 ad=8.12 as=10.15 pd=57.62 ps=72.03 $ narrow, its drain is the steered node
xmdn_cascode nsum gate_dncas nsum_src vss sky130_fd_pr__nfet_01v8 w=17 l=0.5 nf=4 ad=2.465 as=3.698 pd=17.49 ps=26.24
xmpsum_park psum park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnsum_park nsum run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode gates
xmupcas_n vcasp run gate_upcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmupcas_p vcasp park gate_upcas vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmupcas_off gate_upcas run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdncas_n vcasn run gate_dncas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdncas_p vcasn park gate_dncas vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdncas_off gate_dncas park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplifier input select
xmsel_loop_n vctrl sel_loop ain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel_loop_p vctrl preset_on ain vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_lo_n vref_lo sel_lo ain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel_lo_p vref_lo sel_lob ain vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_mid_n vref_mid sel_mid ain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel_mid_p vref_mid sel_midb ain vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_hi_n vref_hi sel_hi ain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel_hi_p vref_hi sel_hib ain vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* amplifier, nmos pair
* both input drains sit under cascodes gated by ain, so they match whatever the load takes. The load is
* low-vt to leave those cascodes room at vref_hi at ss_cold.
xmamp_ntail ntail_src namp vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38 $ 80 ua sets the slew into the filter
xmamp_nsw ntail amp_on ntail_src vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmamp_nin nin_drain ain ntail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near weak inversion, works down to about 0.7 v
xmamp_nfb nfb_drain dump ntail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmamp_ncas_in nload ain nin_drain vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmamp_ncas_fb dump ain nfb_drain vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmamp_pdiode nload nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48
xmamp_pmirror dump nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=121.2 l=2 nf=10 ad=17.574 as=21.089 pd=124.1 ps=148.9 $ 1% wide to centre the follower offsets over the presets

* amplifier, pmos pair
* this pair covers the low end of vctrl alone, and it is low-vt so that its tail keeps headroom at vref_lo
* at ss_cold
xmamp_ptail ptail_src pamp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.38
xmamp_psw ptail amp_onb ptail_src vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmamp_pin pload ain ptail ptail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ bulk on the tail removes body effect
xmamp_pfb dump dump ptail ptail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmamp_ndiode pload pload vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmamp_nmirror dump pload vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pf holds the dump node through a pump edge and the enable edge

* preset drive
xmdrive_n dump preset_on vctrl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdrive_p dump sel_loop vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low vt, because at ss_cold both halves of a standard pair fall below threshold near 1 v (9 kohm)

* wire loads
cw_enb enb vss 2f
cw_sel_loop sel_loop vss 3f
cw_preset_on preset_on vss 4f
cw_amp_on amp_on vss 3f
cw_amp_onb amp_onb vss 2f
cw_gate_upctrl gate_upctrl vss 3f
cw_gate_updump gate_updump vss 3f
cw_gate_dnctrl gate_dnctrl vss 3f
cw_gate_dndump gate_dndump vss 3f
cw_loop_en loop_en vss 3f
cw_loop_enb loop_enb vss 3f
cw_up_a up_a vss 2f
cw_up_b up_b vss 2f
cw_dn_a dn_a vss 2f
cw_dn_b dn_b vss 2f
cw_upc_mid upc_mid vss 1f
cw_upb_mid upb_mid vss 1f
cw_upd_mid upd_mid vss 1f
cw_dnc_mid dnc_mid vss 1f
cw_dnb_mid dnb_mid vss 1f
cw_dnd_mid dnd_mid vss 1f
cw_iref iref vss 5f
cw_pline pline vss 5f
cw_iref_src iref_src vss 1f
cw_pline_src pline_src vss 1f
cw_pline_ref pline_ref vss 1f
cw_vcasn vcasn vss 3f
cw_vcasp vcasp vss 3f
cw_casn_diode casn_diode vss 1f
cw_casp_diode casp_diode vss 1f
cw_gate_upcas gate_upcas vss 3f
cw_gate_dncas gate_dncas vss 3f
cw_ntail_src ntail_src vss 2f
cw_ptail_src ptail_src vss 2f
cw_nsum nsum vss 5f
cw_psum psum vss 5f
cw_nsum_src nsum_src vss 5f
cw_psum_src psum_src vss 5f
cw_run run vss 4f
cw_park park vss 4f
cw_ndummy ndummy vss 10f
cw_pdummy pdummy vss 10f
cw_namp namp vss 3f
cw_pamp pamp vss 3f
cw_namp_gen1 namp_gen1 vss 1f
cw_namp_gen2 namp_gen2 vss 1f
cw_namp_gen3 namp_gen3 vss 1f
cw_namp_stack1 namp_stack1 vss 1f
cw_namp_stack2 namp_stack2 vss 1f
cw_namp_stack3 namp_stack3 vss 1f
cw_pamp_gen1 pamp_gen1 vss 1f
cw_pamp_gen2 pamp_gen2 vss 1f
cw_pamp_gen3 pamp_gen3 vss 1f
cw_pamp_stack1 pamp_stack1 vss 1f
cw_pamp_stack2 pamp_stack2 vss 1f
cw_pamp_stack3 pamp_stack3 vss 1f
cw_ain ain vss 3f
cw_ntail ntail vss 2f
cw_nload nload vss 2f
cw_nin_drain nin_drain vss 1f
cw_nfb_drain nfb_drain vss 1f
cw_ptail ptail vss 2f
cw_pload pload vss 2f
cw_dump dump vss 5f
.ends
