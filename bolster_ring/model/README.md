# Loop model

The model describes the charge-pump loop once per reference cycle. Its parameters are a `LoopParameters` set measured at one corner: the ring's curves for every range and band, the pump's up and dn currents at the codes in use and the share of each pulse's charge that reaches the filter, R2, C2, C3, the detector's reset overlap and on-time skew, the leakage on vctrl, the three presets, the slip window and the ring's control lag. It has two forms that share the filter of `filter.py`. The linearized sampled model (`discrete.py`, `linear.py`) gives bandwidth, phase margin and the noise transfer functions. The exact model (`chip.py`) integrates the filter between detector events and finds every divided edge from the ring's phase integral on the measured curve. It runs cold start, standby and relock (`transient.py`), and it is the analog chip that the controller's testbench drives.

## Sampled model

The filter state is x = (v_C2, v_C3) and its input is the net current into vctrl, so vctrl = v_C3 and D = 0 for this filter. One reference period gives Φ = e^{AT}, Γ = ∫₀ᵀ e^{As} ds B for a current held over the cycle (leakage), and the phase row q^T = (Kv/N) C^T ∫₀ᵀ e^{As} ds in divided cycles per volt. The timing error τ is fb's edge minus ref's edge, so a positive τ means fb is late and up is on.

The state is sampled at the later of the two edges of each cycle, just after that cycle's pump pulse, as in "Linearized Discrete-Time Models of Higher Order Charge-Pump PLLs", Section III. The pulse therefore enters through B:

x(k+1) = Φ x(k) + B (Q(τ(k+1)) − Q(τ*)), τ(k+1) = τ(k) − T q^T x(k)

where Q(τ) = i_up·τ for a lagging fb and i_dn·τ for a leading one, and x is the deviation from equilibrium. Here i_up and i_dn are the currents that reach the filter, s·I_up and s·I_dn, where I is the DC current of the pump bench and s the charge share of the code (below). This is the update x(k+1) = Φx(k) + Γ·Ip·τ(k) of the specification with the pulse placed at the sampling instant. With D other than zero the four cases of the paper's equations (34) and (35) also differ in the timing update, and `discrete.step` keeps those factors.

Every cycle both pump halves are on together for t_reset, up stays on for t_skew beyond dn, and i_leak flows all the time. The charge balance Q(τ*) + (i_up − i_dn)·t_reset + i_up·t_skew + i_leak·T = 0 sets the static phase error τ* (`discrete.static_phase_error`), which is negative when up is the stronger or the longer half. A skew therefore moves τ* by −t_skew·i_up/S, where S is the current of the half that runs alone at τ*.

The open-loop gain of the sampled loop is

L(z) = T·Ip·q^T z (zI − Φ)^{-1} B / (z − 1),

which is the impulse-invariant transform of the continuous-time gain Ip·Z(s)·Kv/(N·s). Bandwidth and phase margin are its unity-gain frequency and 180° plus its phase there, below fref/2.

| function in `linear.py` | result |
|---|---|
| `open_loop_gain(loop, f, current)` | L at offset f, with the current that flows at equilibrium unless "up" or "dn" is named |
| `gain_at(loop, z, current)` | L at any z, for closed-loop poles |
| `crossover(loop, current)` | unity-gain frequency in Hz and phase margin in degrees |
| `reference_to_output(loop, f, n)` | output phase per reference (or divider) phase, N·L/(1 + L) |
| `ring_to_output(loop, f)` | output phase per free-running ring phase, 1/(1 + L) |
| `pump_to_output(loop, f, f_out)` | output phase in rad per ampere of noise current into vctrl |
| `resistor_to_output(loop, f, f_out, b)` | output phase in rad per volt in series with R2 (b from `filter.resistor_noise_input`) |

The noise transfers hold the input over each reference cycle and are evaluated at the sampling instants, so they apply to offsets below fref/2.

At the plan's design point (Ip 126 uA, Kv/N 18.5 MHz/V, R2 8.3 kΩ, C2 41 pF, C3 1 pF) the sampled loop crosses unity at 3.07 MHz with 68.5° of margin, against 3.01 MHz and 72.5° in continuous time (model, `tests/test_model_linear.py`). The sampling costs about 4°, which is less than the 10.8° of the 180°·fc/fref rule, because the pump's charge arrives at the sampling instant instead of being held over the cycle.

