Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below is a concrete failing case, the fix taken into the design, and the test or run that covers it. A second reading of the plan added cases S1 to S6. A test is named by its pytest file and function, a logic bench scenario by its name in benches/logic, and a bench by its figure or its row in signoff/pll.toml or signoff/ring.toml. The column "covered" says whether that test exists and runs in CI (``make test``). Where only a part of it does, the column says which part runs outside CI or misses. A sign-off figure of the present design is from the clean-clone CI run on commit 4573254 on the extracted ring. Other figures are from the run that the row describes, and schematic figures are marked where the section does not say so.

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
     - model bench rows bandwidth_low, bandwidth_high and phase_margin over N = 12 to 20 at three corners; loop bench rows lock and lock_held at three corners; tests/test_loopgain.py::test_design_point and test_pump_current_inverts_unity_gain; tests/test_trim.py::test_pump_code_design_point and test_constants_follow_the_loop
     - yes
   * - R2
     - The trim measured the 0.7 to 1.1 V chord while the loop runs on the local slope. A square-law V-to-I gives 0.58 and 1.30 of the chord at 0.6 V and 1.2 V, so the bandwidth moved to 1.8 and 3.9 MHz. 256-cycle counts made one count 2.6% of d.
     - high
     - Source-degenerated V-to-I, trim counts over 2048 cycles, local Kvco at each lock point in the model.
     - oscillator bench figures slope_ratio_min and slope_ratio_max at three corners; tests/test_tuning.py::test_slope_ratio_of_square_law; tests/test_model_figures.py::test_sampled_loop_takes_the_local_slope
     - yes
   * - R3
     - R2 at +14% and a ratiometric preset step at 1.71 V raised the trimmed gain at ss_hot to 1.25 of nominal before the slope term.
     - high
     - Pump unit current is vref_mid across a res_high_po resistor matched to R2, presets ratiometric, so R2 and supply spread cancel after trim.
     - model bench rows bandwidth_low and bandwidth_high at ss_hot and ff_cold (2.873 to 3.346 MHz); i_unit_ua of benches/bias.sp in ``make crossings``
     - partly, the bandwidth rows run in CI, while the unit current against supply and corner is printed only by ``make crossings`` at the four crossings, outside CI, and pll_bias does not start at ss_cold (doc/crossings.md, schematic)
   * - R4
     - The band search compared one count at 0.9 V and could keep a band whose lock point falls outside the window.
     - high
     - Count the neighbour band and keep the nearer count, estimate the lock point from the trim counts and step a band when it lies outside 0.6 to 1.2 V, band steps of at most 21%.
     - tests/test_trim.py::test_band_search_nearer_count, test_calibrate_steps_up_and_down and test_calibrate_band_error; logic bench scenarios cold_start_ss_hot and cold_start_ff_cold on those corners' parameter sets, band_step and band_gap; oscillator bench figure band_step_max_pct (10.7 to 12.5%); the lock V column of the model bench's table for every N
     - yes
   * - R5
     - A count started by fb through a handshake never ended with fb dead, so the sequencer hung with no error.
     - high
     - Free-running Gray counter in the fb domain, sampled at window ends, so a dead fb reads zero and raises cal_error.
     - logic bench scenario dead_fb; logic bench reset test (row logic_reset)
     - yes
   * - R6
     - The PFD kept a stale UP through standby because ref still clocked it, giving a cycle slip at exit.
     - medium
     - PFD reset input held through standby and band search, released with cp_en on a falling clk_ref edge.
     - model bench row relock at three corners; standby bench row restart_count at three corners; logic bench scenarios standby_pin_locked and standby_bit_locked, which check pfd_rstb low through standby and released with cp_en
     - yes, restart_count is 20 at every corner
   * - R7
     - The lock flag could not follow a standby exit, and window edges sampled on the fb edge could resolve a cycle early or late.
     - medium
     - Clear lock at standby entry, restart windows at cp_en, window edges on the falling clk_ref edge, slip detector in the PFD.
     - logic bench scenarios standby_exit_timing, standby_pin_locked, fb_at_reference_edge, count_errors and slips_in_a_window
     - yes
   * - R8
     - The spur row needs jitter-grade steps, and one 2.4 us run at 5 ps steps takes up to 72 minutes a corner.
     - medium
     - One run at a 20 ps maximum step, spur, power and held count from its last 20 reference cycles. The first loop bench was said to run its last 20 cycles at 5 ps steps from a pulse source's breakpoints, but its time points show that those cycles also ran at about 20 ps, so the source was removed and the README corrected.
     - loop bench rows spur, power and lock_held at three corners; CI wall time and each bench's CPU time in the README
     - yes, at 20 ps steps
   * - R9
     - A tristated current-steering pump still draws both currents and the amplifier's, 0.45 mW against a 100 uW standby row.
     - medium
     - cp_en switches off both sources, and the amplifier is off unless a preset is selected.
     - standby bench row standby_power at tt (47.02 uW)
     - yes
   * - R10
     - The ring's jitter budget was set at typical while the row is judged at the worst corner.
     - medium
     - Jitter budget stated at ss_hot with the ring's figure of merit.
     - model bench row jitter at three corners; ring_fom_dbc of ``python -m bolster_ring.devicenoise``; tests/test_noise_ring.py::test_figure_of_merit_of_a_white_ring
     - partly, the jitter row runs in CI at every corner, but the model bench does not print the ring's figure of merit, which only the noise budget's own command prints outside CI
   * - S1
     - The preset amplifier was switched off with cp_en, which stays low through band search and trim, so vctrl floated near 0 V while the bands were counted and d fell below its floor.
     - high
     - The amplifier is on whenever a preset is selected, and cp_en gates only the two current sources.
     - preset bench rows preset_mid, preset_lo and preset_hi at three corners (C2 within 5 mV after 3 us with cp_en low); planted fault preset_amplifier_on_pump_enable, which must fail preset_mid
     - yes
   * - S2
     - On a standby exit the PFD and pump were released one reference cycle after the divider, just as ref and fb arrive, so the detector could catch fb alone and hold dn for about 19 ns.
     - high
     - The divider is released on a rising reference edge and its first fb edge comes exactly N clk_div edges later. The PFD and pump are released on a falling reference edge. The loop bench starts this way.
     - standby bench row restart_count at three corners; logic bench scenario standby_exit_timing; tests/test_model_chip.py::test_divider_release_on_a_rising_edge; tests/test_bench_loop.py::test_release_follows_the_controller
     - yes, the divider bench's first_edge_count runs only in ``make crossings``
   * - S3
     - A write of N or a standby request before lock left the loop on stale codes for good.
     - medium
     - Restart from the band search on every accepted N write and on a standby exit before calibration ended.
     - logic bench scenarios restart_in_range_search, restart_in_band_search, restart_in_trim, restart_in_release, restart_before_lock, restart_when_locked, n_refused, standby_pin_in_band_search and standby_bit_in_trim
     - yes
   * - S4
     - The range rows were taken at the ends of the 0.5 to 1.3 V window while the controller accepts lock points only within 0.6 to 1.2 V scaled by VDD/1.8.
     - high
     - The oscillator bench reports fmin_mhz and fmax_mhz at the accepted limits, 0.6 and 1.2 V scaled by VDD/1.8, and the overlap over the same span.
     - oscillator bench rows range_low, range_high and band_overlap at three corners; tests/test_tuning.py::test_ranges_at_window_edges
     - yes
   * - S5
     - The slip detector saw only a late fb, so a loop slipping with fb leading kept its lock flag.
     - medium
     - The detector samples the leading side 1.46 ns after the earlier of ref and fb, so slip rises for errors of either sign (0.44 ns at tt). The controller synchronises it.
     - model bench figure slip_window_ns at three corners, whose sweep fails unless slip rises on both sides; tests/test_detector.py::test_slip_edges_unequal_sides_in_both_orders and test_slip_edges_reject_bad_sweeps; logic bench scenarios wrong_frequency_fast and wrong_frequency_slow
     - yes
   * - S6
     - Standby entered through the register could not be left through the register, because the register block's clock was gated.
     - medium
     - The standby bit's write path runs on the ungated clock, and the wake detector sees both the bit and standby_req.
     - logic bench scenarios standby_pin_locked and standby_bit_locked
     - yes

