# Measurements

The closed-loop figures (lock.locked, lock.ref_spur_dbc, lock.power_mw, lock.out_duty_pct) and the oscillator's frequency are computed from ngspice waveforms by python/bauquad/measure.py. The library takes numpy arrays in seconds, volts, amperes and hertz. It either returns a figure or raises MeasureError, and a bench that catches MeasureError must print nothing for that figure.

| Function | Returns |
|---|---|
| crossings(t, v, level, direction=+1) | times where v crosses level, rising (+1) or falling (-1) |
| frequency(t, v, level, t_start, t_stop) | frequency in Hz |
| phase_error_deg(ref_edges, t, v_diff, period) | ring phase error in degrees, one value per reference edge |
| lock_decision(phase_err_deg, freq_hz, target_hz, before_step, lock_point_deg, window=16, max_move_deg=0.25, max_residual_deg=1.0, freq_tol=1e-3, max_offset_deg=5.0) | dict with locked, move_deg, step_residual_deg, freq_error and offset_deg |
| step_response_deg(phase_err_deg, before_step, window=16) | phase error from the step on, less its settled mean before the step |
| model_error_pct(transistor, model, step_deg) | largest gap between two step responses in percent of the step |
| duty_pct(t, v, level, t_start, t_stop) | share of time above level over whole periods, in percent |
| ref_spur_dbc(t, v, f_ref, f_out, cycles=32, t_stop=None) | larger reference spur in dBc |
| power_mw(t, currents, volts, t_start, t_stop) | mean power drawn from the supplies in mW |

## Crossings and frequency

A sample is taken as high when it is at or above the level. A rising crossing lies between a low sample and the high sample after it, and its time is found by linear interpolation between the two. Rising and falling crossings therefore alternate, and a sample that sits exactly on the level gives one crossing, not two. The accuracy is that of the straight line between simulator points, so the deck's maximum time step must be short compared with the edge being timed.

The frequency is (n - 1) / (last - first) over the n rising crossings inside [t_start, t_stop], both ends included. At least three crossings are needed, and the window must lie inside the record. The level is normally mid-swing (vreg / 2 for a ring phase). No hysteresis is applied, so the signal must cross the level once per edge.

## Phase error

The ring's phase is read from v_diff = ck0 - ck180, whose rising zero crossing is the sub-sampling lock point. For each reference edge we take the rising crossing of v_diff nearest to it. The phase error is

    error = 360 * (t_edge - t_crossing) / period

wrapped to [-180, 180), where period is the ring's nominal period (1 / 600 MHz at the main ratio). It is positive when the ring leads, that is when its crossing comes before the reference edge. A crossing exactly half a period away reads -180.

An edge whose nearest crossing is more than one period away raises MeasureError, because the ring has stopped or the record is wrong. Every edge must also have one period of record on each side, otherwise a nearer crossing could lie outside the record.

## Lock

The closed loop runs with a reference that steps 25 ps (5.4 degrees at 600 MHz) later from edge before_step on. The loop is declared locked when all of these hold:

- The step has been corrected. The mean phase error over the last 16 reference cycles lies within 1 degree of its mean over the 16 cycles before the step (step_residual_deg).
- Over the last 16 phase errors the maximum minus the minimum is less than 0.25 degrees (move_deg).
- The mean of the given frequencies is within 0.1% of the target (600 MHz), inclusive.
- The circular mean of the last 16 phase errors lies within 5 degrees of lock_point_deg, the phase at which the sub-sampling detector balances its pump (offset_deg). A ring held in phase by the samplers' kick or by the helper settles elsewhere.

A free ring keeps the step, and one whose frequency error undoes the step by the end moves too far over the last 16 cycles. The move bound allows at most 1.6 degrees of drift between the two windows, about 97 cycles apart, so no free ring passes both tests.

The phase errors are taken about the circular mean of the 16 errors before the step, so a lock point near ±180 degrees does not read as moving. The returned freq_error is signed, (mean - target) / target. Fewer than 16 phase errors on either side of the step, or a lock point that is missing or not one finite number, raise MeasureError.

## Step response and model agreement

step_response_deg gives the phase error at each reference edge from the step on, less its mean over the 16 cycles before the step. It starts near +5.4 degrees and decays to zero in a loop that corrects the step. model_error_pct takes the transistor and model responses at the same edges and returns the largest absolute gap as a share of the step, in percent.

## Duty cycle

The duty cycle is measured between the first and last rising crossings of the level inside the window, so only whole periods count. It is the summed time from each rising crossing to the next falling one, divided by that span. The level is vdd / 2 for the buffer outputs. Fewer than two rising crossings raise MeasureError.

## Reference spur

The record is the last 32 reference cycles before t_stop (the end of the waveform by default), 426.7 ns at 75 MHz. It is resampled uniformly by linear interpolation at 128 points per output period, without a window, and transformed by an FFT. Because the record holds whole reference cycles, f_out lies on bin cycles * f_out / f_ref (256 at 600 MHz) and the spurs at f_out ± f_ref lie exactly 32 bins either side. The figure is the larger of the two spur magnitudes relative to the carrier, in dB.

- f_out must be a whole multiple of f_ref / cycles, within 1 ppm, which holds for 450, 525 and 600 MHz.
- The carrier bin must hold the largest tone above DC. An unlocked ring, whose energy has moved off f_out, raises MeasureError instead of giving a spur figure.
- The record must hold all 32 cycles before t_stop.

We use 128 points per period to avoid aliasing. The sidebands of the harmonics near the sample rate fold onto the spur bins. With 16 points per period this moved the spur of a phase-modulated clock with 50 ps edges by 4 dB, and by 17 dB for near-square edges. At 128 the result stays within 0.01 dB of the exact Fourier coefficient of the interpolated record.

For a carrier phase-modulated at f_ref with index beta, each first sideband is J1(beta) / J0(beta) of the carrier (-32.0 dBc for beta = 0.05). The tests use this as the known answer.

## Power

ngspice reports a voltage source's current as positive into its positive terminal, so a supply that delivers power shows a negative current. The power is

    P = sum over supplies of -V * mean(i)

in mW, where mean(i) is the trapezoidal integral of the current over [t_start, t_stop] divided by the window length. Window ends between samples are interpolated linearly. The supply voltages are single positive numbers. A supply whose mean power is negative raises MeasureError, because it almost always means a sign error in the deck, and so does a total of zero.

## Rejected input

Every function raises MeasureError on:

- empty arrays, NaN or infinite values, or arrays that are not one-dimensional
- time that is not strictly increasing (a repeated time point is rejected as well)
- waveforms whose length differs from the time array, or lists of currents and voltages of different lengths
- windows that are reversed, empty or reach outside the record
- too few crossings, phase errors or reference cycles for the measurement

The tests are in tests/test_measure.py and run with `build/venv/bin/python -m pytest -q tests/test_measure.py`.
