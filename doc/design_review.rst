Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below is a concrete failing case, the fix taken into the design, and the test or run that covers it. A second reading of the plan added cases S1 to S6. The column "covered" says whether the covering test exists and runs in CI now.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 12 5

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - covered
   * - R1
     - The loop gain lacked the detector's 1/(2 pi). With 20 uA of pump current the loop crossed unity at 0.6 MHz, and 3 MHz needed about 126 uA, twice the top of a 1 uA code, so every trim would have raised cal_error.
     - high
     - Pump code of 4 uA steps (4 to 252 uA), code 31 at typical gain, filter kept.
     - model bench bandwidth and margin rows; loop bench lock rows
     - yes
   * - R2
     - The trim measured the 0.7 to 1.1 V chord while the loop runs on the local slope. A square-law V-to-I gives 0.58 and 1.30 of the chord at 0.6 V and 1.2 V, so the bandwidth moved to 1.8 and 3.9 MHz. 256-cycle counts made one count 2.6% of d.
     - high
     - Source-degenerated V-to-I, trim counts over 2048 cycles, local Kvco at each lock point in the model.
     - oscillator bench prints slope_ratio_min and slope_ratio_max against the chord
     - yes
   * - R3
     - R2 at +14% and a ratiometric preset step at 1.71 V raised the trimmed gain at ss_hot to 1.25 of nominal before the slope term.
     - high
     - Pump unit current is vref_mid across a res_high_po resistor matched to R2, presets ratiometric, so R2 and supply spread cancel after trim.
     - model bench bandwidth rows at ss_hot and ff_cold; pump bench unit current against corner
     - yes
   * - R4
     - The band search compared one count at 0.9 V and could keep a band whose lock point falls outside the window.
     - high
     - Count the neighbour band and keep the nearer count, estimate the lock point from the trim counts and step a band when it lies outside 0.6 to 1.2 V, band steps of at most 21%.
     - trim tests; oscillator bench prints band_step_max_pct; logic bench at ss_hot and ff_cold
     - yes
   * - R5
     - A count started by fb through a handshake never ended with fb dead, so the sequencer hung with no error.
     - high
     - Free-running Gray counter in the fb domain, sampled at window ends, so a dead fb reads zero and raises cal_error.
     - logic bench scenario dead_fb; Icarus reset test
     - yes
   * - R6
     - The PFD kept a stale UP through standby because ref still clocked it, giving a cycle slip at exit.
     - medium
     - PFD reset input held through standby and band search, released with cp_en on a falling clk_ref edge.
     - model relock run; standby bench exit cycles
     - yes, standby bench restart_count at three corners
   * - R7
     - The lock flag could not follow a standby exit, and window edges sampled on the fb edge could resolve a cycle early or late.
     - medium
     - Clear lock at standby entry, restart windows at cp_en, window edges on the falling clk_ref edge, slip detector in the PFD.
     - logic bench scenarios standby_exit_timing and fb_at_reference_edge
     - yes
   * - R8
     - The spur row needs jitter-grade steps, and one 2.4 us run at 5 ps steps takes up to 72 minutes a corner.
     - medium
     - One run at a 20 ps maximum step, spur, power and held count from its last 20 reference cycles. The first loop bench was said to run its last 20 cycles at 5 ps steps from a pulse source's breakpoints, but its time points show that those cycles also ran at about 20 ps, so the source was removed and the README corrected.
     - loop bench; CI wall time in the README
     - yes, at 20 ps steps
   * - R9
     - A tristated current-steering pump still draws both currents and the amplifier's, 0.45 mW against a 100 uW standby row.
     - medium
     - cp_en switches off both sources, and the amplifier is off unless a preset is selected.
     - standby bench
     - yes, standby_power at tt
   * - R10
     - The ring's jitter budget was set at typical while the row is judged at the worst corner.
     - medium
     - Jitter budget stated at ss_hot with the ring's figure of merit.
     - model bench jitter row at every corner
     - yes
   * - S1
     - The preset amplifier was switched off with cp_en, which stays low through band search and trim, so vctrl floated near 0 V while the bands were counted and d fell below its floor.
     - high
     - The amplifier is on whenever a preset is selected, and cp_en gates only the two current sources.
     - preset bench rows preset_mid, preset_lo and preset_hi (C2 within 5 mV after 3 us with cp_en low)
     - yes
   * - S2
     - On a standby exit the PFD and pump were released one reference cycle after the divider, just as ref and fb arrive, so the detector could catch fb alone and hold dn for about 19 ns.
     - high
     - The divider is released on a rising reference edge and its first fb edge comes exactly N clk_div edges later. The PFD and pump are released on a falling reference edge. The loop bench starts this way.
     - divider bench first_edge_count; logic bench scenario standby_exit_timing
     - yes
   * - S3
     - A write of N or a standby request before lock left the loop on stale codes for good.
     - medium
     - Restart from the band search on every accepted N write and on a standby exit before calibration ended.
     - logic bench scenarios restart_in_range_search to restart_when_locked, standby_pin_in_band_search
     - yes
   * - S4
     - The range rows were taken at the ends of the 0.5 to 1.3 V window while the controller accepts lock points only within 0.6 to 1.2 V scaled by VDD/1.8.
     - high
     - The oscillator bench reports fmin_mhz and fmax_mhz at the accepted limits, 0.6 and 1.2 V scaled by VDD/1.8, and the overlap over the same span.
     - oscillator bench rows range_low, range_high, band_overlap
     - yes
   * - S5
     - The slip detector saw only a late fb, so a loop slipping with fb leading kept its lock flag.
     - medium
     - The detector samples the leading side 1.46 ns after the earlier of ref and fb, so slip rises for errors of either sign (0.44 ns at tt). The controller synchronises it.
     - PFD bench at errors of both signs; logic bench scenarios wrong_frequency_fast and wrong_frequency_slow
     - yes
   * - S6
     - Standby entered through the register could not be left through the register, because the register block's clock was gated.
     - medium
     - The standby bit's write path runs on the ungated clock, and the wake detector sees both the bit and standby_req.
     - logic bench scenarios standby_pin_locked and standby_bit_locked
     - yes

