# pll_ctrl

pll_ctrl is the controller of the PLL. It runs on the 50 MHz reference clock, starts the bias, selects the ring's current range and band, trims the pump code, releases the loop, watches lock and handles standby. Its decisions are those of `bolster_ring/model/trim.py`, and every constant that it shares with the trim model is in `pll_ctrl_constants.svh`, which `python -m bolster_ring.model.rtl_constants` writes. `tests/test_rtl_constants.py` fails when the committed header differs from the generator's output.

fb is counted by a free-running Gray counter (`pll_ctrl_gray_counter.sv`) on fb itself, reset by rst_ni. The reference domain samples it through two flops on every falling edge, and the decoded count is registered on the following rising edge, so that the trim arithmetic behind it has a whole cycle. Every count is the difference of two such samples. A window therefore starts and ends on a falling edge, away from the fb edges of a locked loop, and a dead fb reads zero. Each sample reaches the sequencer 2.5 cycles after it was taken, and the first lock window after a release opens on the sample taken half a cycle after the divider's release.

## Sequence

After reset, bias_en rises and bias_ready follows 500 cycles (10 us) later, the settling of vctrl through the preset after bias_en (5.85 us at ss_hot and 8.08 us at ss, -40 C with code 63, benches/bias_settle.sp) with margin. Every search waits for bias_ready. With the ring and divider running, each count below is preceded by 150 cycles of settling:

1. Range search in band 7 at vref_hi: ranges 0 to 3 are counted over 256 cycles and the first whose count reaches RangeTarget (288, so that band 7 runs at least 12.5% above N·fref) is kept, else range 3.
2. Band search at vref_mid: a binary search over the bands with 256-cycle counts, then the neighbour on the other side of 256, keeping the count nearer 256.
3. Trim: 2048-cycle counts at vref_lo and vref_hi give d. If d is at least D_FLOOR and the lock point lies outside 0.6 to 1.2 V, one band toward it is trimmed again, and band_error is raised if it does not serve either.
4. Pump code round(K_TARGET/d), clamped to 1 to 63. A clamp, or d below D_FLOOR (code 31), raises cal_error.
5. Release: the preset nearest the lock point is applied with the divider in reset and held 150 cycles. The divider is released on a rising edge, and pfd_rstb and cp_en rise on the falling edge 1.5 cycles later, when the preset returns to 00.

The sequence always reaches the release, also after cal_error or band_error, so it never waits on the analog blocks. Lock is declared after four consecutive 64-cycle windows with exactly 64 fb edges and no slip. It is lost after a window off by two or more, or at the eighth slip in a window. slip passes through two flops before it is counted.