Review of the first transistor loop
-----------------------------------

The first closed loop was read again block by block and its oscillator deck was run at the crossed corners. Findings L1 to L6 and the twins in the code (T1) were repaired in the design below. The failing cases are schematic figures of that first loop.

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
     - The ring was redesigned (L6). Its overlap is 47.5% at tt, 20.7% at ss_hot and 50.8% at ff_cold on the extracted ring. The oscillator bench at the four crossings gave at least 29.1% on the schematic ring (doc/crossings.md).
     - oscillator bench row band_overlap at three corners; tests/test_tuning.py::test_overlap_negative_for_a_gap; oscillator bench at the crossings in ``make crossings``
     - yes at the three corners, while the crossing runs are outside CI and were not repeated on the extracted ring
   * - L2
     - The loop bench set vctrl and C2 by .ic to the estimated lock point, which the three presets of the hardware can't apply, so the lock rows left out the frequency step from the preset.
     - medium
     - The loop bench runs the range search, band search and trim on the ring's own frequencies, presets the one of vref_lo, vref_mid and vref_hi nearest the estimated lock point, and releases the divider on a rising reference edge and the PFD and pump 1.5 cycles later on a falling edge, from its own sources. The model runs the same start.
     - loop bench rows lock and lock_held at three corners; loop bench row model_agreement on the same run; tests/test_bench_loop.py::test_release_follows_the_controller and test_loop_params_carry_the_start
     - yes, but model_agreement misses at tt (40.9%) and ff_cold (281.4%) and is listed in signoff/pending
   * - L3
     - The oscillator bench ran 136 separate simulations a corner (about 25 minutes at ff_cold), so the model, logic and standby benches could not fit the 30-minute CI.
     - medium
     - One transient a band with vctrl stepped through the grid, the 50 mV curves moved to ``make curves``, each bench's CPU time in the README.
     - CI wall time on a clean clone
     - no, the clean-clone CI run on e586831 took 69 minutes, mostly the controller's flow and the model bench's exit runs, which the r2_half_length fault repeats; the loop bench's two runs took 1338 to 1595 s a corner against 2178 to 2379 s for the whole transistor loop
   * - L4
     - The static phase error was -65 to -118 ps (fb early) at every corner and nothing explained it.
     - low
     - The detector and pump bench split the charge at zero phase error by cause. Slow steering of the up control switch against the dn switch gave -56 to -99 ps. The steering drivers were rebuilt and the model takes the up and dn currents separately.
     - loop bench figure static_phase_ps at three corners (-4.1 ps at tt, 8.8 ps at ss_hot, 12.8 ps at ff_cold); tests/test_model_discrete.py::test_static_phase_error_follows_the_stronger_half; tests/test_detector.py::test_budget_parts_add_up; the budget of ``python -m bolster_ring.detector``
     - yes, but static_phase is reported and not bound to ±30 ps in sign-off, and the budget by cause runs outside CI
   * - L5
     - The settling run ended while the phase error still drifted by about 2.5 ps a cycle at ss_hot, and lock_time accepted the tail against a moving median.
     - medium
     - lock_time refuses a tail whose fitted drift over the last ten errors exceeds a fifth of the 50 ps band. The settling run lasts 110 reference cycles.
     - tests/test_measure.py::test_decaying_ramp_is_refused, test_slow_tail_within_a_fifth_is_accepted and test_tail_drift_sign_and_size; tests/test_bench_loop.py::test_unsettled_run_fails; loop bench row lock at three corners
     - yes
   * - L6
     - The ring's tuning span moved from 8% to 55% of a band over corners and crossings, and the range failed at three crossings (866 MHz at the top at ss, 1.71 V, -40 C; 718 and 606 MHz at the bottom at the hot, low-resistance crossings). The oscillator deck could not time a band below about 300 MHz.
     - high
     - An amplifier V-to-I forces vctrl across a res_high_po resistor, so Kvco/f no longer depends on a transistor threshold. The counter search selects one of four ranges of the ring's current as well as the band (P1). Slow bands are timed over a window as long as they need.
     - oscillator bench rows range_low, range_high and band_overlap at three corners; tests/test_oscillator.py::test_schedule_gives_each_step_its_periods; oscillator and ring benches at the crossings in ``make crossings`` (doc/crossings.md)
     - partly, the three corners run in CI, while the crossings run outside CI and two still miss: band 0 runs at 619.7 MHz at ff_hot_low_supply (schematic) and the drawn ring's band 7 at 941.7 MHz at ss_cold (extracted)
   * - T1
     - Three pieces of code were written twice: a duty deck that nearly copied the oscillator deck, the edge and phase-error steps of the loop bench repeated in the plots, and the .param substitution.
     - low
     - The duty bench runs the oscillator deck itself, the plots read the edge table that the loop bench writes from its phase-error track, and one helper substitutes .param values.
     - duty bench on benches/vco.sp in signoff/pll.toml; tests/test_bench_loop.py::test_deck_parameters_replace_one_line; tests/test_plots.py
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
     - The same counter search first selects one of four ranges of the ring's current (range0, range1) by counting band 7 at vref_hi, then the band. Ranges 0 to 3 give 1, 1.4, 2.0 and 2.9 times the current of range 0 at the same Kvco/f. On the extracted ring the search picks range 1 at tt, range 2 at ss_hot and range 0 at ff_cold. On the schematic ring it picks range 3 at ss_cold.
     - oscillator bench rows range_low and range_high at three corners; tests/test_oscillator.py::test_choose_range_takes_the_lowest_range_reaching_the_top; oscillator and ring benches at the four crossings in ``make crossings``, the passive crossings among them
     - partly, the three corners run in CI, while the crossings run outside CI, and at ss_cold range 3 of the drawn ring reaches only 941.7 MHz (extracted), so the ranges leave no room there
   * - P2
     - A write of N during standby was lost, and the exit relocked at the old frequency with lock raised.
     - high
     - The register write path runs on the ungated clock. A write of N, band or code during standby marks the calibration stale and the exit starts a band search.
     - logic bench scenarios writes_in_standby (N, band, range and code), restart_in_trim and restart_in_release; planted fault standby_write_not_stale, which must fail logic_bench
     - yes
   * - P3
     - Starting every loop from vref_mid leaves up to 0.3 V of frequency error at a window edge.
     - medium
     - The controller presets the nearest of the three presets (at most about 0.1 V away) for 150 reference cycles, then releases. The loop bench starts the same way.
     - loop bench rows lock and lock_held at three corners; loop bench row model_agreement; the preset and hold checks of every logic bench scenario that locks (figure preset_hold_cycles)
     - yes, but model_agreement misses at tt and ff_cold (L2)
   * - P4
     - A write of N a few cycles after reset, or standby_req high at reset, started a band search before the bias had settled.
     - medium
     - bias_ready is set 2 us after bias_en rises and every band search waits for it.
     - logic bench scenarios n_written_after_reset (N written 4 cycles after reset) and standby_at_reset; tests/test_model_chip.py::test_nothing_runs_before_the_bias_settles
     - yes
   * - P5
     - The restart error after a standby exit (1 to 3 ns) exceeded the slip window, and the slip synchroniser held stale values through the gated clock, so the first window after an exit failed.
     - low
     - The slip synchroniser is cleared at the release. The model's relock run first assumed 3 ns of restart error and now takes it at each N from a simulated exit of the blocks without the detector, which gives -0.70 to +0.25 ns at tt. The plan ignored slip for 8 cycles after an exit, but the detector's measured slip window is 0.25 to 0.71 ns, not 1.4 ns, and with the measured parameters at tt the chip model slipped for about 17 cycles after an exit, so lock came after two windows. Slip is now ignored for 24 cycles after an exit, and lock follows one window.
     - logic bench scenarios standby_exit_timing, standby_pin_locked and standby_bit_locked on the measured parameters; model bench row relock at three corners; standby bench row restart_error at three corners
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
     - The three fixed capacitors are removed, since the wiring now gives the fixed capacitance. ff_cold runs in range 0 (band 0 at 517.0 MHz) and band 7 at ss_hot reaches 1147 MHz, while band 0 at ss_hot rose to 591.7 MHz.
     - ring bench row range_high in signoff/ring.toml at three corners; oscillator bench rows range_low and range_high at three corners
     - yes
   * - D2
     - After each vctrl step the extracted ring overshot its frequency by 0.9% and settled over about 8 ns (0.15% on the schematic), so the oscillator bench refused range 3, band 6 at ss_hot as unsettled. ra, the control amplifier's feedback node, carried 58 fF because its resistor stood in the resistor row two channels away.
     - medium
     - The feedback resistors xa_r and xx_r lie beside their pass devices and the amplifier devices are ordered by shared node. ra fell to 40 fF and the overshoot to 0.35%.
     - oscillator bench at three corners, which fails on an unsettled step; tests/test_oscillator.py::test_step_frequencies_refuses_a_drifting_step and test_band_measurements_name_the_unsettled_band
     - yes
   * - D3
     - Magic extracts each of the 509 transistor fingers as its own device, so the oscillator bench cost 832 to 1048 s a corner on the extracted ring and overran its time at ff_cold.
     - medium
     - Both configurations simulate the extraction with parallel fingers merged into one device with m (bolster_ring.fingers); the figures agree to 0.01 MHz on the ring bench in about a quarter of the time.
     - tests/test_fingers.py::test_parallel_fingers_become_one_device_with_their_mean_junctions, test_other_gates_widths_and_elements_are_kept and test_garbled_devices_are_refused; oscillator bench CPU time in the README (352 to 428 s)
     - yes, the ring bench with and without merging was a run of its own outside CI
   * - D4
     - The hold switch xx_hold first stood between gx and the filter resistor, so the resistor's end was held by the switch alone. The plain Newton start of the operating point overflowed the resistor's voltage coefficient and ngspice printed an error, which failed the model bench at tt and ff_cold and the ring bench at ff_cold on the drawn ring.
     - medium
     - The switch sits on the capacitor's side of the low-pass (gx, xx_rf, gx_hold, xx_hold, gxf), so the resistor always has a path to a driven node.
     - model bench and ring bench at three corners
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
     - At ss_hot the ring restarted 9% slow after 100 us of standby and was still 3.9% slow 60 ns after its enable, so the first phase error after the exit was 2.0 ns against 0.75 ns at tt (schematic). gx steps by about 30 mV at the entry and then drifts, gxf followed it through the fixed share's 100 kOhm low-pass, and after the exit gxf recovered with a time constant of about 0.3 us.
     - medium
     - A PMOS switch (xx_hold) opens the low-pass while en is low, so gxf holds its running value through standby. The first error at ss_hot fell to 1.03 ns on the schematic ring and is 0.21 ns on the extracted ring. On the schematic ring about 1% of frequency error remains at the detector's release at ss_hot, from gx's standby drift passing into gxf while the amplifier restores gx.
     - standby bench figures first_error_ns and release_frequency_error_pct at three corners; tests/test_bench_standby.py::test_first_error_keeps_its_sign and test_first_error_takes_the_edge_after_the_release
     - yes, first_error_ns is reported and bound only through restart_error (P5)

