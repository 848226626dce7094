# pll_ctrl

pll_ctrl is the controller of the PLL. It runs on the 50 MHz reference clock, starts the bias, selects the ring's current range and band, trims the pump code, releases the loop, watches lock and handles standby. Its decisions are those of `bolster_ring/model/trim.py`, and every constant that it shares with the trim model is in `pll_ctrl_constants.svh`, which `python -m bolster_ring.model.rtl_constants` writes. `tests/test_rtl_constants.py` fails when the committed header differs from the generator's output.

fb is counted by a free-running Gray counter (`pll_ctrl_gray_counter.sv`) on fb itself, reset by rst_ni. The reference domain samples it through two flops on every falling edge, and the decoded count is registered on the following rising edge, so that the trim arithmetic behind it has a whole cycle. Every count is the difference of two such samples. A window therefore starts and ends on a falling edge, away from the fb edges of a locked loop, and a dead fb reads zero. Each sample reaches the sequencer 2.5 cycles after it was taken, and the first lock window after a release opens on the sample taken half a cycle after the divider's release.

## Sequence

After reset, bias_en rises and bias_ready follows 100 cycles (2 us) later. Every search waits for bias_ready. With the ring and divider running, each count below is preceded by 150 cycles of settling:

1. Range search in band 7 at vref_hi: ranges 0 to 3 are counted over 256 cycles and the first whose count reaches RangeTarget (288, so that band 7 runs at least 12.5% above N·fref) is kept, else range 3.
2. Band search at vref_mid: a binary search over the bands with 256-cycle counts, then the neighbour on the other side of 256, keeping the count nearer 256.
3. Trim: 2048-cycle counts at vref_lo and vref_hi give d. If d is at least D_FLOOR and the lock point lies outside 0.6 to 1.2 V, one band toward it is trimmed again, and band_error is raised if it does not serve either.
4. Pump code round(K_TARGET/d), clamped to 1 to 63. A clamp, or d below D_FLOOR (code 31), raises cal_error.
5. Release: the preset nearest the lock point is applied with the divider in reset and held 150 cycles. The divider is released on a rising edge, and pfd_rstb and cp_en rise on the falling edge 1.5 cycles later, when the preset returns to 00.

The sequence always reaches the release, also after cal_error or band_error, so it never waits on the analog blocks. Lock is declared after four consecutive 64-cycle windows with exactly 64 fb edges and no slip. It is lost after a window off by two or more, or at the eighth slip in a window. slip passes through two flops before it is counted.

## Standby

Standby is entered while standby_req_i or the standby bit is high. The sequencer turns the pump, PFD, ring, buffer and divider off, clears lock and then stops, so its flops hold every code and the lock windows. Only the standby_req synchroniser, the bias counter, the register write path and the falling-edge output flops keep the clock. The gate is an enable on the sequencer's flops, so no latch is needed.

On exit the ring is enabled first, the divider is released on a rising edge two cycles later, and pfd_rstb and cp_en rise on the falling edge 1.5 cycles after that. The slip synchroniser is cleared up to the release, slip is ignored for the first 24 reference cycles after it (the measured slip window is 0.25 to 0.71 ns, and the relock takes up to about 17 cycles to stay inside it), and lock follows one exact window with no slip. A standby entered before the first release after a search, or a write of N, band, range or code during standby, makes the exit start a new search instead.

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
| n_o | 5 | out | divide ratio |
| preset_o | 2 | out | 00 loop, 01 vref_lo, 10 vref_mid, 11 vref_hi, on the falling edge |
| pfd_rstb_o, cp_en_o | 1 | out | PFD reset release and pump enable, on the falling edge |
| vco_en_o, buf_en_o | 1 | out | ring and buffer enable |
| div_rstb_o | 1 | out | divider reset release |
| bias_en_o | 1 | out | bias enable |
| lock_o, cal_error_o, band_error_o | 1 | out | status |

## Registers

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0 | n | 4:0 | read, write | 20 | divide ratio. Values outside 12 to 20 are refused and set n_refused. Every accepted write restarts the search. |
| 1 | band | 2:0 | read, write | 0 | band in use, forced by a write until the sequencer next sets it |
| 2 | range | 1:0 | read, write | 0 | range in use, forced by a write until the sequencer next sets it |
| 3 | code | 5:0 | read, write | 31 | pump code, forced by a write until the sequencer next sets it |
| 4 | standby | 0 | read, write | 0 | standby request |
| 5 | status | 3:0 | read | 0 | bit 0 lock, bit 1 cal_error, bit 2 band_error, bit 3 n_refused |

cal_error and band_error describe the last calibration and are cleared when a search starts. n_refused is cleared by the next accepted write of n.
