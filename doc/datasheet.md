# bolster-ring clock generator datasheet

bolster-ring is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 12 to 20 and gives 600 to 1000 MHz at clk_out. The oscillator is a three-stage current-starved ring with four ranges of starving current and eight switched MIM capacitor bands in each. A SystemVerilog controller (pll_ctrl) running on the reference clock starts the bias, selects the range and band by counting the divider output, trims the pump current so that the loop bandwidth stays near 3 MHz for every band and N, presets the loop filter and closes the loop. A standby state keeps every code and the charge on the filter, so the loop relocks within the relock row's figures at the sign-off corners.

```
            +---------+ up/dn +--------+ vctrl +------------------+  ring  +--------+ clk_out
  ref ----->| pll_pfd |======>| pll_cp |---+-->| pll_vco          |------->| pll_buf|--------->
  50 MHz    +---------+       +--------+   |   | 3 stages, 3-bit  |        +--------+
             ^ fb  | slip       ^ code[5:0]|   | MIM bank, 4      |             | clk_div
             |     |            | preset   |   | current ranges   |             v
             |     |            |          | +-------+  band[2:0] |        +---------+
             |     |            |          +-|pll_lf | range[1:0] |        | pll_div | n[4:0]
             +------------------------------------------------------------|         |
                   |            |                                          +---------+
   pll_bias: beta multiplier, resistor-referenced pump current, ratiometric presets
   pll_ctrl: range and band search, trim, preset and release, lock, standby (rtl/)
```

The analog macro is pll_top (circuits/pll_top.spice), which contains the bias, detector, pump, filter, ring, buffer and divider. pll_ctrl (rtl/pll_ctrl.sv) is placed in the digital domain on the same 1.8 V supply and drives the control pins of pll_top directly, so no level shifter is needed.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.8 | 1.89 | V |
| temperature | -40 | | 125 | C |
| reference frequency at ref and clk_ref_i | | 50 | | MHz |
| divide ratio N | 12 | | 20 | |
| output frequency, 50 MHz times N | 600 | | 1000 | MHz |
| load on clk_out | | 0.2 | | pF |

The benches drive ref from 50 ohm with 200 ps edges. Sign-off is run at the three corners below. The crossings that the ranges also allow are run outside CI and are reported in the crossed corners document.

| corner | process | temperature (C) | vdd (V) | res_high_po and MIM |
|---|---|---|---|---|
| tt | tt | 27 | 1.8 | typical |
| ss_hot | ss | 125 | 1.71 | high |
| ff_cold | ff | -40 | 1.89 | low |

## Design values

| item | value |
|---|---|
| loop filter | R2 (8.3 kOhm) in series with C2 (41 pF), in parallel with C3 (0.8 pF placed, plus the parasitics of vctrl), from vctrl to vss |
| pump current | code times 4 uA, codes 1 to 63 |
| presets | vref_lo, vref_mid and vref_hi at 7/18, 9/18 and 11/18 of vdd (0.7, 0.9 and 1.1 V at 1.8 V) |
| accepted lock point | 0.6 to 1.2 V, scaled by vdd/1.8 |
| ring current ranges | 1, 1.4, 2.0 and 2.9 times the range 0 current, with the same Kvco/f |
| divider | TSPC 2/3 prescaler with a 4-bit program counter P (n4 to n1) and a 1-bit swallow counter S (n0), N = 2P + S |
| detector | tristate, with a delay in its reset path so that both pump halves turn fully on every cycle |

## Pins

### pll_top