Review of the built loop
------------------------

The release run on 49b2863 was read block by block, and the pump was run on the real filter against a held vctrl. The findings below are repaired in the design. Figures are schematic for pll_pfd, pll_cp, pll_bias and pll_lf and extracted for the ring, and each names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 12 5

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - covered
   * - V1
     - Only 0.77 to 0.80 of each pump pulse reached the filter with vctrl free on pll_lf, against the charge into a held vctrl, at tt (code 41), ss_hot (code 58) and ff_cold (code 35), for 0.2 to 2 ns pulses. The steered nodes psum and nsum carried the source arrays' drains and the 80 and 40 um guards, which rode up with vctrl's spike and handed their charge to the dump node. The model, K_TARGET and the bandwidth rows took the DC current, so the model overstated the loop gain by about 1.28 and missed the settling run by 21 to 26%.
     - high
     - A cascode (56/0.5 um PMOS, 17/0.5 um NMOS) between each array and its switches, with its gate switched to the rail in standby in place of the guard. The model bench measures each trimmed code's charge share on the real filter at its lock point with the pump charge bench, and the exact and sampled models deliver that share of the DC current, against the pulse width. K_TARGET takes the design share of 0.97. The 2 ns pulses of the high codes from the top preset still lose 13 to 21% to the pump's headroom, so the project row pump_charge is pending with four attempts (note on pll_cp).
     - bench pump_charge (project row pump_charge, pending); model bench figures share_used_min and share_used_max; model_agreement at three corners; tests/test_pump.py::test_charge_shares_known_answer, tests/test_model_discrete.py::test_sampled_loop_delivers_the_share_of_the_dc_current, tests/test_model_exact.py::test_a_late_fb_delivers_the_measured_charge_of_its_width
     - partly, the row pump_charge is missed at 2 ns and high codes and is listed in signoff/pending
   * - V2
     - Standby entry stopped the ring and divider on the rising edge and the detector and pump only on the next falling edge. When standby came while fb lagged, the divider's reset could swallow that cycle's fb edge and leave up on until the pump stopped, about 10 ns, stepping C2 by an estimated 15 to 40 mV against the model's entry step of 0.07 to 0.47 mV.
     - medium
     - A park state: pfd_rstb, cp_en and the preset fall on a falling reference edge, and vco_en, buf_en and div_rstb on the next rising edge. From fb 1 ns late the stored voltage on the filter steps by 0.533, 0.716 and 0.722 mV at tt, ss_hot and ff_cold. The former order, run from the same start at tt, gave 3.96 mV at 1 ns and 36.4 mV at 2 ns, where the reset swallowed the fb edge and up stayed on for 10.4 ns, so the edge is swallowed only beyond about 1 ns of lag at tt, not beyond the controller's clock-to-output (note on standby). The model's exit parks the pump first as well, so its entry step comes from the park order.
     - bench standby (project row standby_entry_step) at three corners; logic bench scenario standby_with_fb_late and the entry order checked at every standby
     - yes
   * - V3
     - The range search kept the lowest range whose band 7 at vref_hi reached 1000 MHz for every N. At ss, 125 C, 1.71 V with low passives range 1 reached 994.1 MHz, range 2 was kept, and its band 0 ran at 681.7 MHz, so N = 12 and 13 had no band. At tt range 1 was kept with 0.8% to spare and N = 20 locked at 1.146 V, about 5% of frequency below the window's top.
     - high
     - The search keeps the lowest range whose band 7 at vref_hi counts 288 of 256, N·fref·1.125 (trim.RANGE_MARGIN, generated into the controller as RangeTarget). The oscillator bench reads range_low on band 0 of N = 12's range and range_high on band 7 of N = 20's. The drawn ring runs 5 to 23% faster at 125 C than at -40 C at a held vctrl, and a calibrated band's lock point moves by 0.24 to 0.74 V over that range, about as much as the accepted window is wide, so no range margin or band choice keeps it inside the window (drift_margin_v of the model bench, note on drift). A loss of lock that lasts 16 lock windows (20.5 us) now starts a new range search, band search and trim, and when drift tracking in standby finds the tracked lock point outside the window, the controller calibrates again in standby with clk_out quiet, so the exit stays the fast relock.
     - bench vco at tt, ss_hot, ff_cold and the four crossings (crossed corners document); model bench (project row drift_margin_v, calibration at one end of -40 to 125 C and a ramp of 100 C a millisecond to the other); logic bench scenarios lasting_loss_of_lock, short_upset, drift_stale (calibration in standby), drift_stale_fb_dead and drift_stale_exit_in_search; model bench (project row track_relock_us); tests/test_trim.py::test_range_search_follows_n, tests/test_bench_vco.py::test_overlap_is_the_worst_of_both_ranges_in_either_order
     - partly, drift_margin_v is missed at every corner and listed in signoff/pending
   * - V4
     - pll_buf gated clk_out by a NAND of ring and en with no latch. buf_en falls asynchronously to the ring, so a standby entry while ring was high cut the high pulse short. The clock gate bench reads a shortest pulse of 0.575, 0.479 and 0.711 of the ring's half period at tt, ss_hot and ff_cold.
     - medium
     - en passes a master latch open while the ring is high and a slave latch open while it is low, both behind one inverter on the ring node, so enl changes only just after a falling edge and the outputs stop and start with whole pulses. The shortest pulse reads 1.075, 1.047 and 1.083 (note on pll_buf).
     - bench clk_gate (project row clk_gate_pulse) at three corners
     - yes
   * - V5
     - The duty bench ran band 4 of range 1 at mid control. At the 1000 MHz lock point of N = 20 at tt, 20 mismatch samples read 50.43 to 54.51% with a sigma of 1.13 points. The ring node itself reads 48.1% with a sigma of 0.78, and the minimum-length NAND that was the buffer's first stage added 3.9 points with a sigma of 0.50.
     - medium
     - The duty bench has its own deck at the lock point (benches/duty.sp), which also prints the ring node's duty cycle. The first stage is an inverter whose threshold centres the duty at clk_out, now 47.97 to 52.39% with a mean of 50.04% (note on pll_buf).
     - bench duty (row duty, 20 samples at tt)
     - yes
   * - V6
     - The model's static phase held only the pump mismatch over the reset overlap and the leakage, while the detector and pump budget finds steering and detector-width terms of -16 to +9 ps, so the settled phases of the settling run and the model differed by 9 to 15 ps.
     - low
     - The model bench runs the budget of benches/pfd_cp.sp at the N = 20 lock point and code, and the model carries the steering and detector-width charge as an on-time skew of up against dn (detector.on_time_skew), in the exact model's up half and in the sampled model's static error.
     - model bench figures skew_ps and static_*_ps at three corners; loop bench figures model_static_phase_ps against settle_static_phase_ps; tests/test_model_exact.py::test_settled_phase_moves_by_the_steering_offset, tests/test_model_discrete.py::test_static_phase_error_of_an_on_time_skew, tests/test_detector.py::test_on_time_skew_gives_the_phase_of_steering_and_widths
     - yes
   * - V7
     - The controller waited a fixed 2 us (BiasCycles) for the bias, while the preset amplifier's tail line settles 3 to 4 us after bias_en by hand, and no bench started from bias_en with the pump attached.
     - low
     - benches/bias_settle.sp starts pll_bias, pll_cp (cp_en low, mid preset, code 40) and pll_lf from 0 V and gives the time for vctrl to stay within 5 mV of vref_mid after bias_en: 4.97, 5.85 and 4.19 us at tt, ss_hot and ff_cold, 6.81 us at ss, -40 C and 8.08 us there with code 63. BiasCycles is 500 (10 us), which keeps 1.9 us over the slowest case found, and the model's cold start takes it (note on pll_bias).
     - bench bias_settle (project row bias_settle_us, at most the controller's 10 us) at three corners; tests/test_bias_settle_deck.py::test_limit_is_the_controller_bias_wait
     - yes
   * - V8
     - The clean-clone CI took 69 minutes. The fault r2_half_length reran the model bench, the longest, at every corner, and the model bench's nine exit runs took 900 to 1000 s of CPU time a corner on the machine of that run.
     - medium
     - The fault is aimed at the filter bench (benches/filter.sp, about 1 s a corner), whose project row filter_gain holds the unit current times R2, the scale of the trimmed bandwidth, within the specification's ±25%. The exit runs were measured and left as they are, because every setting that saves time moves their figures, and on this machine the whole model bench takes about 4 to 8 minutes of CPU time a corner (note on CI time).
     - CI wall time in the README; bench filter (project row filter_gain) with the fault r2_half_length; tests/test_filter_bench.py::test_half_r2_moves_the_model_bandwidth_below_the_limit
     - yes
   * - V9
     - At ss, -40 C, 1.71 V with high passives the drawn ring's band 7 in range 3 reached 941.8 MHz on the ring bench, so N = 19 and 20 could not lock there. The enable switch (a 16 um standard-Vt PMOS with its source near 1 V) and the 4 um range switches dropped 0.65 V together and left the current copies in triode at the top range's current.
     - high
     - A low-Vt enable switch of 80/0.35 um, range switches of 12 um and range segments of 0.4, 0.6 and 0.9 of the base, drawn by layout/pll_vco.tcl (41,356 um2). The extracted ring reaches 1095 MHz there on the ring bench.
     - ring bench in signoff/ring.toml (row range_high) at three corners and ``python -m bolster_ring.crossings`` at the four crossings; bench vco at the crossings (crossed corners document)
     - partly, the crossings run outside CI
