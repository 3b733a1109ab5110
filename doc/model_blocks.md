# Block models

Each analog block has a real-number SystemVerilog model in model/, one block a file, and
model/bauquad_model.sv joins them as ip/bauquad.spice joins the subcircuits. The models run in Icarus
(iverilog -g2012) with `timescale 1ns/1fs`. Real values cross ports as `real`, which Icarus 13 carries, so
no $realtobits conversion is used. Every edge of the ring, the divider and the pumps is placed at its own
time. The filter is advanced exactly between events and on a 1 ns step, and the regulator on a 1 ns step.

The real pll_ctrl from rtl/ runs around the model in model/tb_coldstart.sv, and model/coldstart.py builds
and runs it from a parameter file.

## Equations

| Block | File | Model |
|---|---|---|
| bias | bias_model.sv | currents present 14 ns after en (the bench's start_us) |
| ldo | ldo_model.sv | vreg settles to its target with tau = settle_s / ln 50 after en. The target is vreg_v plus vreg_vdda_v_per_v (vdda - vdda_nom) plus vreg_temp_v_per_c (T - T_nom), reached through the 12 us reference filter, which fast bypasses. A band step of k codes adds a droop of band_step_mv k / 8 (down for a step up), decaying with tau = recover_s / ln(band_step_mv / 1 mV). |
| vco_ring | vco_ring_model.sv | f = grid(band, vctrl - (vreg - vreg_nom)) (1 + ring_temp_per_c (T - T_nom)) + ring_vreg_hz_per_v (vreg - vreg_nom). The grid is interpolated linearly in band code and vctrl. The phase is integrated at that frequency, and every quarter cycle is an event, so ck0 and ck90 change at their crossing times. Below 0.5 V of vreg the ring is stopped. |
| qbuf | qbuf_model.sv | pass-through |
| pulser | pulser_model.sv | ref is ref_in. pul is set by the first ck90 rising edge after ref rises and cleared by the next, as the two flip-flops do. en (en_ss) clears both. |
| sspd | sspd_model.sv | at each rising edge of ref the phase error is read from the ring's phase, positive when the ring leads. The held value is kpd_v_per_rad times the error, folded back beyond a quarter period, and shares 0.27 of the last value through the transfer switch. |
| sscp | sscp_model.sv | gm_s times the held value, clipped at sscp_linear_v, into vctrl while pul and en are high |
| pfd | pfd_model.sv | up on ref, dn on div, both cleared pfd_reset_s after both are high |
| dzpump | dzpump_model.sv | helper_a sunk on up and sourced on dn. With dz high a pulse passes only after its timer, dead_zone_s plus pfd_reset_s, and fire is high from then until the pulse ends. |
| prescaler | prescaler_model.sv | divide by 2, or by 3 while mc is high, with the modulus taken two ring cycles after out rises |
| counter | counter_model.sv | program and swallow with P = 3, so N = 6 + s. div rises 487 ps after the ring edge (the divider bench at tt) plus the div_skew_s input. |
| lpf | lpf_model.sv | C1 through R and C2, both returned to vreg. Between events the total charge grows by the pump current and the voltage across R relaxes with tau = R C1 C2 / (C1 + C2). Preset holds the node at preset_ratio vreg through the 7.4 kOhm divider, so C1 charges through R plus the divider. vctrl is limited to vss and vreg. |

## Ports of bauquad_model

| Port | Direction | Type | Description |
|---|---|---|---|
| ref_in | input | logic | 75 MHz reference |
| en_bias, en_ldo, fast | input | logic | bias and regulator enables, fast start |
| band[4:0], s[1:0] | input | logic | band code and swallow count |
| preset, en_ss, en_fll, dz | input | logic | filter preset, pump enables, dead zone |
| temp_c, vdda | input | real | operating point in C and V |
| div_skew_s | input | real | added to the ring-to-div delay, 0 normally |
| ring_shift | input | real | fractional offset of the ring's frequency, 0 normally |
| div, fire, ck0, ck90, pul | output | logic | divider output, dead-zone flag, ring phases, pump window |
| vctrl, vreg | output | real | control voltage and regulated supply in V |
| ring_hz | output | real | ring frequency |
| phase_err_rad | output | real | ring phase error at the last reference edge |
| ipump_a | output | real | total pump current into vctrl |

## Parameter files

The model bench measures the blocks at a corner and writes a JSON file, which coldstart.py reads. A missing
key, a value that is not a finite number, a grid of the wrong shape or a file that is not JSON stops the
run with exit code 2. The files in tests/cases/ hold the typical figures of the block notes until the model
bench writes its own. The slow and fast files are at their corners' operating points (ss at 125 C, vdda
1.425 V, ff at -40 C, vdda 1.575 V), since the block benches were run there.