| pin | direction | function |
|---|---|---|
| ref | input | 50 MHz reference |
| clk_out | output | PLL output, 600 to 1000 MHz |
| fb | output | divider output, to fb_i of pll_ctrl |
| slip | output | high when the phase error of either sign exceeded the slip window in the last reference cycle |
| band0, band1, band2 | input | capacitor band, band0 is the LSB and band 0 is the slowest |
| range0, range1 | input | ring current range, range0 is the LSB and range 0 is the lowest current |
| code0 to code5 | input | pump code, code0 is the LSB |
| n0 to n4 | input | divide ratio N, n0 is the LSB |
| preset0, preset1 | input | preset1 and preset0 select the loop (00), vref_lo (01), vref_mid (10) or vref_hi (11) |
| pfd_rstb | input | low holds the detector and its slip flop in reset |
| cp_en | input | pump enable. Low switches both current sources off |
| vco_en | input | ring enable. Low parks the ring and keeps its gate lines charged, although on a fast die at 125 C they leak towards the rails within a 100 us standby |
| buf_en | input | output enable. Low holds clk_out low, and the gate takes it only while the ring is low, so clk_out stops and starts with whole pulses. clk_div runs whenever the ring runs |
| div_rstb | input | low resets the divider at once. A release takes effect on a rising clk_div edge |
| bias_en | input | starts the bias, the pump reference and the preset ladder |
| vdd, vss | supply | 1.8 V supply and ground |

The replica amplifier of the pump is on only while a preset is selected, so presets work with cp_en low. With cp_en low and preset 00, vctrl floats on the filter.

### pll_ctrl

| port | width | direction | pll_top pin | function |
|---|---|---|---|---|
| clk_ref_i | 1 | input | | 50 MHz reference, the same clock as ref |
| rst_ni | 1 | input | | asynchronous reset, active low |
| fb_i | 1 | input | fb | divider output |
| slip_i | 1 | input | slip | detector slip, asynchronous |
| standby_req_i | 1 | input | | standby request, asynchronous |
| reg_we_i | 1 | input | | register write enable, sampled on the rising edge |
| reg_addr_i | 3 | input | | register address |
| reg_wdata_i | 8 | input | | register write data |
| reg_rdata_o | 8 | output | | register read data, combinational from reg_addr_i |
| band_o | 3 | output | band0 to band2 | capacitor band |
| range_o | 2 | output | range0, range1 | ring current range |
| code_o | 6 | output | code0 to code5 | pump code |
| n_o | 5 | output | n0 to n4 | divide ratio |
| preset_o | 2 | output | preset1, preset0 | preset select, changed on the falling edge |
| pfd_rstb_o | 1 | output | pfd_rstb | detector reset release, changed on the falling edge |
| cp_en_o | 1 | output | cp_en | pump enable, changed on the falling edge |
| vco_en_o | 1 | output | vco_en | ring enable |
| buf_en_o | 1 | output | buf_en | buffer enable |
| div_rstb_o | 1 | output | div_rstb | divider reset release |
| bias_en_o | 1 | output | bias_en | bias enable |
| lock_o | 1 | output | | lock status |
| cal_error_o | 1 | output | | the last trim clamped its code or found no usable slope |
| band_error_o | 1 | output | | the last trim found no band whose lock point lies in the accepted window |

## Registers

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0 | n | 4:0 | read, write | 20 | divide ratio. A value outside 12 to 20 is refused and sets n_refused. Every accepted write restarts the calibration from the range search. |
| 1 | band | 2:0 | read, write | 0 | band in use. A write forces it until the sequencer next sets it. |
| 2 | range | 1:0 | read, write | 0 | range in use. A write forces it until the sequencer next sets it. |
| 3 | code | 5:0 | read, write | 31 | pump code. A write forces it until the sequencer next sets it. |
| 4 | standby | 1:0 | read, write | 0 | bit 0 standby request, ORed with standby_req_i; bit 1 drift tracking in standby |
| 5 | status | 3:0 | read | 0 | bit 0 lock, bit 1 cal_error, bit 2 band_error, bit 3 n_refused |

cal_error and band_error describe the last calibration and are cleared when a new search starts. n_refused is cleared by the next accepted write of n.

## Operation

The times below are counted from the controller's constants at 50 MHz (20 ns a cycle). Figures measured in the logic bench or in the electrical characteristics are named as such.

### Start-up

bias_en rises on the first rising edge of clk_ref_i after rst_ni is released. After 500 cycles (10 us) the controller sets bias_ready, which stays set while bias_en is high. Every search waits for bias_ready, so the first count is never taken on a settling bias. On transistors vctrl reaches vref_mid through the preset 4.2 to 5.9 us after bias_en at the three corners (row bias_settle_us) and 8.1 us at ss, -40 C with code 63, and the wait keeps 1.9 us over that slowest case. The controller then enables the ring, the buffer and the divider and starts the calibration with the pump off and the PFD in reset.

