pll_buf gated at eight phases of the ring, pll_vco at the 1000 MHz lock point of N = 20 at tt
* band 5 of range 2, where N = 20 locks at 0.7952 V at tt on the drawn ring; vop scales with the supply as the presets do
.param b0=1 b1=0 b2=1 r0=0 r1=1 vop=0.7952 t_off=4n t_stop=102n gating=0
.param e0=20n e1=30n e2=40n e3=50n e4=60n e5=70n e6=80n e7=90n

vdd vdd 0 {vdd}

* operating point
vctrl_src ctrl_src 0 {vop*vdd/1.8}
rctrl ctrl_src vctrl 50
vr0 r0_src 0 {r0*vdd}
vr1 r1_src 0 {r1*vdd}
rr0 r0_src range0 1k
rr1 r1_src range1 1k
vb0 b0_src 0 {b0*vdd}
vb1 b1_src 0 {b1*vdd}
vb2 b2_src 0 {b2*vdd}
rb0 b0_src band0 1k
rb1 b1_src band1 1k
rb2 b2_src band2 1k

* ring on throughout, started from a low ring node
vvco vco_src 0 {vdd}
rvco vco_src vco_en 1k
.ic v(ring)=0

* buffer off for t_off from each event time, 200 ps edges from the controller's 1 kohm drive
.param off='vdd*(1-gating)'
vbuf buf_src 0 pwl(0 {vdd}
+ {e0} {vdd} {e0+200p} {off} {e0+t_off} {off} {e0+t_off+200p} {vdd}
+ {e1} {vdd} {e1+200p} {off} {e1+t_off} {off} {e1+t_off+200p} {vdd}
+ {e2} {vdd} {e2+200p} {off} {e2+t_off} {off} {e2+t_off+200p} {vdd}
+ {e3} {vdd} {e3+200p} {off} {e3+t_off} {off} {e3+t_off+200p} {vdd}
+ {e4} {vdd} {e4+200p} {off} {e4+t_off} {off} {e4+t_off+200p} {vdd}
+ {e5} {vdd} {e5+200p} {off} {e5+t_off} {off} {e5+t_off+200p} {vdd}
+ {e6} {vdd} {e6+200p} {off} {e6+t_off} {off} {e6+t_off+200p} {vdd}
+ {e7} {vdd} {e7+200p} {off} {e7+t_off} {off} {e7+t_off+200p} {vdd})
rbuf buf_src buf_en 1k

xvco vctrl band0 band1 band2 range0 range1 vco_en ring vdd 0 pll_vco
xbuf ring buf_en clk_out clk_div vdd 0 pll_buf

* loads as in pll_top
cload clk_out 0 0.2p
xdiv clk_div 0 0 vdd 0 vdd vdd fb vdd 0 pll_div
cfb fb 0 10f
cw_ring ring 0 3f
cw_clk_div clk_div 0 5f
cw_buf_en buf_en 0 5f

.option method=trap klu

* The ring's frequency drifts for the first 100 ns or so as its bias settles, by several percent at
* ss_hot, so the events are placed from a first run with the buffer left on: each one k/8 of the local
* period after a ring rise. The ring does not see the buffer's enable, so both runs share its edges.
.control
set numdgt=10
tran 10p 102n 0 10p
let half = vecmax(v(vdd))/2
let vth = vecmax(v(vdd))/5
set half = $&half
set vth = $&vth
set events = ( )
set periods = ( )
foreach k 0 1 2 3 4 5 6 7
  let near = 17e-9 + $k*10e-9
  meas tran ring_a when v(ring)=$half rise=1 td=$&near
  meas tran ring_b when v(ring)=$half rise=3 td=$&near
  let period = (ring_b-ring_a)/2
  let event = ring_b + $k*period/8 - 100e-12
  set events = ( $events $&event )
  set periods = ( $periods $&period )
  alterparam e$k = $&event
  unlet ring_a ring_b period event
end
let f_mhz = 1e-6/$periods[1]
set f_mhz = $&f_mhz
destroy all

* second run, gated; a pulse is timed at a fifth of the supply, so a runt that never reaches
* mid-supply is timed too
alterparam gating = 1
reset
tran 10p 102n 0 10p
set least = 1e9
set off_peak = 0
let timed = 0
foreach k 1 2 3 4 5 6 7 8
  let event = $events[$k]
  let half_period = $periods[$k]/2
  let from = event - 3e-9
  let until = event + 4e-9
  let quiet = event + 2.5e-9
  meas tran stop_rise when v(clk_out)=$vth rise=last from=$&from to=$&until
  meas tran stop_fall when v(clk_out)=$vth fall=last from=$&from to=$&until
  meas tran start_rise when v(clk_out)=$vth rise=1 td=$&until
  meas tran start_fall when v(clk_out)=$vth fall=1 td=$&until
  meas tran peak max v(clk_out) from=$&quiet to=$&until
  let share = (stop_fall-stop_rise)/half_period
  if share < $least
    set least = $&share
  end
  if share > -1e9
    let timed = timed + 1
  end
  unlet share
  let share = (start_fall-start_rise)/half_period
  if share < $least
    set least = $&share
  end
  if share > -1e9
    let timed = timed + 1
  end
  if peak > $off_peak
    set off_peak = $&peak
  end
  unlet stop_rise stop_fall start_rise start_fall peak share event half_period from until quiet
end
echo f_mhz = $f_mhz
echo off_peak_v = $off_peak

* a pulse that could not be timed leaves no figure, never a stale one
if timed = 16
  echo pulse_share = $least
else
  echo clk_gate: $&timed of 16 pulses timed
end
quit
.endc
.end
