.subckt pll_bias en iref vref_lo vref_mid vref_hi vdd vss
* enable
xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier
xmbeta_diode nbeta nbeta vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbeta_wide pbeta nbeta sbeta vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4:1 sets ln(4) across rbeta
xrbeta sbeta vss vss sky130_fd_pr__res_high_po w=0.69 l=100
xmbeta_pdiode pbeta pbeta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbeta_pmirror nbeta pbeta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbeta_offp pbeta en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbeta_offn nbeta enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
xmstart_pull start enb pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, well below the sense current
xmstart_pull2 pull enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmstart_sense start nbeta vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the nbeta diode, so it sinks the bias current
xmstart_clear start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmstart_kick pbeta start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to vss, because tied to nbeta it held both nodes at 0.59 v at ss_cold

* reference amplifier
xmref_tail rtail nbeta vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmref_inp rload rtop rtail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_inm pgate vref_mid rtail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_ldiode rload rload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref_lmirror pgate rload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcref_comp pgate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dominant pole of the rtop loop
xmref_off pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* unit current
xmref_src rtop pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for low drain sensitivity
xrref rtop vss vss sky130_fd_pr__res_high_po w=1.41 l=976 $ 225k, same width as r2 in pll_lf so ip follows 1/r2
xmref_out iref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preset ladder
xmladder_en lbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrl1 lbot l1 vss sky130_fd_pr__res_high_po w=0.69 l=210 $ 100k segments, 1 ua down the ladder
xrl2 l1 l2 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl3 l2 l3 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl4 l3 l4 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl5 l4 l5 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl6 l5 l6 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl7 l6 vref_lo vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl8 vref_lo l8 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl9 l8 vref_mid vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl10 vref_mid l10 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl11 l10 vref_hi vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl12 vref_hi l12 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl13 l12 l13 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl14 l13 l14 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl15 l14 l15 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl16 l15 l16 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl17 l16 l17 vss sky130_fd_pr__res_high_po w=0.69 l=210
xrl18 l17 vdd vss sky130_fd_pr__res_high_po w=0.69 l=210

* wire loads
cw_enb enb vss 2f
cw_nbeta nbeta vss 3f
cw_pbeta pbeta vss 3f
cw_sbeta sbeta vss 2f
cw_start start vss 2f
cw_rtail rtail vss 2f
cw_rload rload vss 2f
cw_pgate pgate vss 4f
cw_rtop rtop vss 3f
cw_lbot lbot vss 2f
.ends
