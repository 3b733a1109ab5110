Design review findings
======================

The plan was reviewed twice before the first circuits, and the first cut was reviewed once more. Each
finding below had a failing case worked by hand from the requirements, the plan or the landed netlists. The
table gives the fix, its status, and the test or run that covers it. Rows of the project's own configuration
are named as they appear in signoff/bauquad.toml, and every row or part that is not met or not built is on
the pending list (signoff/pending) with its figure.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - R1
     - A 20 kHz reference filter that starts with enable leaves vreg at 0.36 V after 3 us at ss, so every band
       counts zero. vreg ramping into a filtered preset leaves vpreset 0.16 to 0.22 V high.
     - high
     - The regulator's reference filter is bypassed while fast is high (1 us after enable), and the preset
       divider inside lpf follows vreg without a filter. Fixed.
     - Row ldo_settle (bench ldo_start, every corner). The model's cold start at every corner (lock_time,
       bench model) and the logic bench's start-up cases (logic_bench).
   * - R2
     - With the dead zone on, the helper parks the loop at the window's edge, and the sub-sampling pump
       balances it 32 degrees off while the counts read exact.
     - high
     - The helper locks with its dead zone off, the dead zone and the sub-sampling pump are enabled together,
       the window is specified on the ref to div skew, and passing pulses are reported on fire. Fixed.
     - Rows helper_window_lead and helper_window_lag (bench pfd_dz, every corner). The logic bench's case
       with fire pulses in the lock window (logic_bench). A model run handing over from 1.2 ns of skew is
       not built (pending, model_handover).
   * - R3
     - Band search windows of 32 cycles resolve 18.75 MHz against bands 21.6 MHz apart, so a band that tops
       out 1.2% short is kept.
     - high
     - The last two search steps count over 128 cycles, the helper's lock is checked by an exact 128-cycle
       count, and the band steps toward the error up to three times. Fixed in pll_ctrl.
     - The logic bench's case with the chosen band 1.5% short (logic_bench). The model's cold start from
       8 reference phases for each divide ratio (lock_time).
   * - R4
     - With the reference gone, the PFD holds dn and the helper moves vctrl 0.2 V before detection.
     - medium
     - Both pumps are disabled within four divider cycles of the last reference edge, from the divider
       clock's domain. Fixed in pll_ctrl.
     - The logic bench's stopped-reference case (logic_bench): pumps off at the 4th divider edge, lost_ref
       at the 16th, vctrl moves 26.4 mV in the model.
   * - R5
     - The design figure was the crossover, and the loop gain followed N, so the bandwidth left its range.
     - high
     - Bandwidth is the closed-loop -3 dB frequency. The pump pulse lasts one ring period (duty 1/N).
     - Rows bandwidth_min, bandwidth_max and phase_margin (bench model, N = 6, 7 and 8, both ends of the
       window, every corner).
   * - R6
     - The lock bench could not finish inside signoff's run limit.
     - medium
     - The closed loop runs a fixed 2.5 us from 20 degrees. The lock bench's minutes stay 90 (pending,
       lock_bench_time).
     - The time of each bench and of the whole CI run, in the README.
   * - R7
     - The supply-jitter chain needs -29.7 dB of regulator rejection at 5 MHz, not -26.5 dB.
     - medium
     - The regulator is designed for -33 dB at 5 MHz with at least 300 pF on vreg. Fixed.
     - Row ldo_rejection (bench ldo_psrr, every corner). Row supply_jitter (bench model, every corner).
       `make sweep-supply` (doc/supply_sweep.md) from 10 kHz to 10 MHz, which finds -20 dB at ss and up
       to 134 ps peak-to-peak between 0.5 and 2 MHz (pending, supply_sweep_midband).
   * - R8
     - A 50 ps step clipped the transconductor, so the model comparison saw a nonlinear response.
     - medium
     - A degenerated transconductor linear within 10% up to 0.25 V, and a 25 ps step. Fixed.
     - Rows sscp_linear and sscp_linear_450 (bench sscp, on the ring). Row model_agreement (bench lock).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - S1
     - The band is fixed after start-up, but vreg followed vdda and temperature moves the ring, so a slow
       drift can carry it out of its band's window while it is locked.
     - high
     - See R13. vreg no longer follows vdda, and each band's window covers the ring's drift over
       temperature on the vco bench. The model's drift runs on the measured parameters are still open
       (pending, review_rail_drift).
     - Rows vreg_line, drift_cover_up and drift_cover_down. The model's drift runs (model/coldstart.py
       --drift).
   * - S2
     - With up and dn swapped at dzpump in the top netlist, every block bench passes and the helper never
       acts in a transistor run.
     - high
     - The lock bench runs the helper alone each way with the dead zone off, and lock.locked needs the
       right sign in both. Fixed.
     - Rows lock_typical and lock_corners (figures helper_lead_mv and helper_lag_mv).
   * - S3
     - The drawn ring is never checked or simulated from its extracted netlist.
     - high
     - The ring and its band switches are drawn by layout/vco_ring.py (make layout) and pass DRC and LVS
       (71 devices and 12 ports) in signoff/vco_ring.toml, whose ring bench runs Magic's extraction.
       signoff/bauquad.toml gives vco_ring its layout and simulates the extracted ring, with each drawn
       transistor's fingers joined, in the vco, quad, model and lock benches. Fixed. The negative
       control, a via from every band switch's tune jumper to vreg, reads 90.0 MHz at ss (fault_layout).
     - signoff/vco_ring.toml (drc, lvs, pex, row ring_fmax, fault fault_layout). The vco, quad, model
       and lock benches of signoff/bauquad.toml on the extracted ring.
   * - S4
     - At 450 MHz the nearest sub-sampling lock point can lie 1.11 ns from the helper's rest point, leaving
       little of a 1.3 ns window for drift of the ref to div delay.
     - medium
     - The window is at least 1.65 ns at every corner. The model's 450 MHz run at the worst phase holds with
       the delay drifting 0.15 ns, an estimate not yet measured over temperature (pending,
       review_dead_zone_450).
     - Rows helper_window_lead and helper_window_lag. The model's 450 MHz drift run
       (model/coldstart.py --drift).