### Calibration

fb is counted by a free-running Gray counter on fb itself, which the reference domain samples on falling clk_ref_i edges. A window therefore starts and ends away from the fb edges of a locked loop, and a dead fb reads a count of zero. Every count is preceded by 150 cycles of settling after the range, band or preset changes.

1. Range search. The ring runs in band 7 at vref_hi. Ranges 0 to 3 are counted in turn over 256 cycles, and the first range whose count reaches 288 is kept, whatever N is. Range 3 is kept if none does. The kept range therefore runs band 7 at vref_hi at least 12.5% above N·50 MHz, so that N = 20 does not lock near the top of band 7's control window.
2. Band search. With vctrl at vref_mid, a binary search over the bands compares each 256-cycle count with 256. The neighbouring band on the other side of the target is then counted, and the band whose count is nearer 256 is kept.
3. Pump trim. The chosen band is counted over 2048 cycles at vref_lo and at vref_hi. The difference d is proportional to Kvco/N. The estimated lock point is 0.7 V + 0.4 V·(2048 − count_lo)/d, scaled by vdd/1.8. If it lies outside 0.6 to 1.2 V, the trim is repeated once in the next band toward it, and band_error is raised if that band does not serve either.
4. Pump code. The code is round(9819/d), clamped to 1 to 63, so that Ip·Kvco/N is the same in every band. A clamp raises cal_error. A d below 76 also raises cal_error and keeps the default code 31.

| step | counts | reference cycles | time |
|---|---|---|---|
| bias wait | | 500 | 10.0 us |
| range search | 1 to 4 of 256 | 406 to 1624 | 8.1 to 32.5 us |
| band search | 3 to 5 of 256 | 1218 to 2030 | 24.4 to 40.6 us |
| pump trim | 2 of 2048, 4 with a band step | 4396 or 8792 | 87.9 or 175.8 us |
| pump code | one cycle a step of the division | code + 1, at most 65 | at most 1.3 us |
| preset hold | | 151 | 3.0 us |
| release and lock detection | 4 windows of 64 | at least 260 | at least 5.2 us |
| reset to lock flag | | about 6930 to 13500 | about 139 to 270 us |

The logic bench, which closes the controller around the exact model at each corner's measured parameters, declared lock 321.5 cycles (6.4 us) after the release at every corner, because the first window after the release is not exact while the loop pulls in. Its cold start at N = 20 reached the lock flag 165.2 us after reset at tt, 165.2 us at ss_hot and 148.7 us at ff_cold (logic bench in the CI run on 344bfe6, with the 10 us bias wait). The cold_start row of the electrical characteristics comes from the model, which places the count windows back to back without the 150 settling cycles before each count, so it leaves out 3 us for every count taken.

### Release and lock

After the code is set, the divider is held in reset and the preset nearest the estimated lock point (vref_lo, vref_mid or vref_hi) is applied for 150 cycles (3 us, more than five R2·C2), so that C2 has left the last trim preset. The divider is released on a rising clk_ref_i edge, so its first fb edge comes N ring cycles later. The PFD reset is released and cp_en rises together on the falling edge 1.5 cycles after the divider, when the preset returns to 00. The loop therefore closes with a frequency error of at most about 0.1 V of Kvco and a known phase error.

Lock is declared after four consecutive 64-cycle windows with exactly 64 fb edges and no slip. It is lost after one window off by two edges or more, or at the eighth slip in a window. slip passes through two flops before it is counted. The sequence always reaches the release, also after cal_error or band_error, so the controller never waits on the analog blocks. A loss of lock that has not recovered after 16 windows (20.5 us) starts a new range search, band search and trim, as a write of n does. A loop that stays in its band locks again well within that, so only a ring that has drifted out of its band is searched again, which can happen because at a held vctrl the ring runs 5 to 23% faster at 125 C than at -40 C. The count of windows runs only once lock has been declared since the last search, so a calibration that never locks stays at its release.

### Standby

