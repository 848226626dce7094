loop filter values and the pump's unit current, pump idle between pulses
.param vlock='0.9*vdd/1.8'

vdd vdd 0 {vdd}

* pump enabled with up and dn low and the default code 31, as the loop holds it between pulses
xbias vdd iref_out vref_lo vref_mid vref_hi vdd 0 pll_bias
vunit iref_out iref 0
xcp 0 vdd 0 vdd vdd 0 0 vdd vdd vdd vdd vdd 0 iref
+ vref_lo vref_mid vref_hi vctrl vdd 0 pll_cp
xlf vctrl 0 pll_lf

* vctrl wire as in pll_top
cw_vctrl vctrl 0 30f

* vctrl floats on the filter, so a 10 Mohm holds its operating point, and its conductance is taken out below
vhold hold 0 {vlock}
rhold hold vctrl 10meg
itest 0 vctrl dc 0 ac 1

.control
op
let unit_ua = 1e6*i(vunit)
let supply = v(vdd)
print unit_ua
set unit = "$&unit_ua"
set supply = "$&supply"

* The network is solved from 1 kHz (C2 + C3 and the hold's conductance) and 1 MHz (R2 and C2). The pump's
* output adds about 0.2 pF through some 30 kohm, which would read as 20% more conductance at 100 MHz.
ac dec 1 1k 1meg
let y = 1/v(vctrl)
let omega = 2*pi*real(frequency)
let ct = imag(y[0])/omega[0]
let conductance = real(y[3])-real(y[0])
let susceptance = imag(y[3])-omega[3]*ct
let x = -susceptance/conductance
let r2 = x*x/((1+x*x)*conductance)
let r2_kohm = 1e-3*r2
let c2_pf = 1e12*x/(omega[3]*r2)
let ct_pf = 1e12*ct
let c3_pf = ct_pf-c2_pf
let r2_unit_mv = $unit*r2_kohm
let r2_unit_1v8_mv = r2_unit_mv*1.8/$supply
print r2_kohm c2_pf c3_pf ct_pf r2_unit_mv r2_unit_1v8_mv
quit
.endc
.end