A loss of lock that has not recovered after LossWindows (16) windows starts a new range search, band search and trim, as a write of n does. A loop that stays in its band locks again well within that (297 cycles after eight forced slips and a 1% step of the ring in the logic bench's short_upset), so only a ring that has drifted out of its band is searched again. The count runs only once lock has been declared since the last search, so a calibration that never locks, such as one with a dead fb, stays at its release. It also runs after a standby exit, so a ring that left its band during standby is found there.

## Standby

Standby is entered while standby_req_i or the standby bit is high. On the rising edge where the sequencer sees the request, it clears lock and enters its park state, and pfd_rstb, cp_en and the preset fall on the following falling edge. vco_en, buf_en and div_rstb fall on the next rising edge, and the sequencer then holds, so its flops keep every code and the lock windows. Stopping the detector first lets an fb edge that lags its reference edge still end that cycle's up pulse, where a divider reset first would swallow it and leave up on until the pump stops. Only the standby_req synchroniser, the bias counter, the register write path, the drift timer and the falling-edge output flops keep working, except during a drift burst or a calibration in standby (below). The hold is an enable on the sequencer's flops, so no latch is needed, and every flop on clk_ref_i keeps taking its edges in standby, so the controller's clock power goes on.

On exit the ring is enabled first, the divider is released on a rising edge two cycles later, and pfd_rstb and cp_en rise on the falling edge 1.5 cycles after that. The slip synchroniser is cleared up to the release, slip is ignored for the first 24 reference cycles after it (the measured slip window is 0.25 to 0.71 ns, and the relock takes up to about 17 cycles to stay inside it), and lock follows one exact window with no slip. A standby entered before the first release after a search, a write of N, band, range or code during standby, or a calibration in standby that ended with cal_error or band_error (below) makes the exit start a new search instead. An exit requested during a drift burst parks the burst first, unless its pulse is under way, which ends one cycle later.

## Drift tracking

With bit 1 of the standby register set, the controller follows the ring's drift during a long standby, so that the exit stays fast. After every TrackPeriodCycles (8192) cycles parked in standby it wakes the ring for a burst that counts fb against the reference and gives the filter one pump pulse towards the lock point. buf_en stays low, so clk_out is quiet, while clk_div runs from the ring alone. Tracking needs a calibration that has reached its release or a calibration in standby, and it stops once a write in standby or a failed calibration in standby has voided it.

| event | edge | cycles after vco_en rises |
|---|---|---|
| vco_en high, buf_en stays low | rising | 0 |
| div_rstb high, divider at N | falling | 4.5 |
| fb count sampled, TrackCountCycles (32) after the release | falling | 36.5 |
| div_rstb low | falling | 39.5 |
| n_o set to N + 2 for a count below 32, else N - 2 | rising | 40 |
| div_rstb high | rising | 41 |
| pfd_rstb and cp_en high for one cycle | falling | 41.5 |
| pfd_rstb and cp_en low | falling | 42.5 |
| vco_en and div_rstb low, n_o back at N | rising | 43 |

The divider released on the rising edge at N ± TrackPulseCycles (2) gives its first fb edge about two ring cycles after (up) or before (down) the next reference edge, and the detector turns that into one pulse of about two ring cycles. The decision follows trim.track_direction and the ratio trim.track_ratio.

The count compares the 32nd fb edge after the release with the falling edge on which it is sampled, so it resolves time, not one count in 32. The restart error e of the divider's first edge biases it by e/(32 · 20 ns), 0.08% of frequency for 0.5 ns and 0.16% for 1 ns, less than the 0.23% that one pulse moves the ring at 1000 MHz. A count of 16 would double that bias, and one of 64 would keep the ring on for 32 more cycles in every burst.

Because the trim holds Ip·Kvco/N constant, one nominal pulse moves the ring by about 2.3 MHz at every band and N (0.23% at 1000 MHz, 0.38% at 600 MHz). One pulse every 8235 cycles (164.7 us) therefore follows about 14 MHz of drift a millisecond. At a held vctrl the ring moves by at most 23% between -40 and 125 °C, about 0.14% a kelvin, so tracking keeps up with a die that warms by 10 K a millisecond. A burst keeps the ring and divider on for 43 cycles (0.86 us). pll_top drew 5.27 mW at 1000 MHz at tt with its buffer and 0.2 pF load (loop bench transistor run on the extracted ring, CI run on dd64e77), so a burst costs at most 4.5 nJ, and the bursts add at most 28 uW to the 50.9 uW of standby power at tt (standby bench, same run), below the specification's 100 uW. These are estimates by hand, because the standby bench runs with tracking off.

The controller keeps the lock point that the trim estimated, in the units in which the window runs from -d to 5d, and moves it by trim.track_step(N) with every pulse (19 at N = 20 to 31 at N = 12). Since N cannot change without voiding the calibration, that is the net pulse count since the calibration times the step. At the end of every burst the trim's own window test judges the tracked point, as trim.track_stale does. A point outside the window starts a calibration in standby.

The pulses are not exactly equal. An up pulse lasts two ring cycles plus e and a down pulse two ring cycles less e, and a down pulse keeps its sign only while e stays below two ring periods (2 ns at 1000 MHz). The tracking loop still settles where the count's decision changes, but at a steady ring it gives more short pulses than long ones, so the net pulse count drifts by about e/(2 ring periods) a burst, towards the side of the short pulses. On average e is the controller's clock-to-output and the divider's delay (292 to 475 ps in the loop bench's fits) less half a ring period, a few tenths of a nanosecond. At 0.2 to 0.5 ns that is 0.1 to 0.25 pulses a burst at 1000 MHz, so a standby of some tens of milliseconds or more can reach the edge of the window with no drift at all, and it then calibrates again in standby. The same error can hide a real drift towards the side of the long pulses. A ring that has left its band that way fails the fast relock, and the lasting loss of lock searches again after LossWindows windows.

### Calibration in standby