| Key | tt | ss | ff | Source |
|---|---|---|---|---|
| ring | see below | | | vco_ring note, Results and Drift after lock |
| ring_temp_per_c | -0.00165 | -0.00165 | -0.00165 | vco_ring note, hand run at tt with vreg held. No figure at ss or ff. |
| ring_vreg_hz_per_v | 724.8e6 | 761.9e6 | 645.7e6 | vco_ring note, kvreg_mhz_per_v |
| kpd_v_per_rad | 1.27 | 1.31 | 1.28 | sspd note, on trapezoidal phases, not yet on the ring |
| gm_s | 9.53e-6 | 8.02e-6 | 11.08e-6 | sscp note, gm_us |
| sscp_linear_v | 0.4 | 0.4 | 0.4 | sscp note, the end of its sweep, so the clip is a lower bound |
| filter.r_ohm | 12.0e3 | 13.4e3 | 10.7e3 | lpf note, r_kohm |
| filter.c1_f, c2_f | 40.35e-12, 1.45e-12 | 44.4e-12, 1.60e-12 | 36.29e-12, 1.31e-12 | lpf note, c_total_pf less c2_pf, and c2_pf |
| preset_ratio | 0.4618 | 0.4616 | 0.4625 | lpf note |
| helper_a | 43.7e-6 | 42.2e-6 | 46.1e-6 | dzpump note, ipump_ua |
| dead_zone_s | 2.10e-9, 2.20e-9 | 2.65e-9, 2.75e-9 | 1.65e-9, 1.70e-9 | dzpump note, window_lead_ns and window_lag_ns |
| pfd_reset_s | 527.5e-12 | 746.5e-12 | 381.0e-12 | pfd note, reset_ps |
| ldo.vreg_v | 1.200 | 1.145 | 1.260 | ldo note, vreg_v |
| ldo.settle_s | 0.99e-6 | 1.49e-6 | 0.70e-6 | ldo note, settle_us |
| ldo.band_step_mv, recover_s | 30, 1.0e-6 | 30, 1.0e-6 | 30, 1.0e-6 | design review R12 (about 30 mV, recovering over 0.5 to 1.5 us). Not simulated on the regulator. |
| ldo.vreg_temp_v_per_c | 0 | 0 | 0 | no figure in the ldo note |
| ldo.vreg_vdda_v_per_v | 0.8 | 0.8 | 0.8 | the first cut's vreg = 0.8 vdda (ldo note) |
| loop_delay_s | 6.67e-9 | 6.67e-9 | 6.67e-9 | half a reference period, Loop budget. Checked but not used, because the time-domain model has its own delays. |

The bench did not record the tuning grid, so we rebuilt one from the vco_ring note. At tt band 10 gives
600 MHz at 0.50 V, +6.8% at 0.30 V, -5.2% at 0.80 V and -170 MHz/V at the lock point. The quadratic
f = 600 MHz - 164 MHz/V (v - 0.5) + 200 MHz/V2 (v - 0.5)2 meets the first three exactly and gives
-164 MHz/V at 0.5 V, with the slope about twice as steep in the lower half of the window as in the upper.
Every band in the file has that shape. Its level is set by three figures of each corner: band 0 at 0.80 V
(fmin), band 31 at 0.30 V (fmax) and the band and vctrl that give 600 MHz. Between these the file's bands
are joined linearly, which gives steps of about 9% at the bottom of the range and 2% at the top, as the note
states. At ss and ff the shape is scaled by the note's mean Kvco/f over the window (0.916 and 1.072 of tt).
The grid is therefore an estimate, and the model bench will replace it with the measured one.

## Cold start

`python3 model/coldstart.py --params FILE --workdir DIR` writes the parameters as DIR/bauquad_params.svh,
builds tb_coldstart with iverilog -g2012 and runs it from reset at the corner's operating point for N = 6, 7
and 8, with the first reference edge at each of 8 phases an eighth of a reference period apart. N = 6 and 7
are written to the CONTROL register on the first reference edge after reset. A run that has not locked
within 3000 reference cycles (40 us) reports 40 us and is counted in cold_start_failures. The lock time is
taken from the release of reset to the rise of locked. Each locked run then holds for 256 reference cycles.
One more run for each ratio stops the reference for 40 cycles after lock and waits for lock to return.

The script exits with 1 only when the build or a simulation fails or a result line is missing. The
figures it prints are:

