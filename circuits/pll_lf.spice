.subckt pll_lf vctrl vss
xr2 vctrl nz vss sky130_fd_pr__res_high_po w=1.41 l=34.85   $ 8.3k, width shared with the pump's r_ref
xc2 nz vss sky130_fd_pr__cap_mim_m3_1 w=30.35 l=30.35 m=22  $ 41 pF in 1.86 pF units
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85    $ 0.8 pF, the rest of c3 is vctrl's parasitics
cw_nz nz vss 20f                                              $ wire
.ends