Review of the first transistor loop
-----------------------------------

The first closed loop was read again block by block and its oscillator deck was run at the crossed corners. Findings L1 to L6 and the twins in the code (T1) were repaired in the design below. Figures are schematic unless marked model.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 12 5

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - covered
   * - L1
     - The band overlap over the accepted lock window was -13.3% at ss_hot, where Kvco/f was about 0.24 per volt and the bank steps of up to 17% exceeded a band's 15% span.
     - high
     - The ring was redesigned (L6). Its overlap is 41.4% at tt, 28.4% at ss_hot and 41.3% at ff_cold, and at least 29.1% at the four crossings (oscillator bench, schematic).
     - oscillator bench band_overlap at tt, ss_hot and ff_cold; crossing runs in doc/crossings.md
     - yes
   * - L2
     - The loop bench set vctrl and C2 by .ic to the estimated lock point, which the three presets of the hardware can't apply, so the lock rows left out the frequency step from the preset.
     - medium
     - The loop bench runs the range search, band search and trim on the ring's own frequencies, presets the one of vref_lo, vref_mid and vref_hi nearest the estimated lock point, and releases the divider on a rising reference edge and the PFD and pump 1.5 cycles later on a falling edge, from its own sources. The model runs the same start.
     - loop bench lock rows at three corners; model_agreement on the same run
     - yes
   * - L3
     - The oscillator bench ran 136 separate simulations a corner (about 25 minutes at ff_cold), so the model, logic and standby benches could not fit the 30-minute CI.
     - medium
     - One transient a band with vctrl stepped through the grid, the 50 mV curves moved to ``make curves``, each bench's CPU time in the README.
     - CI wall time on a clean clone
     - no, clean-clone CI runs took 57 and 66 minutes, mostly the loop bench's 110-cycle transistor runs
   * - L4
     - The static phase error was -65 to -118 ps (fb early) at every corner and nothing explained it.
     - low
     - The detector and pump bench split the charge at zero phase error by cause. Slow steering of the up control switch against the dn switch gave -56 to -99 ps. The steering drivers were rebuilt and the model takes the up and dn currents separately.
     - detector bench budget at three corners; loop bench static_phase_ps
     - yes, 7.3 ps at tt, -8.0 ps at ss_hot and 24.0 ps at ff_cold in the loop bench
   * - L5
     - The settling run ended while the phase error still drifted by about 2.5 ps a cycle at ss_hot, and lock_time accepted the tail against a moving median.
     - medium
     - lock_time refuses a tail whose fitted drift over the last ten errors exceeds a fifth of the 50 ps band. The settling run lasts 110 reference cycles.
     - tests of lock_time with a decaying ramp that must be refused; loop bench at three corners
     - yes
   * - L6
     - The ring's tuning span moved from 8% to 55% of a band over corners and crossings, and the range failed at three crossings (866 MHz at the top at ss, 1.71 V, -40 C; 718 and 606 MHz at the bottom at the hot, low-resistance crossings). The oscillator deck could not time a band below about 300 MHz.
     - high
     - An amplifier V-to-I forces vctrl across a res_high_po resistor, so Kvco/f no longer depends on a transistor threshold. The counter search selects one of four ranges of the ring's current as well as the band (P1). Slow bands are timed over a window as long as they need.
     - oscillator rows at three corners; crossing table in doc/crossings.md
     - yes
   * - T1
     - Three pieces of code were written twice: a duty deck that nearly copied the oscillator deck, the edge and phase-error steps of the loop bench repeated in the plots, and the .param substitution.
     - low
     - The duty bench runs the oscillator deck itself, the plots read the edge table that the loop bench writes from its phase-error track, and one helper substitutes .param values.
     - pytest
     - yes

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 12 5

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - covered
   * - P1
     - A 3-bit additive bank with steps of at most 17% spans about 2.0 to 2.3 from its slowest to its fastest band, while a resistor-referenced ring moves by 1.4 to 1.55 over res_high_po and MIM spread alone, leaving no margin for transistors, supply and layout.
     - high
     - The same counter search first selects one of four ranges of the ring's current (range0, range1) by counting band 7 at vref_hi, then the band. Ranges 0 to 3 give 1, 1.4, 1.9 and 2.6 times the current of range 0 at the same Kvco/f. The search picks range 0 at tt and ff_cold, range 1 at ss_hot and range 3 at ss, -40 C, 1.71 V.
     - oscillator rows at three corners and four crossings, passives against transistors among them
     - yes
   * - P2
     - A write of N during standby was lost, and the exit relocked at the old frequency with lock raised.
     - high
     - The register write path runs on the ungated clock. A write of N, band or code during standby marks the calibration stale and the exit starts a band search.
     - logic bench scenario writes_in_standby; restart_in_trim and restart_in_release
     - yes
   * - P3
     - Starting every loop from vref_mid leaves up to 0.3 V of frequency error at a window edge.
     - medium
     - The controller presets the nearest of the three presets (at most about 0.1 V away) for 150 reference cycles, then releases. The loop bench starts the same way.
     - loop bench lock rows at three corners; model_agreement
     - yes
   * - P4
     - A write of N a few cycles after reset, or standby_req high at reset, started a band search before the bias had settled.
     - medium
     - bias_ready is set 2 us after bias_en rises and every band search waits for it.
     - logic bench scenarios n_written_after_reset and standby_at_reset
     - yes
   * - P5
     - The restart error after a standby exit (1 to 3 ns) exceeded the slip window, and the slip synchroniser held stale values through the gated clock, so the first window after an exit failed.
     - low
     - The slip synchroniser is cleared at the release and the model's relock run starts from 3 ns of restart error. The plan ignored slip for 8 cycles after an exit, but the detector's measured slip window is 0.25 to 0.71 ns, not 1.4 ns, and with the measured parameters at tt the chip model slipped for about 17 cycles after an exit, so lock came after two windows. Slip is now ignored for 24 cycles after an exit, and lock follows one window.
     - logic bench scenarios standby_exit_timing, standby_pin_locked and standby_bit_locked on the measured parameters; model relock run
     - yes