| Figure | Meaning |
|---|---|
| lock_time_us_n6, _n7, _n8 | worst of the 8 phases at each ratio |
| lock_time_us | worst of all |
| cold_start_failures | runs without lock within the bound |
| ref_stop_vctrl_move_mv | largest move of vctrl while the reference is stopped |
| ref_stop_lost_ref, ref_stop_relocks | 1 if every run raised lost_ref and locked again |
| ref_stop_relock_us | longest time from the returned reference to lock |
| model_assertions_KIND | failures of each assertion over all runs |
| model_assertion_checks, model_assertions | assertions checked and failed over all runs |

The assertions are in model/bauquad_checks.sv and each failure is counted and printed with its time.

| Assertion | Rule |
|---|---|
| pumps_off_without_reference | at the fifth divider edge after the last reference edge, en_ss and en_fll are low |
| band_change_while_locked | band does not change while locked is high |
| vctrl_outside_window | vctrl lies within 0.30 to 0.80 V at every reference edge while locked |
| regulator_not_recovered | vreg is within 1 mV of its target 200 ns after each band change, when the next count window opens |

### Results

Model, with rtl/pll_ctrl.sv as committed at 8bafd16, from `python3 model/coldstart.py --params
tests/cases/model_params_CORNER.json --workdir build/model/coldstart_CORNER --drift`.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_time_us (every ratio and phase) | 15.145 | 15.145 | 15.145 |
| cold_start_failures | 0 | 0 | 0 |
| band, vctrl at N = 6 | 4 at 0.353 V or 5 at 0.569 V | 13 at 0.417 V | 0 at 0.507 V |
| band, vctrl at N = 7 | 7 at 0.432 V | 18 at 0.503 V | 1 at 0.350 V |
| band, vctrl at N = 8 | 10 at 0.504 V | 24 at 0.723 V | 3 at 0.474 V |
| ref_stop_vctrl_move_mv | 26.3 | 22.2 | 32.4 |
| ref_stop_relock_us | 7.77 | 7.77 | 7.77 |
| model_assertions_regulator_not_recovered | 122 | 126 | 117 |
| model_assertions_pumps_off_without_reference | 0 | 0 | 0 |
| model_assertions_band_change_while_locked, vctrl_outside_window | 0, 0 | 0, 0 | 0, 0 |

We read these as follows:

- Every run locks on the sequencer's fixed schedule without a band retry, so the lock time is the same at
  every corner and ratio, and it varies only by the phase of the first reference edge. It is 15.1 us against
  the specification's 20 us.
- The regulator has not recovered at any search step. With the review's 30 mV and 1 us, an MSB step still
  leaves 30 mV after 200 ns. This is design review R12, and the model shows its effect. At ss and N = 8 the
  search picks band 24 and locks at 0.723 V, 77 mV from the top of the window. With the droop removed
  (band_step_mv 1e-4 in a scratch copy of the ss file) it picks band 22 and locks at 0.457 V.
- With the reference stopped, vctrl moves 22 to 32 mV, inside design review R4's 50 mV. An earlier
  pll_ctrl (d847515) turned the pumps off one divider edge later. It failed pumps_off_without_reference once
  in each of these runs and moved vctrl 50.6 mV at ff (doc/failures/model-reference-loss-move.md).
- At tt and N = 6 the search ends in band 4 at 0.353 V on five of the eight phases, 53 mV from the bottom of
  the window, and in band 5 on the other three.

## Drift after lock

With `--drift`, each case locks from reset at one end of a range and then moves the operating point linearly
to the other end in 300 us, then holds for 256 reference cycles. A drift holds (drift_holds_CASE = 1) when,
from lock to the end, every reference cycle holds exactly one divider edge, fire never rises, locked never
falls and vctrl stays within 0.30 to 0.80 V. The script also prints the vctrl excursion (its highest less
its lowest value over the same time) and the operating point of the first fault.

The drift takes 300 us because the sub-sampling loop cannot slew faster. Its pump gives at most gm times
0.4 V for one ring period in N, about 0.5 uA on average into 41.8 pF at tt, which moves the ring by about
1.9 MHz/us. The temperature range moves the ring by 160 MHz. At 10 us a crossing (tt) the loop slipped
cycles within the first 7 C. At 300 us the drift needs about 0.5 MHz/us, and we estimate the tracking error
at about 8 degrees. At 600 us (tt, run by hand from the same build) the first faults moved by 0.1 C and 3 mV
of vdda, the latter from the regulator's 12 us reference filter, so 300 us is close enough to quasi-static.