Standby is entered while standby_req_i or the standby bit is high, and left when both are low. standby_req_i passes through two flops, which adds two cycles to entry and exit from the pin.

| phase | event | edge | cycles after the previous event |
|---|---|---|---|
| entry | request seen by the sequencer, lock cleared | rising | 2 from the pin, 0 from the bit |
| entry | cp_en and pfd_rstb low, preset 00 | falling | 0.5 |
| entry | vco_en, buf_en and div_rstb low | rising | 0.5 |
| hold | bias_en high, every code held, the sequencer held by an enable while every flop on clk_ref_i keeps its clock | | for the length of standby |
| exit | request removal seen by the sequencer | rising | 2 from the pin, 0 from the bit |
| exit | vco_en and buf_en high | rising | 1 |
| exit | div_rstb high | rising | 2 |
| exit | pfd_rstb and cp_en high, slip synchroniser released | falling | 1.5 |
| exit | lock asserted after one exact window with no slip | | 65.5 in the logic bench |

The detector and the pump stop first, so an fb edge that lags its reference edge when standby comes still ends that cycle's up pulse. Stopping the divider first would swallow that edge and leave up on for about 10 ns. In standby the ring, the buffer and the divider are gated off, the pump is off, the PFD is held in reset and vctrl floats on the filter, so the charge on C2 carries the lock point through standby. The bias stays on. The sequencer holds its codes through an enable, so every flop of pll_ctrl on clk_ref_i keeps taking its edges in standby and the controller's clock power goes on. The wake detector, the bias counter, the register write path, the drift timer and the falling-edge output flops keep working, and the sequencer's enable returns only for a drift burst or a calibration in standby (below). Slip is ignored for the first 24 cycles after an exit release (26 with the synchroniser), because the relock takes up to about 17 cycles to stay within the slip window. The exit release puts the lock flag about 1.4 us after the request is removed at the pin. The phase error settles within 50 ps in the time given by the relock row. This holds at the sign-off corners. On a fast die at 125 C the parked gate lines leak, the ring restarts far below its frequency, and the relock after a 100 us standby is much slower (note on pll_vco).

### Drift tracking in standby

With bit 1 of the standby register set, the controller follows the ring's drift through a long standby, so that the exit stays fast. Every 8192 cycles (163.8 us) of standby it wakes the ring for a burst of 43 cycles (0.86 us). buf_en stays low, so clk_out stays quiet, while clk_div runs from the ring alone. The burst counts fb against the reference and gives the filter one pump pulse of about two ring cycles towards the lock point.

| event | edge | cycles after vco_en rises |
|---|---|---|
| vco_en high, buf_en stays low | rising | 0 |
| div_rstb high, divider at N | falling | 4.5 |
| fb count sampled, 32 cycles after the release | falling | 36.5 |
| div_rstb low | falling | 39.5 |
| n set to N + 2 for a count below 32, else N - 2 | rising | 40 |
| div_rstb high | rising | 41 |
| pfd_rstb and cp_en high for one cycle | falling | 41.5 |
| pfd_rstb and cp_en low | falling | 42.5 |
| vco_en and div_rstb low, n back at N | rising | 43 |

The divider released at N + 2 gives its first fb edge about two ring cycles after the next reference edge, and at N - 2 about two ring cycles before it, so the detector makes one up or one down pulse of that width. The count compares the 32nd fb edge after the release with the falling edge on which it is sampled, so it resolves time rather than one count in 32. One pulse moves the ring by about 2.3 MHz at every band and N, because the trim holds Ip·Kvco/N constant, so one pulse a period follows about 14 MHz of drift a millisecond, a die that warms by about 10 K a millisecond. The period and the burst length are set so that the bursts add little to the standby power (standby_power row).

The controller moves the lock point that the trim estimated by a nominal step with every pulse. An up pulse lasts two ring cycles plus the divider's restart error and a down pulse two ring cycles less it, so at a steady ring the net pulse count drifts by a few tenths of a pulse a burst. An exit requested during a burst parks the burst first, unless its pulse is under way, which ends one cycle later.