## Charge share and on-time skew

The pump benches hold vctrl with a source, but in the loop vctrl rides up on C3 during a pulse, and the node that a pump half steers rides with it. When the half steers back, the charge held on that node goes to the dump node instead of the filter. The share s of a pulse's charge that reaches the filter is measured on pll_pfd, pll_cp, pll_bias and pll_lf (benches/pump_charge.sp): one reference cycle with fb late by w = 0.2, 0.7 or 2 ns, charge integrated over that cycle and the next less two aligned cycles, with vctrl free on the filter from the code's lock point and with vctrl held there. s(w) is the free charge over the held one.

| quantity | definition | computed by |
|---|---|---|
| s(code, w) | Q_free(w) / Q_held(w) at the code's lock point, for w = 0.2, 0.7 and 2 ns | `pump.charge_shares`, kept in `Pump.share` |
| s | s(code, 0.2 ns), for the small errors around lock | `Pump.charge_share` |
| σ_k | (s_k w_k − s_(k−1) w_(k−1)) / (w_k − w_(k−1)), the share of the current while a half is on alone between two measured widths, over s | `Pump.share_steps` |
| t_skew | the steering and detector-width charge of the static budget at zero phase error over the budget's local slope S_b | `detector.on_time_skew` of `detector.static_budget` |

The share is taken at every code that the trim picks. A code that was not measured is interpolated between its measured neighbours, or takes the nearest one beyond them, as its currents are. The share moves with the pulse width by more than 2 points on the present pump, by 5.7 points at tt, 5.3 at ss_hot and 6.6 at ff_cold and in either direction (from 0.782 to 0.839 at code 35 and from 0.840 to 0.816 at code 40 at tt, schematic pump and filter, model bench runs `bench_model --local CORNER --extracted`), so the exact model takes the charge against the pulse width. A half that is on alone delivers σ_k·s·I between the measured widths, so that a pulse of each measured width delivers exactly s(w)·I·w, and the last σ holds beyond 2 ns. In the overlap both halves deliver s·I. The sampled model and the bandwidth rows take s of the shortest pulse, because the errors around lock are shorter than 0.2 ns. The skew is measured once a corner at the lock point and code of N = 20 and applied at every N. It is taken over S_b and not over the pump current, so that the model, whose slope is the pump current, settles where the two terms put the bench. S_b is 0.92 to 1.35 times the mean pump current at the lock point of N = 20 (schematic, model bench runs `bench_model --local CORNER --extracted` at tt, ss_hot and ff_cold), and the model's loop gain does not take that difference. In `Chip` the up half stays on for t_reset + t_skew after the later edge, or turns off that much earlier when the skew is negative.

The noise budget keeps the pump's noise current from .noise at the DC operating point and lets it reach the filter whole, while the loop gain takes s·I. No run has shown how much of the noise charge is lost with the pulse, so the pump term is pessimistic by up to 1/s.

A parameter set written before the charge and static runs existed reads with neither: the model then takes the DC current whole and no skew, and `figures()` lists both under estimates.

## Ring lag

The ring's frequency follows vctrl through the V-to-I converter and the starving mirrors, which the static curves leave out. The model takes this path as a first-order lag, v_ring' = (vctrl − v_ring)/τ, with the ring's frequency read from the curve at v_ring. The pump, the presets and the filter still see vctrl, so the lag feeds nothing back into the network.

τ is measured from the runs that give the curves. Each band's curve is one transient with vctrl stepped through the grid, and `behaviour.control_lag` takes from its clock edges the phase that each step loses against an instant step, over the step's change of frequency. `blocks.band_lag` rebuilds the steps and windows of that run and reads the band's own waveform, so the lag costs no further simulation. The model bench takes the lag of every band that it measured (`blocks.ring_lags`) and keeps one a corner, `ring_lag`, from the band of the lock point of N = 20. That band's figure is written to the parameter set and printed as ring_lag_ns, with ring_lag_min_ns, ring_lag_max_ns and a table of every measured band. The loop bench takes its own lag from the chosen band's run on its finer grid.