Review of the first cut
-----------------------

A reading of the landed netlists, benches and lock records against the plan, with its cases checked against
the benches' own figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - R9
     - The loop gain was 1.1 to 2.1 times the plan's, and Kvco's slope changed 2.5 times across the window,
       so the bandwidth reached about 8 MHz at ff.
     - high
     - The ring tunes through a voltage-to-current converter (slope within 1.28 to 1.38 times across the
       window). Its wide windows raise Kvco to -0.9 to -1.8 GHz/V, so the loop was rescaled from the measured
       gains: filter 3 kohm, 160 pF and 6 pF, helper pump 20 uA, transconductor 2.65 uS (output mirrors at
       an eighth). Open: the model's bandwidth and margin rows are on the pending list with their figures, because Kvco still spreads 2 to 3.3 times across the window between the bands that give one frequency. The plan's Kvco calibration is the next step.
     - Row tuning_linear (bench vco). Rows bandwidth_min, bandwidth_max and phase_margin (bench model).
       The closed loop at every corner (lock_corners).
   * - R10
     - The ring swings from 0.03 to 0.9 V with opposite phases crossing at 0.19 V, while the buffers,
       samplers and transconductor were benched on ideal squares and at 0.6 V. out0's duty was 23.4% in the
       closed loop.
     - high
     - qbuf has an AC-coupled, self-biased input. The sampler has an equalizer and the transconductor a PMOS
       input pair for 0.1 to 0.5 V of common mode. qbuf, sspd and sscp are benched on the ring in the 450 and
       600 MHz bands. Fixed at tt and ff: the closed loop's outputs read 51.4% (tt) and 48.4% (ff). At ss they read 55.3%, just over, and qbuf_duty reads 56.4% at the ss_cold crossing (pending).
     - Rows qbuf_duty (bench qbuf, on the ring), qbuf_duty_loop (bench lock), ring_high, ring_low and
       ring_cross (bench vco), sampler_gain, sampler_carry, sscp_gm and sscp_linear with their 450 MHz rows.
   * - R11
     - The lock verdict passed a free ring within 23 ppm of 600 MHz, and read a run that slipped a cycle and
       kept moving as locked.
     - high
     - lock.locked needs the 25 ps step corrected within 1 degree and less than 0.25 degrees of move over
       the last 16 cycles. Runs start from the settled state with the filter's integrating node at vctrl.
       Fixed. With the sub-sampling pump held off, the first cut's tt deck reads locked = 0 (doc/lock.md).
       On the extracted ring the same control read locked = 1, because the samplers' kick held the ring
       17 degrees from the detector's lock point (doc/failures/loop-negative-control-kick.md), so locked
       now also needs the settled phase within 5 degrees of that lock point, and the control then reads
       locked = 0. The figures at each corner on the extracted ring are in the README (pending,
       lock_corners).
     - Rows lock_typical and lock_corners (bench lock).
   * - R12
     - A band change moves the ring's current by up to 40%, and the search counts while vreg recovers.
     - medium
     - Open. On the extracted ring vreg droops 22.5 to 24.2 mV after an 8-code step and is back within 1 mV
       after 1200 to 1327 ns, against 200 ns (`signoff sim signoff/bauquad.toml ldo_band_step` on commit
       ab11b89). The tail follows the gate network's pole-zero pair. pll_ctrl waits 200 ns (one constant,
       SETTLE_CYCLES), and the model's cold start counts the misses as assertions (pending).
     - Row ldo_band_step (bench ldo_band_step). The model's regulator-recovery assertion in the cold start.
   * - R13
     - Temperature moves the ring by 27% against +6.8 and -5.2% of tuning in a band, and vreg followed vdda.
     - high
     - vref comes from a bandgap in the bias block (vreg within 0.62% over vdda 1.425 to 1.575 V, +0.17 mV/C),
       and each band's window covers the ring's drift over temperature from any lock point the search can
       choose (at least 29.6% up and 44.5% down at ff). The band never changes while locked (pll_ctrl).
       The drift runs of the model on the repaired blocks' measured parameters are open (pending, review_rail_drift).
     - Rows vreg_line, drift_cover_up and drift_cover_down. The model's drift runs.
   * - R14
     - At 0.3 mA the regulator overshoots to 1.46 V during fast start, and en and fast drive thick-oxide gates
       from vdd.
     - medium
     - Level shifters take en and fast into the vdda domain, and the fast start's kick is limited.
       A comparator on fb shuts the pass gate once vreg passes its level by about 20 mV (the overshoot
       catcher, doc/blocks/ldo.md). Fixed: vreg peaks at 1.301, 1.303 and 1.316 V (tt, ss, ff) with the
       extracted ring as the load, in `signoff sim signoff/bauquad.toml vreg_peak` on commit ab11b89.
     - Row vreg_peak (bench vreg_peak, light and full load).