At a held vctrl the ring moves by 5 to 23% between 27 and 125 °C, about as much as one band's window, so a long standby on a warming die can take the tracked point out of the accepted window of 0.6 to 1.2 V. The pulse drift above can do the same over some tens of milliseconds without any drift of the ring. The controller then calibrates again in standby. After the burst has parked, it runs the range search, the band search, the trim and the code exactly as after a write of n, with the pump off, the PFD in reset and buf_en low, so clk_out stays quiet. It holds the preset nearest the new lock point for 150 cycles with the divider in reset, and then parks instead of releasing, in the order of a standby entry. The new codes are kept, tracking goes on from the preset that was held, where vctrl is left, and the exit is the fast relock.

A calibration in standby lasts about 6600 to 12,700 cycles (132 to 253 us), depending on the ranges tried and on a band step. In the logic bench's drift_stale scenario (chip model at tt, N = 20, run on c903622) it took 7411 cycles (148 us) and moved the band from 5 to 6, and the loop locked 70.5 cycles (1.4 us) after the standby request was removed, where the same scenario on 6f58634 searched at the exit and locked 7735.5 cycles (155 us) after it. The ring and divider draw 3.3 to 3.8 mW during the calibration, 67 to 76 pJ a reference cycle (standby bench's drift burst, extracted ring, tt to ff_cold), so one calibration of 148 us costs about 0.5 uJ by estimate, the energy of about 10 ms of standby at tt.

A calibration in standby that ends with cal_error or band_error leaves the calibration stale, so tracking stops and the exit searches again. If the standby request is removed during the calibration, buf_en rises and the sequence goes on to an ordinary release and lock.

### Restarts and stale calibration

Every accepted write of n restarts the sequence from the range search, locked or not, and so does a loss of lock that lasts 16 windows. A standby entered before the first release after a search, a write of n, band, range or code during standby, or a calibration in standby that ended with cal_error or band_error marks the calibration stale. The exit then starts a new search instead of the fast relock. bias_ready stays set, so such a search begins without the bias wait.

## Electrical characteristics

The table below lists every row of the locked limits of the loop and of the drawn ring and the project's own rows, each with its figure at every corner. The kind column names what was simulated.

| kind | simulated |
|---|---|
| model | the discrete-time model, with its parameters from block simulations at the same corner |
| extracted (pll_vco) | the ring from its drawn layout with extracted capacitance, and the other blocks of the bench from their schematics with estimated wire loads |
| schematic | schematic blocks with estimated wire loads |
| digital | the controller's RTL in Icarus, or its OpenROAD flow |

The jitter row is an estimate from simulated sensitivities and device noise, because ngspice devices are silent in transient. A figure marked missed is outside its limit. Rows that hold at one corner, and mismatch rows, which are run at tt only, leave the other corners empty. A row whose figure is missing at a corner that it covers is shown as not run and never as met.

Standby power is that of pll_top. It leaves out pll_ctrl, whose clock keeps running in standby. static_phase is read 15 to 26 cycles after the transistor run's 50 ps start, before the response settles. The whole transistor loop at tt settled at -8.3 ps (make loop-full on 62493bc, extracted ring).

<!-- electrical characteristics, generated by python -m bolster_ring.datasheet -->

This table is generated by `python -m bolster_ring.datasheet` (`make datasheet RUN=NAME`) from signoff's report.json and spec/values.csv of each configuration of a sign-off run. Edits between the markers are overwritten.

Rows of signoff/pll.toml, with the figures of the CI run on 344bfe6.

