ring device noise, the ring frozen at points of its cycle
.param vctrl_v='0.9*vdd/1.8' b0=1 b1=1 b2=1 r0=0 r1=0

* supplies, control and codes; vctrl carries the ac input that .noise asks for
vdd vdd 0 {vdd}
vctrl vctrl 0 dc {vctrl_v} ac 1
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vr0 range0 0 {r0*vdd}
vr1 range1 0 {r1*vdd}
ven en_src 0 {vdd}
ren en_src en 50

xvco vctrl band0 band1 band2 range0 range1 en ring vdd 0 pll_vco
xbuf ring en clk_out clk_div vdd 0 pll_buf
cload clk_out 0 0.2p
cdiv clk_div 0 30f

* the holding sources on the ring nodes, line probes and analyses are appended per run
.end