Drawn ring
----------

The ring was drawn in Magic and its extracted netlist run on the ring and oscillator benches. Figures are extracted unless marked.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 12 5

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - covered
   * - D1
     - The drawn ring's wiring adds 40 to 45 fF to each ring node. With the 2 um fixed MIM still on every node, range 0 at ff_cold reached only 943 MHz at vref_hi, so the search chose range 1, whose band 0 at 0.63 V ran at 651.6 MHz against range_low's 600 MHz, and band 7 at ss_hot kept 2% above range_high (1020 MHz in range 3).
     - high
     - The three fixed capacitors are removed, since the wiring now gives the fixed capacitance. ff_cold runs in range 0 (band 0 at 516.8 MHz) and band 7 at ss_hot reaches 1147 MHz, while band 0 at ss_hot rose to 591.7 MHz.
     - ring bench range_high in signoff/ring.toml; oscillator bench rows on the extracted ring
     - yes
   * - D2
     - After each vctrl step the extracted ring overshot its frequency by 0.9% and settled over about 8 ns (0.15% on the schematic), so the oscillator bench refused range 3, band 6 at ss_hot as unsettled. ra, the control amplifier's feedback node, carried 58 fF because its resistor stood in the resistor row two channels away.
     - medium
     - The feedback resistors xa_r and xx_r lie beside their pass devices and the amplifier devices are ordered by shared node. ra fell to 40 fF and the overshoot to 0.35%.
     - oscillator bench at three corners on the extracted ring
     - yes
   * - D3
     - Magic extracts each of the 509 transistor fingers as its own device, so the oscillator bench cost 832 to 1048 s a corner on the extracted ring and overran its time at ff_cold.
     - medium
     - Both configurations simulate the extraction with parallel fingers merged into one device with m (bolster_ring.fingers); the figures agree to 0.01 MHz on the ring bench in about a quarter of the time.
     - tests of bolster_ring.fingers; ring bench with and without merging
     - yes
   * - D4
     - The hold switch xx_hold first stood between gx and the filter resistor, so the resistor's end was held by the switch alone. The plain Newton start of the operating point overflowed the resistor's voltage coefficient and ngspice printed an error, which failed the model bench at tt and ff_cold and the ring bench at ff_cold on the drawn ring.
     - medium
     - The switch sits on the capacitor's side of the low-pass (gx, xx_rf, gx_hold, xx_hold, gxf), so the resistor always has a path to a driven node.
     - model bench and ring bench at three corners on the extracted ring
     - yes

Standby on transistors
----------------------

The standby bench runs pll_top through an entry, 100 us of standby and the exit at the lock point of N = 20. The failure below changed the circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 12 5

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - covered
   * - SB1
     - At ss_hot the ring restarted 9% slow after 100 us of standby and was still 3.9% slow 60 ns after its enable, so the first phase error after the exit was 2.0 ns against 0.75 ns at tt. gx steps by about 30 mV at the entry and then drifts, gxf followed it through the fixed share's 100 kOhm low-pass, and after the exit gxf recovered with a time constant of about 0.3 us.
     - medium
     - A PMOS switch (xx_hold) opens the low-pass while en is low, so gxf holds its running value through standby. The first error at ss_hot is 1.03 ns. About 1% of frequency error remains at the detector's release at ss_hot, from gx's standby drift passing into gxf while the amplifier restores gx.
     - standby bench first_error_ns at three corners
     - yes
