pump charge into the loop filter for one late fb cycle, vctrl free on the filter and held
.param vstart='1.1*vdd/1.8' code=41 rhold=1e12 lead=150p
.param late1=200p late2=700p late3=2n

* code bits
.param b0='code-2*floor(code/2)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b4='floor(code/16)-2*floor(code/32)'
.param b5='floor(code/32)'

* fb edges: lead puts fb within about 30 ps of ref at the pins (the aligned cycles take out the rest),
* and cycles 4, 6 and 8 are late
.param f0='10n-lead' f1='30n-lead' f2='50n-lead' f3='70n-lead' f4='90n-lead+late1'
.param f5='110n-lead' f6='130n-lead+late2' f7='150n-lead' f8='170n-lead+late3' f9='190n-lead'

vdd vdd 0 {vdd}

* reference from 50 ohm, 200 ps edges
vref ref_source 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rref ref_source ref 50

* fb through a copy of the divider's output stage and its loads, high for two clk_div cycles
vfb fb_source 0 pwl(0 {vdd}
+ {f0} {vdd} {f0+60p} 0 {f0+2n} 0 {f0+2.06n} {vdd}
+ {f1} {vdd} {f1+60p} 0 {f1+2n} 0 {f1+2.06n} {vdd}
+ {f2} {vdd} {f2+60p} 0 {f2+2n} 0 {f2+2.06n} {vdd}
+ {f3} {vdd} {f3+60p} 0 {f3+2n} 0 {f3+2.06n} {vdd}
+ {f4} {vdd} {f4+60p} 0 {f4+2n} 0 {f4+2.06n} {vdd}
+ {f5} {vdd} {f5+60p} 0 {f5+2n} 0 {f5+2.06n} {vdd}
+ {f6} {vdd} {f6+60p} 0 {f6+2n} 0 {f6+2.06n} {vdd}
+ {f7} {vdd} {f7+60p} 0 {f7+2n} 0 {f7+2.06n} {vdd}
+ {f8} {vdd} {f8+60p} 0 {f8+2n} 0 {f8+2.06n} {vdd}
+ {f9} {vdd} {f9+60p} 0 {f9+2n} 0 {f9+2.06n} {vdd})
rfb fb_source fb_in 50
xfb_buf fb_in 0 0 vdd vdd fb_st2 sky130_fd_sc_hd__inv_1
xpf_out fbb fb_st2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnf_outc fbb vdd f_k3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnf_out f_k3 fb_st2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_fb fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_fb fb fbb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gates of the divider on fb
xn3_load c3_st2 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm_fb m_k1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnm_fb m_k2 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
rm_k1 m_k1 vdd 10k
rm_k2 m_k2 0 10k
rc3_st2 c3_st2 vdd 10k
cw_fbb fbb 0 3f
cw_fb_st2 fb_st2 0 2f

* pump enabled from the operating point, detector released at 5 ns
vpfd pfd_source 0 pwl(0 0 5n 0 5.2n {vdd})
rpfd pfd_source pfd_rstb 1k
rcp vdd cp_en 1k
rpre0 preset0 0 1k
rpre1 preset1 0 1k
vc0 code0 0 {b0*vdd}
vc1 code1 0 {b1*vdd}
vc2 code2 0 {b2*vdd}
vc3 code3 0 {b3*vdd}
vc4 code4 0 {b4*vdd}
vc5 code5 0 {b5*vdd}

xbias vdd iref vref_lo vref_mid vref_hi vdd 0 pll_bias
xpfd ref fb pfd_rstb up upb dn dnb slip vdd 0 pll_pfd
xcp up upb dn dnb cp_en preset0 preset1 code0 code1 code2 code3 code4 code5 iref
+ vref_lo vref_mid vref_hi vctrl_cp vdd 0 pll_cp
vsense vctrl_cp vctrl 0
xlf vctrl 0 pll_lf

* rhold of 1 mohm holds vctrl, 1 tohm leaves it on the filter
vhold hold 0 {vstart}
rhold hold vctrl {rhold}
.ic v(vctrl)={vstart} v(xlf.nz)={vstart}

* wire loads of pll_top and the controller's inputs
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_iref iref 0 10f
cw_vref_lo vref_lo 0 10f
cw_vref_mid vref_mid 0 10f
cw_vref_hi vref_hi 0 10f
cw_vctrl vctrl 0 30f
cw_fb fb 0 10f
xfb_in fb 0 0 vdd vdd fb_in_ctrl sky130_fd_sc_hd__inv_1
xslip_in slip 0 0 vdd vdd slip_in sky130_fd_sc_hd__inv_1

.option method=trap abstol=1e-11 trtol=1 reltol=1e-4
.save i(vsense) v(vctrl)

* pump charge over windows from 5 ns before a ref edge to 5 ns before the edge two cycles on
.control
set codes = ( 24 40 63 )
set least1 = 1e9
set least2 = 1e9
set least3 = 1e9
set first = 1
foreach code $codes
  alterparam code = $code
  alterparam rhold = 1e12
  reset
  tran 5p 205n 0 50p
  meas tran base integ i(vsense) from=45n to=85n
  meas tran late1 integ i(vsense) from=85n to=125n
  meas tran late2 integ i(vsense) from=125n to=165n
  meas tran late3 integ i(vsense) from=165n to=205n
  let q1 = 1e15*(late1-base)
  let q2 = 1e15*(late2-base)
  let q3 = 1e15*(late3-base)
  set free1 = $&q1
  set free2 = $&q2
  set free3 = $&q3
  destroy all

  alterparam rhold = 1e-3
  reset
  tran 5p 205n 0 50p
  meas tran base integ i(vsense) from=45n to=85n
  meas tran late1 integ i(vsense) from=85n to=125n
  meas tran late2 integ i(vsense) from=125n to=165n
  meas tran late3 integ i(vsense) from=165n to=205n
  let q1 = 1e15*(late1-base)
  let q2 = 1e15*(late2-base)
  let q3 = 1e15*(late3-base)
  set held1 = $&q1
  set held2 = $&q2
  set held3 = $&q3
  destroy all

  if $first = 1
    echo charge $code 200 $free1 $held1 > pump_charge.txt
    set first = 0
  else
    echo charge $code 200 $free1 $held1 >> pump_charge.txt
  end
  echo charge $code 700 $free2 $held2 >> pump_charge.txt
  echo charge $code 2000 $free3 $held3 >> pump_charge.txt

  * least share of each width over the codes
  * a held charge that is not positive is a pump that runs backwards, so its share is taken as 0
  let ratio = 0
  if $held1 > 0
    let ratio = $free1/$held1
  end
  if ratio < $least1
    set least1 = $&ratio
  end
  let ratio = 0
  if $held2 > 0
    let ratio = $free2/$held2
  end
  if ratio < $least2
    set least2 = $&ratio
  end
  let ratio = 0
  if $held3 > 0
    let ratio = $free3/$held3
  end
  if ratio < $least3
    set least3 = $&ratio
  end
end
set least = $least1
if $least2 < $least
  set least = $least2
end
if $least3 < $least
  set least = $least3
end
echo share_200p = $least1
echo share_700p = $least2
echo share_2n = $least3
echo share = $least
quit
.endc
.end