Review of the drawn ring and the rescaled loop
----------------------------------------------

A reading of the netlists, benches, model and logic on the extracted ring, by hand calculation, with one
.noise run of the tuning converter. Every finding below is open: the fixes change the ring's tuning, the
loop's gain and the model, and each row that covers one is on the pending list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - R15
     - At ss the loop sees Kvco of -0.83 to -2.15 GHz/V through the tuning converter, whose input-referred
       noise (33 nV/rtHz white, 52 nV/rtHz at 1 MHz) and the filter's 3 kohm put integrated jitter far
       over 10 ps.
     - high
     - Open. The tuning is split into a fine path of small, nearly constant gain and a slow centering
       path on the band fingers, and the jitter budget counts each path as a source of its own. The
       budget is built (doc/jitter.md) and confirms the case: 27.17 ps at ss, 25.74 ps of it from the
       converter. The split is not built (pending, jitter_rms and review_two_path).
     - Row jitter_rms at ss (bench model, each source printed). The tuning rows on the extracted ring.
   * - R16
     - Kpd (0.56 to 1.79 V/rad) times gm (2.3 to 3.3 uS) spans four to one across corners and bands, and
       the model uses the 600 MHz Kpd for every ratio. The ss step falls to 0.83 of the step at the first
       edge where the model's falls to 0.96.
     - high
     - Open. The model measures Kpd, gm per pulse and Kvco in each ratio's own band, and pll_ctrl
       calibrates the loop's gain after the band search (pending, bandwidth_min, bandwidth_max,
       model_agreement and review_gain_calibration).
     - Rows bandwidth_min, bandwidth_max and phase_margin at every corner, ratio and window end.
   * - R17
     - The overshoot catcher trips about 18 mV above vreg, and the search's downward band steps overshoot by
       about as much as an upward step droops.
     - medium
     - Open. The catcher must act only during fast start and shortly after, and the band-step bench must
       take the steps 16 to 24, 24 to 16 and 16 to 8 (pending, ldo_band_step and review_catcher_steps).
     - Row ldo_band_step with steps up and down at every corner. The model's regulator assertions.
   * - R18
     - The model takes the dead zone, the PFD's reset and the regulator's settling, droop and recovery from
       typed tables, so a slip in pfd, dzpump or ldo moves none of its figures.
     - medium
     - Open. The model bench must measure each of them at the corner from short decks (pending,
       review_typed_model).
     - The model bench's printed parameters, and a circuit fault aimed at one of those blocks. The
       fault_circuit of today is aimed at the filter's preset divider (row preset_level), because no
       model row moves with pfd, dzpump or ldo until the model measures them.
   * - R19
     - The cycle after a sampler edge adds about 1.9 degrees to the quadrature error, and the same kick
       makes the ring drift 5 to 6 degrees a reference period at the lock point.
     - medium
     - Open. A smaller hold with the transfer ratio kept, the kick balanced across the four phases, and
       525 MHz benched beside 450 and 600 MHz (pending, quad_error_mismatch and review_sampler_kick).
     - Rows quad_error_mismatch and quad_error_corners at 450, 525 and 600 MHz.