| row | condition | limit | tt | ss_hot | ff_cold | unit | kind | bench | status |
|---|---|---|---|---|---|---|---|---|---|
| range_low | lowest output frequency of the lowest band, within the control window, oscillator bench | at most 600 | 377.4 | 384.6 | 535.2 | MHz | extracted (pll_vco) | vco | met |
| range_high | highest output frequency of the highest band, within the control window, oscillator bench | at least 1000 | 1306 | 1244 | 1436 | MHz | extracted (pll_vco) | vco | met |
| band_overlap | smallest overlap of adjacent bands, as a share of the narrower band, oscillator bench | at least 10 | 41.77 | 23.05 | 48.02 | % | extracted (pll_vco) | vco | met |
| duty | output duty cycle of ring and buffer, mismatch samples, no trim, transistors | 45 to 55 | 47.8 to 50.63, 20 of 20 samples |  |  | % | extracted (pll_vco) | duty | met |
| bandwidth_low | lowest loop bandwidth over every band and N after trim (model) | at least 2.25 | 2.95 | 2.777 | 2.965 | MHz | model | model | met |
| bandwidth_high | highest loop bandwidth over every band and N after trim (model) | at most 3.75 | 3.045 | 2.975 | 3.064 | MHz | model | model | met |
| phase_margin | lowest phase margin over every band and N after trim, sampled loop (model) | at least 55 | 67.81 | 67.06 | 66.24 | deg | model | model | met |
| jitter | integrated jitter from 10 kHz to 25 MHz, estimate from simulated device noise and ISF (model) | at most 12 | 5.012 | 4.585 | 5.037 | ps rms | model | model | met |
| jitter_stretch | integrated jitter, stretch goal (model) | stretch, at most 9 | 5.012 | 4.585 | 5.037 | ps rms | model | model | stretch, met |
| relock | relock after 100 us of standby to within 50 ps (model) | at most 2 | 0.5 | 0.54 | 0.46 | us | model | model | met |
| cold_start | cold start from reset through band search and trim to lock, reported and not bound (model) | reported | 131.9 | 137.3 | 126.4 | us | model | model | reported |
| relock_stretch | relock after 100 us of standby, stretch goal (model) | stretch, at most 1 | 0.5 | 0.54 | 0.46 | us | model | model | stretch, met |
| lock_typical | time to reach lock from preset codes and a phase error, transistor loop | at most 2 | 1.03 |  |  | us | settling run: pll_pfd, pll_cp, pll_lf, pll_bias schematic, ring and divider behavioural, fitted to extracted pll_vco | loop | met |
| lock | time to reach lock at every corner, transistor loop | at most 2 | 1.03 | 0.8898 | 0.5698 | us | settling run: pll_pfd, pll_cp, pll_lf, pll_bias schematic, ring and divider behavioural, fitted to extracted pll_vco | loop | met |
| lock_held | reference cycles held in lock at the end of the run, with the right count, transistor loop | at least 20 | 20 | 20 | 20 | cycles | transistor run: extracted (pll_vco) | loop | met |
| spur | reference spur at the output in lock, transistor loop | at most -35 | -55.34 | -66.62 | -50.23 | dBc | transistor run: extracted (pll_vco) | loop | met |
| power | supply power in lock at 1000 MHz, transistor loop | at most 14 | 5.281 |  |  | mW | transistor run: extracted (pll_vco) | loop | met |
| static_phase | static phase error in lock, reported and not bound, transistor loop | reported | -16.94 | -28.32 | -2.243 | ps | transistor run: extracted (pll_vco) | loop | reported |
| model_agreement | model against transistor loop on the response to a phase step | at most 20 | 2.416 | 5.742 | 8.903 | % | settling run: pll_pfd, pll_cp, pll_lf, pll_bias schematic, ring and divider behavioural, fitted to extracted pll_vco | loop | met |
| standby_power | supply power in standby, transistors | at most 100 | 66.61 |  |  | uW | extracted (pll_vco) | standby | met |
| logic_bench | failed checks of the self-checking logic bench closed around the model | at most 0 | 0 |  |  | checks | digital | logic | met |
| logic_scenarios | scenarios run by the logic bench, one of them a calibration that cannot succeed | at least 6 | 36 |  |  | scenarios | digital | logic | met |
| logic_reset | outputs unknown after reset, Icarus | at most 0 | 0 |  |  | outputs | digital | logic | met |
| setup_slack | worst setup slack of the routed logic at slow and fast corners | at least 0 | 0.4876 |  |  | ns | digital | flow | met |
| hold_slack | worst hold slack of the routed logic at slow and fast corners | at least 0 | 0.1565 |  |  | ns | digital | flow | met |
| route_violations | violations left by detailed routing of the logic | at most 0 | 0 |  |  | violations | digital | flow | met |
| drift_margin_v | least distance of the lock point from the edge of the accepted window (0.6 to 1.2 V·VDD/1.8) over N = 12 to 20, calibrated at -40 C and warmed to 125 C, and calibrated at 125 C and cooled to -40 C, at 100 C a millisecond with the loop locked, on the ring's curves at the three temperatures (model, review V3) | at least 0 | -0.4104 (missed) | -0.5381 (missed) | -0.3033 (missed) | V | model | model | unmet, pending |
| track_relock_us | relock to within 50 ps after 10 ms of standby with drift tracking, while the ring drifts as from 27 to 125 C, the slower of N = 20 and the N with the least room, with a calibration in standby where the tracked lock point leaves the window and a new search at the exit where that calibration fails (model) | at most 1 | 0.5 | 0.96 | 0.16 | us | model | model | met |
| restart_count | clk_div cycles from the divider's release after a standby exit to the first fb edge at N = 20, transistors | exactly 20 | 20 | 20 | 20 | cycles | extracted (pll_vco) | standby | met |
| restart_error | first phase error after a standby exit against the restart error of the model's relock run, \|transistor - model\| / model | at most 0.2 | 0.02248 | 3.759e-5 | 0.005214 |  | extracted (pll_vco) | standby | met |
| standby_entry_step | change of the charge-weighted stored voltage (c2·v_c2 + c3·vctrl)/(c2 + c3) from just before the park edge to 1 us after the ring stops, entry with fb 1 ns behind ref at N = 20, transistors | -1 to 1 | 0.5332 | 0.7157 | 0.7221 | mV | extracted (pll_vco) | standby | met |
| clk_gate_pulse | shortest high pulse at clk_out around a buf_en edge, over the ring's half period, with buf_en dropped and raised at eight phases of the ring, transistors | at least 0.9 | 1.063 | 1.061 | 1.069 | ratio | extracted (pll_vco) | clk_gate | met |
| preset_mid | C2 against vref_mid after 3 us of preset 10 from 0 V with cp_en low, transistors | -5 to 5 | -0.6949 | -2.623 | -0.6604 | mV | schematic | preset | met |
| preset_lo | C2 against vref_lo after 3 us of preset 01 with cp_en low, transistors | -5 to 5 | 1.445 | 2.457 | 1.144 | mV | schematic | preset | met |
| preset_hi | C2 against vref_hi after 3 us of preset 11 with cp_en low, transistors | -5 to 5 | -2.473 | -3.433 | -2.414 | mV | schematic | preset | met |
| bias_settle_us | time from bias_en rising until vctrl stays within 5 mV of the final vref_mid, with the mid preset applied and cp_en low at code 40, transistors. The limit is the controller's bias wait, BiasCycles = 500 reference cycles. | at most 10 | 4.969 | 5.854 | 4.189 | us | schematic | bias_settle | met |
| filter_gain | unit current times R2 with the pump idle, scaled to 1.8 V because the unit current follows the ratiometric vref_mid, transistors. The trim holds Ip·Kvco/N in unit currents, so the trimmed bandwidth goes as this product, and 4 uA with 8.3 kohm (33.2 mV) gives 3 MHz. The specification's 3 MHz ±25% therefore bounds it to 24.9 to 41.5 mV. | 24.9 to 41.5 | 33.25 | 33.21 | 33.3 | mV | schematic | filter | met |
| pump_charge | least charge into the free filter over the charge into a held vctrl, fb late by 0.2, 0.7 and 2 ns at codes 24, 40 and 63, transistors | at least 0.95 | 0.8286 (missed) | 0.8427 (missed) | 0.7918 (missed) | ratio | schematic | pump_charge | unmet, pending |