The median over the steps of a band is kept. Each window starts a fixed wait after its step (10 ns after the 0.2 V steps of the model grid, 7 ns after the 0.1 V steps of the loop bench's grid), and the tail of a long lag that remains in the window is read as part of the new frequency. The lag therefore reads short when it is a sizeable part of the wait. A synthetic clock with a 4 ns lag reads 3.54 ns on the model grid (`tests/test_blocks.py`), and lags of 1 and 2 ns read within 5%.

| corner | ring_lag (ns) | band of N = 20 | bands of that range (ns) | bands of all four ranges (ns) | loop bench's fit (ns) |
|---|---|---|---|---|---|
| tt | 2.116 | range 1, band 7 | 2.12 to 2.26 | 1.87 to 2.34 | 1.894 |
| ss_hot | 3.324 | range 3, band 6 | 3.25 to 3.40 | 3.25 to 3.60 | 3.96 |
| ff_cold | 1.539 | range 0, band 7 | 1.54 to 1.63 | 1.50 to 1.67 | 1.244 |

The lag of the range in use comes from `python -m bolster_ring.bench_model --local CORNER --extracted --dir build/runs/model_CORNER`, that of all four ranges from the same command with `--write-parameters tests/cases/chip_CORNER.json`, which measures every range and gave the same figures otherwise (extracted ring, other blocks schematic). The loop bench's fit is from `signoff sim signoff/pll.toml loop --corner CORNER`. The lag is longest in range 0 and falls towards range 3, by about 20% at tt and 10% at ss_hot, and it moves by less than 11% over every band at ff_cold. The one lag a corner is within 7% of every band of the range in use.

In the sampled model `filter.lagged` adds v_ring as a third state of the network. A gains the row (c·x − v_ring)/τ, B gains d/τ and the ring reads v_ring, so C becomes (0, 0, 1) and D becomes 0. A current into vctrl therefore no longer reaches the ring's phase in the same cycle through D. Φ, Γ and q come from the augmented A as before, so the bandwidth, the phase margin, the noise transfers of `linear.py` and the linearised step of `discrete.py` all take the lag. An input of the bare network, such as R2's noise, gains the entry d/τ in the same way (`filter.lagged_input`), and the continuous-time R2 transfer of the noise budget is divided by 1 + sτ. With τ = 0 the network is left as it was and every figure is unchanged to the last digit (`tests/test_model_linear.py`). Far below the reference the lag takes atan(2π·fc·τ) from the margin, 2.2° at 300 kHz and 20 ns on the design filter. Near 3 MHz it takes much less than that rule's 1.7 to 3.8°, because the ring integrates the spike that a pump pulse puts on vctrl within the same reference cycle whether or not it comes a few nanoseconds late, and the sampled loop loses only the part that passes the next edge. At the design point a 4 ns lag costs 1.8° against the rule's 4.4°.

| corner | ring_lag (ns) | bandwidth (MHz), no lag | bandwidth (MHz), with the lag | lowest margin (°), no lag | lowest margin (°), with the lag |
|---|---|---|---|---|---|
| tt | 2.116 | 2.958 to 3.068 | 2.940 to 3.048 | 68.61 | 67.93 |
| ss_hot | 3.324 | 2.763 to 3.239 | 2.741 to 3.209 | 68.54 | 66.81 |
| ff_cold | 1.539 | 2.980 to 3.089 | 2.964 to 3.072 | 66.67 | 66.32 |

Both columns are `figures()` on the parameter sets `tests/cases/chip_CORNER.json` of the model bench runs above, with `ring_lag` as measured and set to 0 (model). The relock and the cold start move by less than their printed digits (0.46, 0.52 and 0.60 us of relock with and without the lag).

## Exact model

`chip.Chip` steps through each half reference period from event to event: reference edges, divided edges, the detector's reset after t_reset, its slip sample, and a source that reaches or leaves its current limit. Between events every source is a constant current or a conductance, and the state follows in closed form from the eigenvalues of the filter matrix with those conductances. The ring's phase is the integral of the measured curve over the exact vctrl(t), split where vctrl crosses a measured point, and a divided edge is placed where that phase reaches N by Newton's method. With `ring_lag` above 0 the ring's frequency follows the curve at v_ring, a third state that lags vctrl by that first-order time constant, while the pump and the presets still see vctrl. The state feeds nothing back, so within a segment each term of vctrl reaches v_ring with the gain 1/(1 + rτ) of its rate r, the lag adds one mode of its own, and the phase stays an exact integral (`filter.Lagged`). A parameter set from the model bench carries the measured lag, so cold start, relock and the loop bench's model tracks all run with it. At a lag of 0 there is no third state.

The pump currents are read at vctrl at the start of each segment and scaled by the code's charge share for the width that the pulse has reached. Each pump half and the preset amplifier is a current limited to its measured or planned value that turns into a conductance near its target (10 mS at the supply rails for the pump), so vctrl stays between ground and VDD when fb is lost or the ring is far off. The ring curve is held flat outside its measured vctrl, as numpy.interp does, so a run that leaves the measured span is not trusted.

For errors of up to about 130 ps around lock, with up 10% stronger than dn and the reverse, the exact model and the sampled model agree within 0.3 ps on every cycle, through all four timing cases. With i_up and i_dn swapped in the sampled model they differ by more than 20 ps (model, `tests/test_model_exact.py`).

## Chip model for the controller's testbench

`Chip(params).half(controls)` advances one half reference period (10 ns at 50 MHz). The first call starts at a rising reference edge and calls alternate between rising and falling halves. It returns `Half(fb, slip)`, where fb lists the times of fb's rising edges in seconds from the start of the half and slip is the detector's slip level at its end.

| control | effect |
|---|---|
| `bias_en` | bias, pump reference and presets, ready 2 us after it rises (until then the ring is stopped and the pump and presets are off) |
| `vco_en`, `buf_en` | the ring runs, and fb can come, only with both high |
| `div_rstb` | low holds the divider, and after a release the first fb edge comes exactly N ring cycles later |
| `preset` | 1, 2 or 3 drives vctrl towards vref_lo, vref_mid or vref_hi through the replica amplifier (80 uA slew and an assumed 100 ohm output resistance), with the loop open |
| `pfd_rstb` | low clears the detector and the slip level |
| `cp_en` | the pump at `code`, on while the detector's up or dn is set |
| `range_`, `band`, `code`, `n` | ring curve, pump currents and divider modulus |

The slip level is sampled slip_window after the earlier of ref and fb and is high when exactly one of up and dn is still set then, that is when the error of either sign exceeded slip_window. With the loop open and no preset, vctrl droops by i_leak.

| attribute | meaning |
|---|---|
| `vctrl`, `v_c2` | filter voltages in V |
| `v_ring` | the voltage that sets the ring's frequency, vctrl itself without a lag |
| `phase_error` | the last error seen by the detector in s, or None |
| `errors` | every (reference time, error) pair since the start |
| `estimated_codes` | pump codes that were interpolated because they were not measured |
| `fb_dead` | fault hook: no fb edges at all |
| `frequency_offset`, `frequency_scale` | fault hooks: the ring runs at scale·f(vctrl) + offset |
| `force_slip` | fault hook: slip reads high |
| `restart_error` | delay of the first count after a divider release, in s |

A call costs about 20 to 30 us of CPU time in standby and 50 to 100 us with the ring running.

`sleep(halves, controls)` advances whole halves in one closed-form step of the filter, which the leakage alone drives, for the long idle stretches of a standby. It refuses controls under which anything could happen within the stretch: the detector out of reset, a preset, or a divider that counts a running ring. Over 3000 halves it agrees with plain halves within 1e-12 V, with and without the ring's lag (`tests/test_model_chip.py`). `retune(ring)` puts another set of ring curves in force from the next half on, for a ring that drifts during a run.

## Figures of the model bench

`figures.figures(params)` runs, for every N from 12 to 20, the controller's calibration (range search for the lowest range whose band 7 at vref_hi counts at least 288 of 256, that is N·fref·(1 + m) with the margin m = 1/8 of `trim.RANGE_MARGIN`, band search with its neighbour, trim with its lock-point check and band step, pump code) on the ring's curves at the presets, as `trim.calibrate_ring` does. At the lock point of the chosen band it builds the sampled loop with the local Kvco and the pump currents there, and it runs the exact cold start and the relock after 100 us of standby. `trim.trim_codes(ring, presets)` gives the codes that the trim picks from the ring alone, so that the pump and its charge share can be measured at those codes first. Each code's charge runs start at the mean lock point of the N that pick it. The trim's K_TARGET is set so that the design point's bandwidth comes from the delivered current, the DC current times `trim.DESIGN_SHARE`.

Besides the figures below, the model bench prints the share of each code that the trim picks at each width, share_spread_points, share_used_min and share_used_max (the 0.2 ns share of the codes in use), design_share, k_target, code_min and code_max over N = 12 to 20, skew_ps, the ring's lag (ring_lag_ns, the band it comes from, ring_lag_min_ns and ring_lag_max_ns over the measured bands, and a table of every band), and the static budget at the lock point of N = 20 by cause (static_current_mismatch_ps, static_detector_widths_ps, static_steering_ps, static_injection_ps, static_leakage_ps and static_total_ps).

| key | meaning |
|---|---|
| `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg` | extremes over every N and both pump currents |
| `relock_us` | relock to within 50 ps of the settled error after 100 us of standby, the slowest N |
| `relock_n20_us`, `relock_worst_n` | the same at N = 20, and the N of the slowest relock |
| `cold_start_us` | reset to lock within 50 ps, the slowest N |
| `per_n` | range, band, code, lock point, Kvco, DC currents, charge share, static phase error, bandwidth and margin with each current, cold start, relock and droop |
| `failed` | every N without a figure and the reason, which make the extremes NaN |
| `outside_measured_span` | every N whose cold start or relock took vctrl outside the measured ring or pump curves |
| `estimates` | the figures that rest on the plan's numbers, and why |

The relock applies the entry step to vctrl as charge on C3, holds 100 us of standby and then enables the ring RingStartCycles reference cycles (two) before the divider release, as rtl/pll_ctrl.sv declares it. The first count starts late by the restart error. `figures()` takes the entry step and the restart error of each N from its `exits` argument, which the model bench fills from a standby and exit run of the blocks at that N (below). Without it the relock uses 3 ns and no step, and `relock_us` is listed among the estimates. The cold start counts the 2 us bias wait and every count window of the calibration back to back, then simulates the 150-cycle hold at the nearest preset from vref_hi, the release and the lock. It is an estimate until the controller's own overhead cycles are counted.

The exit run (`bolster_ring.restart`) takes pll_bias, pll_cp, pll_lf, pll_vco, pll_buf and pll_div at the band, range, code and lock point that the trim gives for N. The ring runs for 50 ns from an operating point, then enters standby in the controller's park order (pump first on a falling edge, ring and divider on the next rising edge) and stays there for 100 us (benches/ring_standby.sp). The exit run starts from that end state, enables the ring, releases the divider two reference cycles later and enables the pump 1.5 cycles after that (benches/ring_restart.sp). The entry step is vctrl 1 us after the ring-off edge against the lock point. The restart error is the second fb edge after the divider's release against the reference edge two periods after the release edge, which is the edge that the detector compares first. Only the detector is left out, so the restart error holds the controller's 0.35 ns clock-to-output, the divider's latency, the ring's phase at the release and the drift of a ring that restarts off its frequency.

Figures of `figures()` on the synthetic parameter set `tests/cases/synthetic_loop.py` (model, not a corner, with a charge share of 0.97 at every width and no skew), without exits and so with the 3 ns restart error:

| N | band | code | lock point (V) | bandwidth (MHz) | margin (°) | static phase (ps) | relock (us) | cold start (us) |
|---|---|---|---|---|---|---|---|---|
| 12 | 1 | 33 | 0.957 | 3.03 | 68.6 | -2.5 | 0.86 | 118.4 |
| 13 | 2 | 32 | 0.843 | 3.06 | 68.5 | -3.2 | 0.86 | 118.8 |
| 14 | 2 | 34 | 1.047 | 3.03 | 68.6 | -2.0 | 0.86 | 118.7 |
| 15 | 3 | 32 | 0.899 | 3.00 | 68.6 | -2.9 | 0.86 | 118.5 |
| 16 | 4 | 30 | 0.747 | 2.97 | 68.6 | -3.8 | 0.86 | 118.3 |
| 17 | 4 | 33 | 0.907 | 3.08 | 68.5 | -2.8 | 0.84 | 118.4 |
| 18 | 4 | 34 | 1.066 | 3.01 | 68.6 | -1.9 | 0.86 | 118.7 |
| 19 | 5 | 32 | 0.877 | 3.02 | 68.6 | -3.0 | 0.86 | 118.6 |
| 20 | 5 | 34 | 1.018 | 3.06 | 68.5 | -2.2 | 0.86 | 118.8 |

Over both pump currents the bandwidth spans 2.97 to 3.14 MHz and the lowest margin is 68.4°. During the first pump pulses after a release, vctrl rises by up to about 0.3 V above C2 (Ip·R2 charging C3), and at N = 14, 18 and 20 it reaches 1.34 to 1.39 V, beyond the synthetic curves' 1.3 V. Curves measured up to about 1.5 V would cover these pulses. The whole call takes about 3 s of CPU time. Run it with one OpenBLAS thread (OPENBLAS_NUM_THREADS=1), because its matrices are 2 by 2 and further threads only spin.

## Drift with temperature

At a held vctrl the ring runs faster hot, so the lock point of a part that was calibrated at one temperature moves as the die warms or cools. `temperature.Drifting` holds the ring's curves at -40, 27 and 125 C and is linear in temperature between them. The model bench measures them at the corner's own process, supply and passives, in a copy of the corner's header with only its `.temp` card changed (`drift.corner_at_temperature`). The corner's own temperature takes the curves that the bench has already measured. At each of the other two the bench runs the range search's transient (band 7 at vref_hi in every range) and, in every range that some N uses at some temperature, two reference bands at the three presets. These are the band below the lowest and the band above the highest that the corner's calibration picks in that range. Every other band of the range takes the ratio of the reference bands to the corner's curves, linear in the band between them, and the ratio is carried on linearly in vctrl from the presets to 0.5 and 1.3 V·VDD/1.8. A range that some N uses only at another temperature is measured whole at the corner's temperature first. `--drift-every-band` measures every band instead, and `python -m bolster_ring.drift --rings CORNER --output FILE` writes every band of every range at the three temperatures to a file.

The ring's drift changes with the band, smoothly and in one direction across a range, most in range 0 and least in the top ranges. One reference band a range therefore misjudged the margin of single N by tenths of a volt against every band measured, and two bands at the three presets come within a few hundredths (note on drift, where the runs and figures are).

`temperature.drift_run(params, rings, n, start, stop)` runs the controller's calibration (`trim.calibrate_ring`) on the curves at `start`, then moves the die to `stop` at 100 C a millisecond with the loop locked. Along the ramp it takes the static lock point of the calibrated band on the interpolated curve every 0.5 C and at the measured temperatures. The last 10 us of the ramp run in the exact model, started in lock at the static lock point there, with the ring's curve moved every 10 reference cycles, and the stored voltage (the charge-weighted mean of C2 and C3) at each rising reference edge stands for vctrl. A steady ramp this slow leaves the loop a lag of a few tens of microvolts, so the exact model and the static lock points agree to a fraction of a millivolt, which a run of the exact model over a whole ramp shows (note on drift). A lock point beyond the measured curve is carried on along the curve's end segment and marked, and the exact model is not run there, because its curve is flat beyond the measured points.

The margin of a run is the least distance of vctrl from the nearer edge of the accepted window (0.6 to 1.2 V·VDD/1.8) over the ramp, negative outside it. `drift_margins` runs every N calibrated at -40 C and warmed to 125 C, and calibrated at 125 C and cooled to -40 C, and keeps for each direction its least margin and worst N.

| printed by the model bench | meaning |
|---|---|
| `drift_margin_v` | least margin over every N and both directions (project row drift_margin_v, at least 0) |
| `drift_warming_margin_v`, `drift_warming_worst_n` | calibrated at -40 C and warmed to 125 C |
| `drift_cooling_margin_v`, `drift_cooling_worst_n` | calibrated at 125 C and cooled to -40 C |
| `drift_exact_static_max_mv` | largest difference of the exact model's stored voltage from the static lock point over every tail |
| `drift_full_*` | with `--full-ramp`, the exact model over the whole ramp at N = 20, or at the N of least margin whose lock point stays on the measured curve |
| `drift_sim_cpu_s`, `drift_model_cpu_s`, `drift_cpu_s` | CPU time that the drift and tracking runs add to the bench, without the full ramps |

`python -m bolster_ring.model.temperature FILE` prints the same margins from a file of rings, with static lock points only, and takes trial settings of the calibration: another range margin (`--range-margin 1/4`), a narrower accepted window for the trim's estimated lock point (`--accepted 0.7 1.1`), the band nearest the middle of the window among the searched one and its neighbours (`--centred`), and a calibration that knows where the die will go and starts the lock point at the edge away from the drift (`--against-drift`). `--scaled` rebuilds the file's other temperatures from two bands a range as the bench measures them.

## Drift tracking in standby

`tracking.standby` holds the chip in standby from a rising edge while the ring's curve moves linearly in time over the ramp (27 to 125 C over 10 ms by default). After a park of one cycle, and after each burst's own park, `trim.TRACK_PERIOD_CYCLES` pass asleep before the next burst, as the controller's drift timer counts them, and the stretches between bursts take `Chip.sleep`. A burst drives the chip with the controller's controls half by half, as rtl/pll_ctrl.sv makes them, with the halves counted from the rising edge where the controller leaves standby for it:

| halves | controls |
|---|---|
| 0 to 8 | ring on from the rising edge, for `TRACK_WAKE_CYCLES` |
| 9 to 78 | divider at N from the falling edge; the fb edges up to the sample on the falling edge at half 73 make the count, which reaches the sequencer at half 78 and gives the direction (`trim.track_direction`) |
| 79 | divider held from the falling edge |
| 80, 81 | divide ratio `trim.track_ratio`, divider still held |
| 82 | divider released on the rising edge |
| 83, 84 | detector and pump on for the one cycle from the falling edge |
| 85 | detector and pump off |
| 86 | ring and divider off, and the controller parks for one cycle |

buf_en stays low through a burst, as the controller keeps it, so that clk_out stays quiet. The divider runs from the ring whatever buf_en is, in `Chip` as on the chip.

The up pulse runs from the reference edge to fb, about `TRACK_PULSE_CYCLES` ring cycles after it, and the down pulse from fb to the reference edge. The divider's releases take the chip's restart error, so a delay of fb widens the up pulse and narrows the down pulse by that much. After each burst the net count of up pulses goes to `trim.track_stale`. When it finds the tracked lock point outside the window, `tracking.recalibrate` runs the controller's calibration (`trim.calibrate_ring`) on the ring's curves at the die temperature of that moment, with the pump off and the detector in reset. The count windows are not stepped, because the presets hold vctrl through them, and the filter is set to vref_hi where the trim leaves it. The chip then holds the preset nearest the new lock point for `HoldCycles` through its own preset path, parks with the new range, band and code, and the bursts go on every `TRACK_PERIOD_CYCLES` with a pulse count of 0 from the offset of the preset that was held (`trim.preset_offset`), where vctrl is left. Only a calibration that ends with band_error, cal_error or no lock-point estimate leaves the calibration stale, and the bursts then stop. The calibration in standby takes the count windows and the hold, with the ring running throughout, and adds nothing to the relock. A standby that ends during one lasts until it is done. The fast path and plain halves agree within 1e-9 V over a stretch of one burst with a drifting ring and the ring's lag (`tests/test_model_tracking.py`).

`tracking.relock_after(params, rings, n, exit_)` calibrates at 27 C and starts in lock, enters standby with the entry step of the simulated exit at N (`transient.enter_standby`), holds the standby with or without tracking, moves the ring to 125 C and exits as the relock does (`transient.exit_standby`, with that exit's restart error). The exit takes the range, band and code of the last calibration. If a calibration in standby failed, the exit searches again and the relock is the search at 125 C (`tracking.search_time`: the calibration's count windows, the hold at the nearest preset, the release and the lock, with the bias already settled). If the exit does not lock within 3000 reference cycles, the controller searches again after `trim.LOSS_WINDOWS` lock windows, and the relock is those windows and the search.

The model bench runs it at N = 20 and at the N whose lock point ends nearest an edge of the window on the band calibrated at 27 C (`tracking.least_room`), with tracking and without. It prints a table of both, each calibration in standby with its temperature, new range, band, code, estimated lock point and preset, and `track_recalibrations` and `track_recalibration_ring_cycles` over every tracked run, for the standby energy. Then it prints `track_relock_us` and `untracked_relock_us` at the slower of the two N (project row track_relock_us, at most 1 us), `track_relock_n`, and the same at N = 20 (`track_relock_n20_us`, `untracked_relock_n20_us`).

