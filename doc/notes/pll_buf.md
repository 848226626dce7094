# pll_buf: clock gate and duty cycle

pll_buf takes the ring node through one inverter, the first stage, which is the only load that the buffer puts on the ring. A second inverter gives clk, a copy of ring, and a third gives clkb. The enable passes a master latch open while clk is high and a slave latch open while clk is low, so enl changes only just after a falling edge of clk. A NAND of clk and enl drives the gate node, from which a tapered chain of three inverters drives clk_out. The divider tap is one inverter on clkb, so clk_div follows the ring whatever the enable, and only clk_out is gated.

| port | direction | function |
|---|---|---|
| ring | in | ring node of pll_vco |
| en | in | buf_en from the controller, asynchronous to ring, gates clk_out |
| clk_out | out | output clock, 0.2 pF load |
| clk_div | out | clock of pll_div, running whenever the ring runs |
| vdd, vss | supply | 1.8 V |

## Gating

Because enl can only change while clk is low, clk_out stops after a whole high pulse and starts with a whole one, whatever the phase of en. The output stops or starts 0.5 to 1.5 ring cycles after en crosses mid-supply, since the master holds an en that arrives while clk is high until the next falling edge.

The slave latch alone does not suffice. In the first latched version the slave was clocked by ring and the NAND took ring directly. An en that rose 60 ps before a rising edge of ring was still passing the latch as the NAND opened, and the first pulse was 80 ps short (pulse_share 0.86 at tt, on an earlier form of the deck with its events at fixed times). The master holds such an en out of the slave for the whole high phase.

The testbench benches/clk_gate.sp runs pll_vco at band 7 of range 1 and 1.142 V·VDD/1.8 with pll_buf, 0.2 pF on clk_out and pll_div counting by 20 as load. It drops buf_en for 4 ns eight times through 1 kOhm with 200 ps edges. The ring's frequency drifts by several percent over the first 100 ns as its bias settles (most at ss_hot), so the deck first runs with the buffer left on and places event k at k/8 of the local ring period after a ring rise. The ring does not see the buffer's enable, so the second, gated run has the same ring edges. Every high pulse at clk_out next to an edge of buf_en is timed at a fifth of the supply, so that a runt which never reaches mid-supply is also timed. pulse_share is the shortest of them over half the local ring period, and project row clk_gate_pulse holds it to at least 0.9. Timed at a fifth of the supply, a whole pulse reads about 1.05 to 1.08.

Figures from `signoff sim signoff/pll.toml clk_gate` (extracted ring, pll_buf and pll_div schematic). The previous buffer was run from a copy of commit 45b04a7 with the same deck.

| corner | ring frequency at the first event, flop gate (MHz) | pulse_share, NAND without latch | pulse_share, flop gate |
|---|---|---|---|
| tt | 1000.6 | 0.575 | 1.075 |
| ss_hot | 655.4 | 0.479 | 1.047 |
| ff_cold | 1378.2 | 0.711 | 1.083 |

On a standby entry the controller drops vco_en and buf_en on the same edge, so the ring is parked as the buffer stops. The same deck with vco_en driven from buf_en read 1.044 at tt and 1.038 at ss_hot. The last pulses then grow longer as the ring's bias collapses, which is no runt. That variant is not kept as a bench.

## Duty cycle

The duty testbench (benches/duty.sp) runs the ring and the buffer at the lock point of N = 20 at tt, where a fixed skew is the largest share of the period. The point comes from the loop bench at tt on the drawn ring (range 1, band 7, ring_lock_v 1.1428 V), and the deck runs at 1000.3 MHz without mismatch. The deck's .param line holds the range, band and control voltage. Besides duty_pct at clk_out it prints ring_duty_pct, the duty cycle of the ring node at mid-supply, which separates the ring's own spread from the buffer's.

The spread was located with a copy of the deck that also timed the gate node and o1, 20 mismatch samples at tt (`signoff sim ... duty --corner tt --samples 20` on that copy, extracted ring). With the previous buffer, whose first stage was a minimum-length NAND (3 um PMOS, 2 um NMOS in series with the enable), the figures were as follows.

| stage | mean shift (points) | sigma (points) |
|---|---|---|
| ring node at mid-supply | 48.13 (duty) | 0.78 |
| ring node to gate node (the NAND) | +3.94 | 0.50 |
| gate node to o1 | -0.45 | 0.16 |
| o1 to clk_out | +0.47 | 0.05 |
| clk_out | 52.09 (duty) | 1.13 |

The ring runs below 50% at mid-supply, and the NAND's low threshold added almost 4 points. The first stage is now an inverter of 3.4 um PMOS and 1.4 um NMOS at 0.15 um, so it loads the ring by 4.8 um of gate width against the NAND's 5 um and range 1 still counts 259 of 256 at vref_hi at tt. Its ratio was set from two trials, 3.0/1.5 um (mean 51.37%) and 3.6/1.3 um (49.10%). From the ring node to the gate node the shift is now +1.60 points with a sigma of 0.51. Longer channels would lower that sigma but load the ring more, and the ring's own sigma of 0.78 points dominates.

Figures from `signoff sim signoff/pll.toml duty --corner tt --samples 20`, extracted ring, with the other points set by `--at`.

| operating point | f without mismatch (MHz) | duty_pct over 20 samples (%) | mean (%) | sigma (points) | ring_duty_pct mean, sigma |
|---|---|---|---|---|---|
| range 1, band 7, 1.142 V, previous buffer (1.145 V) | 1000.9 | 50.43 to 54.51 | 52.09 | 1.13 | 48.13, 0.78 |
| range 1, band 7, 1.142 V | 1000.3 | 47.97 to 52.39 | 50.04 | 1.01 | 48.12, 0.78 |
| range 2, band 5, 1.0125 V | 1000 (interpolated) | 48.05 to 51.73 | 49.84 | 0.85 | 48.29, 0.63 |
| range 2, band 6, 0.678 V | 1000 (interpolated) | 48.00 to 52.07 | 49.94 | 0.94 | 48.19, 0.71 |

