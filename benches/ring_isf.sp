ring impulse sensitivity, charge kicks into the ring nodes
.param vctrl_v='0.9*vdd/1.8' b0=1 b1=1 b2=1 r0=0 r1=0 t_stop=30n t_step=5p

* supplies, the ring on its own for its power
vdd vdd 0 {vdd}
vdd_ring vdd_ring 0 {vdd}
vctrl vctrl 0 {vctrl_v}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vr0 range0 0 {r0*vdd}
vr1 range1 0 {r1*vdd}
ven en_src 0 {vdd}
ren en_src en 50

* the bias starts at its operating point, so one kick starts the ring
istart 0 ring pwl(0 0 20p 200u 60p 200u 80p 0)

xvco vctrl band0 band1 band2 range0 range1 en ring vdd_ring 0 pll_vco
xbuf ring en clk_out clk_div vdd 0 pll_buf

* loads: output pad, and the divider's clock input as a capacitor
* the whole divider moved the ring period by less than 0.001% and tripled the run time
cload clk_out 0 0.2p
cdiv clk_div 0 30f

.option method=trap klu
.tran {t_step} {t_stop} 0 {t_step}

* kicks, probes and the write-out are appended per run
.end