Review of the two-path plan
---------------------------

A reading of the plan for the split tuning and the calibrated loop, by hand calculation. None of it is built
yet (pending, review_two_path).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - T1
     - The centering integrator adds a zero at its unity gain times Kc/Kf, which lands on the filter's
       zero and leaves 22 to 34 degrees of margin hot after a cold calibration.
     - high
     - Open. The zero sits at or below 3 kHz at the largest Kc/Kf, and the model holds the third
       integrator.
     - Rows phase_margin and bandwidth with the centering path in the model, at both temperature ends.
   * - T2
     - The calibration's first count was taken on the search's last trial band, which is the chosen band
       or the one above.
     - high
     - Open. Both counts are taken on the chosen band.
     - A logic bench case whose last search step clears bit 0.
   * - T3
     - The preset drove vctrl through up to 10 kohm, so the count could neither settle nor resolve Kvco
       in 2 us.
     - high
     - Open. vctrl and the filter's integrating node are preset together from 1 kohm or less, at both
       window ends, the prescaler's edges are counted, and the transconductor gets a 3-bit trim.
     - The logic bench's calibration cases and the model's printed spread after the trim.
   * - T4
     - An honest count through 10 kohm takes 21 to 28 us from reset.
     - high
     - Open. With T3's preset and 64 cycles at each end the calibration takes 2.6 us, 18.1 us in all.
     - Row lock_time in the model's cold starts.
   * - T5
     - A floating centering node drifts out of every recovery path during a long loss of reference at
       125 C.
     - medium
     - Open. The node returns to its preset on loss of reference, and the sequence restarts from the
       search.
     - The logic bench's loss-of-reference case and a model run with a long outage at 125 C.

Review of the flow, the jitter budget, the supply sweep and the datasheet
-------------------------------------------------------------------------

