behavioural reference loop, N = 20, 2 ns start error

.param ip=124u
.param fref=50e6

* reference
* Its first edge comes 2 ns after the divider's first edge, so the loop starts with fb 2 ns early.
vref ref 0 pulse(0 {vdd} 2.4n 200p 200p {0.5/fref-200p} {1/fref})
aref [ref] [ref_d] refbridge
.model refbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* tristate pfd
aone one pullup
.model pullup d_pullup(load=1f)
aup one ref_d NULL rst up NULL pfdflop
adn one fb_d NULL rst dn NULL pfdflop
.model pfdflop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
arst [up dn] rst resetgate
.model resetgate d_and(rise_delay=140p fall_delay=10p)   $ 150 ps with the flop reset

* ideal pump
apump [up dn] [upa dna] pumpbridge
.model pumpbridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
bpump 0 vctrl i={ip}*(v(upa)-v(dna))

* filter
r2 vctrl nz 8.3k
c2 nz 0 41p ic=0.9
c3 vctrl 0 1p ic=0.9

* vco, 1000 MHz at 0.9 V and 370 MHz/V
avco vctrl vco_d vco
.model vco d_osc(cntl_array=[0.5 1.3] freq_array=[852e6 1148e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p)

* divide by 20
adiv vco_d fb_d divider
.model divider d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=10p fall_delay=10p)

* edges for the waveform file
aprobe [ref_d fb_d] [refa fba] probebridge
.model probebridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)

.option method=trap
.tran 10p 3u 0 10p uic

.meas tran phase_start trig v(refa) val=0.5 rise=1 targ v(fba) val=0.5 rise=1
.meas tran phase_1us trig v(refa) val=0.5 td=0.99u rise=1 targ v(fba) val=0.5 td=0.99u rise=1
.meas tran phase_end trig v(refa) val=0.5 td=2.95u rise=1 targ v(fba) val=0.5 td=2.95u rise=1
.meas tran vctrl_min min v(vctrl)
.meas tran vctrl_end avg v(vctrl) from=2.9u to=3u

.control
set wr_singlescale
set wr_vecnames
save refa fba vctrl
run
wrdata loop_behavioural.txt v(refa) v(fba) v(vctrl)
quit
.endc

.end