| Case | Start, end | Ratio |
|---|---|---|
| temp_cold_to_hot, temp_hot_to_cold | -40 C and 125 C at the corner's vdda | 8 |
| vdda_low_to_high, vdda_high_to_low | 1.425 V and 1.575 V at the corner's temperature | 8 |
| s4_450_div_late | ring-to-div delay 0.49 of a 450 MHz period (div 1.09 ns after ref), then 0.15 ns longer | 6 |
| s4_450_div_early | ring-to-div delay 0.51 of a 450 MHz period (div 1.09 ns before ref), then 0.15 ns shorter | 6 |

The S4 cases put the sub-sampling lock point half a ring period from the helper's rest, which is the
worst reference phase, because the sub-sampling loop then pulls the skew out to half a period. The 0.15 ns
is the ref-to-div drift from tt to ss in the dzpump note.

Model, same runs as above:

| Case | tt | ss | ff |
|---|---|---|---|
| temp_cold_to_hot | fails at 6.2 C | fails at 8.6 C | fails at -3.9 C |
| temp_hot_to_cold | fails at 107.8 C | fails at 119.8 C | fails at 95.9 C |
| vdda_low_to_high | fails at 1.491 V | fails at 1.438 V | fails at 1.492 V |
| vdda_high_to_low | fails at 1.521 V | fails at 1.525 V | fails at 1.515 V |
| s4_450_div_late | holds, skew 1.09 to 1.24 ns | holds | holds |
| s4_450_div_early | holds, skew -1.09 to -1.24 ns | holds | holds |

Every temperature and supply case fails, as expected of the first cut. Over -40 to 125 C the ring moves about
27% at a fixed vreg, and over 1.425 to 1.575 V vreg moves 120 mV with vdda, or about 14% of the ring, against
the +6.8 and -5.2% that one band tunes. The temperature cases hold for 5 to 49 C of the 165 C and the vdda
cases for 13 to 67 mV of the 150 mV, depending on where in the window the search left vctrl. In the tt
temperature case the first fault is vctrl leaving the window while the counts are still exact. After the fault
pll_ctrl drops lock, retries the helper and locks again with vctrl beyond the window, which the
vctrl_outside_window assertion counts. Beyond 0.30 and 0.80 V the model extrapolates the grid, so those later
locks are not a prediction. The fixes are those of the architecture (Drift after lock): a regulator reference
from the bias block that follows neither rail, with a temperature coefficient against the ring's, and band
windows wide enough for what drift is left.

The S4 cases hold at every corner. The skew reaches 1.24 ns against a smallest silent window of 1.65 ns (ff,
ref leading), so 0.41 ns of margin is left for drift beyond 0.15 ns. The drift of the ref-to-div delay over
temperature and supply was not measured on the benches, so the 0.15 ns is itself an estimate.

## Negative controls

Run by hand once each:

- tests/test_coldstart.py on a scratch copy of model/ with the temperature term's sign reversed and the
  transconductor's gate changed from en and pul to en or pul: three tests failed
  (test_ring_temperature_slows_it, test_pump_duty_is_one_period_in_eight, test_pump_off_without_enable).
- regulator_not_recovered on a scratch tt file with recover_s 0.05 us, and again with band_step_mv 1e-4
  (pll_ctrl at 8bafd16): 0 failures in both, against 122 with the file's figures.
- band_change_while_locked on a scratch copy of tb_coldstart.sv that forces the band up by one after
  lock: 1 failure, against 0 in every run above.
- drift_holds reads 0 in every temperature and supply case above, where the loop cannot hold.
- The S4 cases at ff with the delay drifting 1.0 ns instead of 0.15 ns (vvp run by hand on the ff build): fire
  first rose with div 1.650 ns after ref and 1.700 ns before it, the two windows of the ff file. At tt and
  ss nothing fired within 1.0 ns of drift.

## What the model leaves out

- The divider's delay is 487 ps (tt) at every corner, because the parameter file has no key for it. The
  divider bench gives 672 ps at ss and 355 ps at ff.
- The sampler's timing offset (the sample is taken about 95 ps before ref's 50% point) and the buffers'
  delays are left out. They move the lock point and the PFD skew by a fraction of a nanosecond.
- The carry-over of 0.27 is estimated from the sspd note's capacitances and was not measured.
- The regulator's droop scales with the number of codes in the step. The review gives it for an 8-code
  step only.
- The band search reads the count through the real pll_ctrl, but the model has no noise or jitter, so
  count windows that end close to a divider edge always read the same way.
