cold start from bias_en into the mid preset with the pump off
.param t_en=2u code=40
.csparam enable_time={t_en}
.csparam supply={vdd}

* code bits
.param b0='code-2*floor(code/2)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)'
.param b4='floor(code/16)-2*floor(code/32)'
.param b5='floor(code/32)'

* every node starts at 0 V and the supply ramps over 1 us, then bias_en rises at t_en
vdd vdd 0 pwl(0 0 1u {vdd})

* controller outputs through kit inverters from 50 ohm, preset 10 and the code held from the start
ven_src en_src 0 pwl(0 0 1u {vdd} {t_en} {vdd} {t_en+200p} 0)
ren_src en_src en_in 50
xen en_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_2
vpre_src pre_src 0 pwl(0 0 1u {vdd})
rpre_src pre_src pre_in 50
xpre1 0 0 0 vdd vdd preset1 sky130_fd_sc_hd__inv_2
xpre0 pre_in 0 0 vdd vdd preset0 sky130_fd_sc_hd__inv_2
vc0 code0 0 pwl(0 0 1u {b0*vdd})
vc1 code1 0 pwl(0 0 1u {b1*vdd})
vc2 code2 0 pwl(0 0 1u {b2*vdd})
vc3 code3 0 pwl(0 0 1u {b3*vdd})
vc4 code4 0 pwl(0 0 1u {b4*vdd})
vc5 code5 0 pwl(0 0 1u {b5*vdd})

* detector in reset and cp_en low, held by resistors to the rails, so neither block's own start is seen
rup up 0 1k
rupb upb vdd 1k
rdn dn 0 1k
rdnb dnb vdd 1k
rcp cp_en 0 1k

xbias bias_en iref_bias vref_lo vref_mid vref_hi vdd 0 pll_bias
viref iref_bias iref 0
xcp up upb dn dnb cp_en preset0 preset1 code0 code1 code2 code3 code4 code5 iref
+ vref_lo vref_mid vref_hi vctrl vdd 0 pll_cp
xlf vctrl 0 pll_lf

* wire loads of pll_top, and the ring's input at its lock point in place of pll_vco
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_iref iref 0 10f
cw_vref_lo vref_lo 0 10f
cw_vref_mid vref_mid 0 10f
cw_vref_hi vref_hi 0 10f
cw_vctrl vctrl 0 30f
cring vctrl 0 5f

.option method=trap
.save v(bias_en) v(vctrl) v(vref_mid) i(viref) v(xcp.namp) v(xcp.pamp)

.control
tran 1n 14u 0 2n

* bias_en edge at the pin
let count = length(time)
let index = vector(count)
let high = v(bias_en) ge supply/2
let rising = vecmin(index + count*(1 - high))
if rising >= count
  echo error: bias_en never rose
  quit 1
end
if rising = 0
  echo error: bias_en high from the start
  quit 1
end
let before = rising - 1
let edge = time[before] + (supply/2 - v(bias_en)[before])*(time[rising] - time[before])/(v(bias_en)[rising] - v(bias_en)[before])
if abs(edge - enable_time) > 2n
  echo error: bias_en rose at $&edge, not at t_en
  quit 1
end

* settling to each final value, taken at the last exit from its band
* A wave that never leaves its band after the edge, or leaves it in the last 3 us, has no settling time
* that the run can show, so the run fails instead of reading 0 or the end.
let final_mid = v(vref_mid)[count - 1]
let vctrl_wave = v(vctrl)
let vctrl_target = final_mid
let vctrl_band = 0.005
let iref_wave = i(viref)
let vref_mid_wave = v(vref_mid)
let namp_wave = v(xcp.namp)
let pamp_wave = v(xcp.pamp)
foreach name iref vref_mid namp pamp
  let {$name}_target = {$name}_wave[count - 1]
  let {$name}_band = 0.01*abs({$name}_target)
end
foreach name vctrl iref vref_mid namp pamp
  let error = abs({$name}_wave - {$name}_target) - {$name}_band
  let outside = (error gt 0) and (time ge edge)
  let last = vecmax(index*outside)
  if outside[last] = 0
    echo error: $name never left its band after bias_en
    quit 1
  end
  if time[count - 1] - time[last] < 3u
    echo error: $name settled too late to show that it stays
    quit 1
  end
  let next = last + 1
  let settle = time[last] + error[last]*(time[next] - time[last])/(error[last] - error[next])
  let {$name}_settle_us = 1e6*(settle - edge)
end
echo bias_settle_us = $&vctrl_settle_us
echo iref_settle_us = $&iref_settle_us
echo vref_mid_settle_us = $&vref_mid_settle_us
echo namp_settle_us = $&namp_settle_us
echo pamp_settle_us = $&pamp_settle_us
quit
.endc
.end