Band 7 of range 2 runs at 1017.8 MHz at 0.5 V, below the accepted window, so it has no 1000 MHz point. If the range search takes range 2 for N = 20 at tt, the band search keeps band 5, and the deck is set to that point by changing r0, r1, b1 and vop on its .param line. Mismatch moves the ring's frequency by a sigma of 23 MHz, so single samples run from 933 to 1027 MHz.

## Effect on the loop

The buffer adds two inverter delays between the ring node and both of its outputs. The loop bench's divider_delay_ps times fb from the preceding edge of clk_out, which carries the same delay, so it does not move. Figures at tt, extracted ring, the previous buffer run from a copy of commit 45b04a7.

| figure | previous buffer | flop gate | run |
|---|---|---|---|
| range 1 count at vref_hi (of 256) | 259 | 259 | `bolster_ring.bench_vco --local tt --extracted` |
| fmin_mhz, fmax_mhz | 492.3, 1015 | 492.6, 1016 | same |
| overlap_pct, band_step_max_pct | 47.54, 11.42 | 47.44, 11.44 | same |
| ring power near 1 GHz (mW) | 2.523 | 2.521 | same |
| ss_hot: range chosen, fmin_mhz, fmax_mhz, overlap_pct | 3, 591.7, 1147, 20.74 | 3, 592.0, 1147, 20.75 | `bolster_ring.bench_vco --local ss_hot --extracted` |
| ff_cold: range chosen, fmin_mhz, fmax_mhz, overlap_pct | not run | 0, 517.4, 1098, 50.64 | `bolster_ring.bench_vco --local ff_cold --extracted` |
| lock point (V) | 1.1440 | 1.1422 | `bolster_ring.bench_standby --local tt --extracted` |
| standby power (uW) | 50.99 | 51.00 | same |
| restart_cycles | 20 | 20 | same |
| first error after exit, transistors and model (ns) | -0.155, -0.146 | -0.092, -0.081 | same |
| restart_error_share | 0.059 | 0.124 | same |
| ring_lock_v (V) | 1.1448 | 1.1428 | `signoff sim signoff/pll.toml loop --corner tt` |
| divider_delay_ps | 360.4 | 360.2 | same |
| lock_us | 0.770 | 0.750 | same |
| spur_dbc | -45.23 | -45.74 | same |
| power_mw, pll_top in lock at 1000 MHz | 4.735 | 4.857 | same |
| static_phase_ps | -28.87 | -29.51 | same |
| model_agreement, step_error_pct | 2.441 | 2.675 | same |

The enable flop and the second inverter toggle with the ring, which adds 0.12 mW at 1000 MHz. restart_error_share stays within its limit of 0.2.

## Divider tap on the ungated clock

The drift tracking burst in standby runs the ring and the divider for a count and a nudge while clk_out stays quiet, so clk_div must not pass the gate. The tap's inverter (xd_p, xd_n) now takes clkb instead of the gate node, which keeps clk_div in phase with the ring, and the divider is held by div_rstb alone. The clkb inverter was doubled to 1.68/0.84 um so that its edges keep their rate with the tap's 3.5 um of gate on clkb, and clkb's wire load was raised from 2 to 3 fF. The master and slave latches and the gate of clk_out are unchanged.

The edges were compared on a scratch copy of the duty testbench with buf_en dropped from 30 to 45 ns, at tt on the extracted ring (range 2, band 5, 0.7952 V), with the previous buffer from commit b8c3b73 beside the present one.

| figure at tt | tap on the gate node | tap on clkb |
|---|---|---|
| ring frequency (MHz) | 1000.70 | 1000.70 |
| ring rise to clk_div rise (ps) | 231.5 | 239.9 |
| ring rise to clk_out rise (ps) | 315.8 | 310.7 |
| clk_div rise and fall, 10 to 90% (ps) | 124.6, 99.0 | 123.7, 98.2 |
| clk_div duty cycle | 50.03% | 49.27% |
| rising edges while buf_en is low, clk_div and clk_out (13 ring cycles) | 0, 0 | 13, 0 |

clk_div now leads clk_out by 71 ps instead of 84 ps, because the gate node no longer carries the tap. The shared blocks were run again at tt on the extracted ring with the present buffer.

| figure at tt | before (CI run on dd64e77) | tap on clkb | run |
|---|---|---|---|
| duty_pct over 20 samples | 48.25 to 51.03%, mean 49.75% | 47.80 to 50.63%, mean 49.27%, sigma 0.70 points | `signoff sim signoff/pll.toml duty --corner tt` |
| clk_gate_pulse | 1.072 | 1.063 | `signoff sim signoff/pll.toml clk_gate --corner tt` |
| divider_delay_ps | 360 | 373.3 | `bolster_ring.bench_loop --local tt --extracted` |
| lock_us, step_error_pct | 1.03, 2.666 | 1.03, 2.416 | same |
| held_cycles, count_ok | 20, 1 | 20, 1 | same |
| spur_dbc | -52.41 | -55.34 | same |
| power_mw | 5.268 | 5.281 | same |
| static_phase_ps | -16.0 | -16.94 | same |

The loop bench times fb from clk_out, so its divider delay grows by the 13 ps that clk_div has moved towards clk_out. The loop bench's CPU time was 557 s with other benches sharing the machine.