A reading of the landed flow, jitter budget, supply sweep, faults and datasheet, with their figures
recomputed from the project's own tables.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - R20
     - The supply sweep's deviation over its fitted vreg ripple gives 227 to 341 MHz/V, while the model
       bench's ring_vreg_hz_per_v reads 646 to 762 MHz/V, so one of the two decks is wrong.
     - medium
     - Open. vctrl's and vreg's amplitude and phase are to be fitted in the ripple runs and the ring's
       supply gain measured on the same deck with the live filter (pending, review_supply_gain).
     - One supply gain, printed by the model bench, that the sweep's rows reproduce within 10%.
   * - R21
     - div_clk was timed at 8 ns from 1000 MHz into N = 8 only, while the ring runs faster at ff with
       vctrl low and N can be 6.
     - medium
     - Fixed. With vctrl at ground, which the helper's pump reaches, the extracted ring on the regulator
       runs 1480.4 MHz at ff in band 31 (1203.8 MHz at tt). The divider bench counts N = 6, 7 and 8 at
       1000 MHz at every corner and at 1500 MHz at tt and ff. div_clk is timed at 4 ns with a 1.333 ns
       high phase (two ring cycles of 1500 MHz into N = 6), ABC_CLOCK_PERIOD_IN_PS is 4000, and the Gray
       buses are bounded by set_max_delay -ignore_clock_latency 4.0 in place of the clock groups. At ss
       the ring stops swinging in band 31 with vctrl at ground, so the divider gets no clock there
       (pending, divider_clock_ss).
     - Rows divide_6_1000, divide_7_1000, divide_6_top, divide_7_top, divide_8_top, logic_setup_slack and
       logic_hold_slack (doc/blocks/prescaler.md, doc/blocks/pll_ctrl.md).
   * - R22
     - The quasi-static rows of the supply sweep below 500 kHz read 0.06 to 0.08 of the 500 kHz
       transient, and nothing between 100 and 500 kHz is run.
     - medium
     - Open (pending, supply_sweep_low).
     - The recorded sweep, its plot and the pending row supply_sweep_low.
   * - R23
     - The datasheet's phase-noise plot came from a hand run other than the run the datasheet names, and
       the logic slacks stood in the tt column.
     - low
     - Fixed. tools/datasheet.py draws the plot from the named run's own noise budget, names the run and
       its total, refuses a missing or garbled budget or a total beyond the rounding of jitter_rms, and
       puts the logic slacks in a column of their own (doc/failures/datasheet-phase-noise-run.md).
     - tests/test_datasheet.py, with budgets larger and smaller than the row, missing and garbled.

Review of the CI budget and the two-run lock
--------------------------------------------

A reading of the plan's CI budget and of the lock bench's two-run method against the lock records.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - C1
     - The closed loops took 1,283 to 1,515 s for 3.3 us, so no corner is over 30 minutes and the
       specification's two runs may not replace the whole loop.
     - high
     - Taken. The whole loop on transistors stays the verdict at every corner, shortened to 1.0 us before
       the step and 0.7 us after, with the bench measuring only its own point for the model. The two runs
       are not built. The shortened loop locks at tt and misses at ss and ff (doc/lock.md), and the bench
       is still over its share (pending, lock_corners and lock_bench_time).
     - Rows lock_typical, lock_corners and model_agreement; the loop's times in doc/lock.md and
       doc/ci_time.md.
   * - C2
     - A behavioural ring without the samplers' kick and with the wrong crossing slope would pass the ff
       loop that fails on transistors.
     - high
     - Not built, because the two runs are not used (C1).
     - None until the two runs are needed.
   * - C3
     - A transistor run started from a behavioural state is not in lock, and ten edges leave no baseline.
     - high
     - Not built, because the two runs are not used (C1).
     - None until the two runs are needed.
   * - C4
     - The shares left nothing for the open work.
     - medium
     - Taken. doc/ci_time.md keeps 30 core-minutes of reserve by name.
     - doc/ci_time.md and the measured run in the README.
   * - C5
     - The solver rule was judged against printed digits.
     - medium
     - Taken. Each bench that runs at reltol 1e-3 says in its comment which figures moved by how much
       against 1e-4 at one corner, and sspd, the quadrature runs and the model's transconductor deck keep
       1e-4 because theirs moved by more than 1% of a limit. The vco and quad benches run the ring on the
       regulator, with the vreg-forced figures on a source.
     - The benches' comments and doc/ci_time.md.