| open row | status | reason given in signoff/pending |
|---|---|---|
| drift_margin_v | unmet, pending | missed at every corner: -0.4115 V at tt, -0.5385 V at ss_hot and -0.3021 V at ff_cold (model on the extracted ring's curves at -40, 27 and 125 C, bench_model --local CORNER --extracted --full-ramp). A calibrated band's lock point moves by 0.24 to 0.74 V between -40 and 125 C, about as much as the 0.57 to 0.63 V window, because the ring runs 5 to 23% faster hot at a held vctrl. Attempts on the measured curves: range margins of 0, 1/16, 3/16, 1/4, 3/8 and 1/2 (best 1/2, -0.468 V worst of the three corners), the band whose lock point lies nearest 0.9 V, a narrower window for the trim's estimate (no change), and a calibration that knows the drift's direction (-0.445 V, and -0.311 V with a margin of 1/2). A locked part that leaves its band is searched again after 16 lost lock windows. The margin needs a ring whose frequency at a held vctrl moves less with temperature (note on drift) |
| pump_charge | unmet, pending | missed at 2 ns on the high codes from the top preset: the pump charge bench reads 0.829 at tt, 0.843 at ss_hot and 0.792 at ff_cold (schematic), each at 2 ns and code 63, against 0.95, 0.694 to 0.919 at the four crossings, and 0.946 to 0.963 at 0.2 ns for every code from 24 to 63, where it read 0.78 to 0.81 before the cascodes. From 1.1·VDD/1.8 a 2 ns pulse at code 63 lifts vctrl by 0.35 to 0.6 V on C3 and takes the up half's cascode out of saturation, and from 0.8·VDD/1.8 the same pulse reads 0.96. Four attempts: cascodes of 80/24 and then 56/17 um, a cascode length of 0.25 um, 20 um up switches with a 380 kOhm vcasp resistor (0.874 at 2 ns), and C3 about 1 pF larger (0.931 to 0.938 at 2 ns, with 4 to 8 degrees less margin). Best figure 0.938 at tt with the larger C3, which was not kept, and 0.843 at ss_hot on the present circuits (note on pll_cp) |

Rows of signoff/ring.toml, with the figures of the CI run on 344bfe6.

| row | condition | limit | tt | ss_hot | ff_cold | unit | kind | bench | status |
|---|---|---|---|---|---|---|---|---|---|
| range_high | highest output frequency of the highest band at the top of the accepted control window, drawn and extracted ring with its buffer and divider load | at least 1000 | 1593 | 1245 | 2231 | MHz | extracted (pll_vco) | ring | met |

The layout of pll_vco covers 41,356 um2 (reported, not bound).

<!-- end of electrical characteristics -->

## Plots

`make plots RUN=NAME` draws the tuning, lock and phase-noise plots again from build/signoff/pll/spec of a sign-off run.

### Tuning curves

![Tuning curves of the chosen range at tt, ss_hot and ff_cold](plots/tuning.png)

Every band of the range that the oscillator bench's range search chose for N = 20 (range 2 at tt, 3 at ss_hot and 1 at ff_cold) is shown at the bench's five control points over the accepted window. The dashed lines mark 600 and 1000 MHz. The curves are the vco bench's tuning.csv of the CI run on dd64e77, with pll_vco extracted and pll_buf and pll_div from their schematics.

### Lock transient

![Lock transient at tt](plots/lock_tt.png)

The plot shows fb minus ref and vctrl at every reference edge of the loop bench's two runs at tt in the CI run on dd64e77 (lock.csv and lock_transistor.csv). The settling run starts from the trim's preset (vref_mid, 0.900 V) and the controller's release, with pll_pfd, pll_cp, pll_lf and pll_bias as schematics and the ring and divider behavioural, fitted to the extracted pll_vco at the corner. The transistor run is pll_top with the extracted ring, started at the lock point with fb 50 ps late, and shows the count and the sign of the correction over its 20 held cycles.

### Phase noise

![Phase noise by source at ff_cold](plots/phase_noise_ff_cold.png)

The plot shows the phase noise at clk_out for N = 20 by source, as the model's noise budget shapes each source through the sampled loop, at ff_cold, the corner with the largest integrated jitter (5.04 ps) in the CI run on dd64e77. It is a model estimate from simulated sensitivities and device noise. The ring's impulse sensitivity comes from charge kicks in one transient and its device noise from .noise at the cycle's bias points, with pll_vco extracted.

### Layout

![Layout of pll_vco](plots/pll_vco_layout.png)

The picture is drawn by `make layout-plot` from the GDS of the present ring.
