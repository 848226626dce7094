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
     - loop bench only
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
     - pump bench only
   * - R4
     - The band search compared one count at 0.9 V and could keep a band whose lock point falls outside the window.
     - high
     - Count the neighbour band and keep the nearer count, estimate the lock point from the trim counts and step a band when it lies outside 0.6 to 1.2 V, band steps of at most 21%.
     - trim tests; oscillator bench prints band_step_max_pct; logic bench at ss_hot and ff_cold
     - trim tests and oscillator bench
   * - R5
     - A count started by fb through a handshake never ended with fb dead, so the sequencer hung with no error.
     - high
     - Free-running Gray counter in the fb domain, sampled at window ends, so a dead fb reads zero and raises cal_error.
     - logic bench scenario with fb stuck; Icarus reset test
     - no, controller not built
   * - R6
     - The PFD kept a stale UP through standby because ref still clocked it, giving a cycle slip at exit.
     - medium
     - PFD reset input held through standby and band search, released with cp_en on a falling clk_ref edge.
     - model relock run; standby bench exit cycles
     - PFD reset input built and used by the loop bench
   * - R7
     - The lock flag could not follow a standby exit, and window edges sampled on the fb edge could resolve a cycle early or late.
     - medium
     - Clear lock at standby entry, restart windows at cp_en, window edges on the falling clk_ref edge, slip detector in the PFD.
     - logic bench scenarios for standby exit and for fb near clk_ref
     - no, controller not built
   * - R8
     - The spur row needs jitter-grade steps, and one 2.4 us run at 5 ps steps takes up to 72 minutes a corner.
     - medium
     - Settle at 20 ps steps and run the last 20 reference cycles at 5 ps steps for spur, power and held count.
     - loop bench; CI wall time in the README
     - yes
   * - R9
     - A tristated current-steering pump still draws both currents and the amplifier's, 0.45 mW against a 100 uW standby row.
     - medium
     - cp_en switches off both sources, and the amplifier is off unless a preset is selected.
     - standby bench
     - no, standby bench not built
   * - R10
     - The ring's jitter budget was set at typical while the row is judged at the worst corner.
     - medium
     - Jitter budget stated at ss_hot with the ring's figure of merit.
     - model bench jitter row at every corner
     - no, model not built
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
     - divider bench first_edge_count; controller sequence in the logic bench
     - divider bench only, controller not built
   * - S3
     - A write of N or a standby request before lock left the loop on stale codes for good.
     - medium
     - Restart from the band search on every accepted N write and on a standby exit before calibration ended.
     - logic bench scenarios
     - no, controller not built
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
     - PFD bench at errors of both signs; logic bench slip scenarios
     - PFD bench only, controller not built
   * - S6
     - Standby entered through the register could not be left through the register, because the register block's clock was gated.
     - medium
     - The standby bit's write path runs on the ungated clock, and the wake detector sees both the bit and standby_req.
     - logic bench scenarios for entry and exit through each control
     - no, controller not built