The ring moves by 5 to 23% between 27 and 125 °C at a held vctrl, about as much as the window of one band, so a long standby on a warming die can carry the tracked point out of the window. When a burst's stale test fails with tracking on, the burst parks as usual, and on the next rising edge the sequencer starts the whole calibration of the Sequence section (range search, band search, trim and code, exactly as after a write of N) with the pump off and the detector in reset. buf_en stays low throughout, so clk_out stays quiet, and the sequencer's enable stays on until it parks again. After the code the preset nearest the new lock point is held for HoldCycles with the divider in reset, as before a release. The sequencer then parks instead of releasing: the preset returns to 00 on a falling edge, and vco_en and div_rstb fall on the next rising edge. The new band, range, code and trim counts are kept, the tracked point is loaded with the offset of the preset that was held (0, 2d or 4d for vref_lo, vref_mid and vref_hi, trim.preset_offset), because vctrl is left there and not at the new lock point, and the next burst follows TrackPeriodCycles later. The calibration is fresh, so the exit is the fast relock, from vctrl at the preset.

In the logic bench's drift_stale (chip model at tt, N = 20, on c903622) the calibration in standby took 7411 cycles (148 us, three ranges, one trimmed band), moved the band from 5 to 6, and the exit locked 70.5 cycles after the request was removed. The same scenario on 6f58634, where the stale point made the exit search, locked 7735.5 cycles after the exit. A calibration lasts from about 6600 cycles (132 us, range 0 and no band step) to about 12,700 (253 us, range 3 and a band step). The ring and divider then run as in a search with the buffer off, at 67 to 76 pJ a reference cycle (the standby bench's drift burst, transistors with the extracted ring, tt to ff_cold) or 3.3 to 3.8 mW, so one calibration costs about 0.5 uJ at 148 us, as much as about 10 ms of the 50.9 uW standby power. These energies are estimates by hand from those figures.

A calibration in standby that ends with cal_error or band_error still parks, but leaves the calibration stale, so tracking stops and the exit searches again. A write of N, band, range or code during it parks the sequencer at once in the entry's order and voids the calibration as in any standby. If the standby request is removed during it, buf_en rises on the next rising edge where the ring is on and the sequence goes on to an ordinary release and lock.

## Ports

| port | width | direction | function |
|---|---|---|---|
| clk_ref_i | 1 | in | 50 MHz reference |
| rst_ni | 1 | in | asynchronous reset, active low |
| fb_i | 1 | in | divider output |
| slip_i | 1 | in | PFD slip, asynchronous |
| standby_req_i | 1 | in | standby request, asynchronous |
| reg_we_i | 1 | in | register write enable, sampled on the rising edge |
| reg_addr_i | 3 | in | register address |
| reg_wdata_i | 8 | in | register write data |
| reg_rdata_o | 8 | out | register read data, combinational from reg_addr_i |
| band_o | 3 | out | capacitor band |
| range_o | 2 | out | ring current range, 0 is the lowest current |
| code_o | 6 | out | pump code |
| n_o | 5 | out | divide ratio, N ± 2 during a drift pulse |
| preset_o | 2 | out | 00 loop, 01 vref_lo, 10 vref_mid, 11 vref_hi, on the falling edge |
| pfd_rstb_o, cp_en_o | 1 | out | PFD reset release and pump enable, on the falling edge |
| vco_en_o | 1 | out | ring enable |
| buf_en_o | 1 | out | buffer enable, low during drift bursts |
| div_rstb_o | 1 | out | divider reset release, on the rising edge, or on the falling edge for a drift count |
| bias_en_o | 1 | out | bias enable |
| lock_o, cal_error_o, band_error_o | 1 | out | status |

## Registers

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0 | n | 4:0 | read, write | 20 | divide ratio. Values outside 12 to 20 are refused and set n_refused. Every accepted write restarts the search. |
| 1 | band | 2:0 | read, write | 0 | band in use, forced by a write until the sequencer next sets it |
| 2 | range | 1:0 | read, write | 0 | range in use, forced by a write until the sequencer next sets it |
| 3 | code | 5:0 | read, write | 31 | pump code, forced by a write until the sequencer next sets it |
| 4 | standby | 1:0 | read, write | 0 | bit 0 standby request, bit 1 drift tracking in standby |
| 5 | status | 3:0 | read | 0 | bit 0 lock, bit 1 cal_error, bit 2 band_error, bit 3 n_refused |

cal_error and band_error describe the last calibration and are cleared when a search starts. n_refused is cleared by the next accepted write of n.
