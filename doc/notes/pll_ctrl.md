# pll_ctrl: first lock window one edge short

In the first version the lock windows restarted on the rising edge that closed the loop, and the start count was read from the fb synchroniser there. That count was sampled on the falling edge half a cycle before the divider's release, so the first window began before the divider's first fb edge and held 63 edges. After a standby exit the lock flag therefore rose after two windows (127.5 reference cycles after cp_en in the first logic bench runs), not one. The cold start hid it, because it needs four exact windows and the first one after the release is rarely exact.

The fix opens the first window two cycles later, on the sample taken at the falling edge where cp_en and pfd_rstb rise. The divider's first edge, about one reference period after its release, now falls before the window, and every later fb edge inside it. The logic bench's standby exit scenarios now see lock 65.5 cycles after cp_en.

# pll_ctrl: preset hold half a cycle short

The preset is launched on the falling edge after the sequencer enters its hold, while the hold counter ran from the rising edge, so the nearest preset stood for 149.5 reference cycles before the divider's release. The hold counter now starts one count higher, and the logic bench measures 150.5 to 151 cycles.

# pll_ctrl: slip ignored for six cycles only

After a standby exit, slip was ignored for the first eight cycles of the sequencer. The synchroniser's two flops delay each slip by two cycles, so slips on the pin in the seventh and eighth reference cycles after the release were still counted. The ignore counter now starts at ten. The logic bench's standby exit scenario forces slip on the pin for the first eight cycles after the release and sees lock after one window (65.5 cycles), while the old count, run on a copy, gave lock only after 129.5 cycles.

# pll_ctrl: exit lock after two windows on the measured slip window

With the chip parameters measured by the model bench (tests/cases/chip_tt.json), the logic bench's standby exits at tt locked after two windows (129.5 cycles) instead of one, in standby_exit_timing, standby_pin_locked and standby_bit_locked. The detector's slip window measures 0.42 ns at tt (0.71 ns at ss_hot, 0.25 ns at ff_cold), far narrower than the 1.4 ns that the exit sequence was planned around, so a 3 ns restart error keeps slip high for about 17 cycles (35 of the first 48 half cycles in the chip model), beyond the 8 cycles that were ignored. Slip is now ignored for 24 cycles after an exit (plus the synchroniser's two), and the same scenarios lock after 65.5 cycles, one window.

# pll_ctrl: standby entry swallowed a lagging fb edge

The first standby entry stopped the ring, the buffer and the divider on the rising edge where the sequencer saw the request, and the detector and the pump only on the following falling edge. When fb lagged its reference edge at that moment, as in the first cycles after an exit or a release, the divider's reset swallowed the fb edge, so up stayed on until the pump stopped half a cycle later. The logic bench's standby_with_fb_late scenario, run on a copy of the controller of 0d0806b with that entry order put back (tt, code 43, fb 1 ns late), moved the filter by 39.9 mV over the entry cycle, and the chip model recorded no comparison at that reference edge.

The entry now goes through a park state. pfd_rstb, cp_en and the preset fall on the falling edge after the request is seen, and vco_en, buf_en and div_rstb on the next rising edge. In the same scenario on 49df1f5 the detector compares the reference edge with an fb edge 0.997 ns late, and the filter moves by 3.95 mV, the charge of that one pulse.

# pll_ctrl: drift pulses of unequal width

A drift pulse starts from the divider's release, so the divider's restart error e lengthens an up pulse and shortens a down pulse by the same amount. The tracking loop still settles where the count's decision changes, but at a steady ring it gives more short pulses than long ones, and the net pulse count that the stale rule uses moves by about e/(2 ring periods) a burst. A logic bench run of twelve bursts at a steady ring at tt on the controller of 0d0806b (e = 0.5 ns, N = 20, a scenario not kept in the bench) gave the pulses +--+-+--+-+- and a net count of -2, while the ring stayed within -0.07% and +0.35% of 1000 MHz. Nothing in the controller can tell that error from a real drift, so it stays, and rtl/README.md gives its effect on a long standby.

# pll_ctrl: stale drift tracking made the exit search

In the first drift tracking a burst that took the tracked lock point out of the window only marked the calibration stale and stopped tracking, so the exit searched again. The ring moves by 5 to 23% between 27 and 125 °C at a held vctrl, about as much as one band's window, so a standby on a warming die can reach that point, and the exit then took a whole search instead of the fast relock. The logic bench's drift_stale on 6f58634, run on a copy that also recorded the time from the exit to lock, reached the stale point after four pulses and locked 7735.5 cycles (155 us) after the exit.

The controller now calibrates again in standby when a burst finds the point out of the window, with buf_en low, and parks at the new codes after the preset hold. The same scenario on c903622 moved the band from 5 to 6 in a calibration of 7411 cycles in standby and locked 70.5 cycles after the exit.
