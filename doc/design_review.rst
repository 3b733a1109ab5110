Design review findings
======================

The plan was reviewed twice before the first circuits. Each finding below had a failing case worked by hand
from the requirements and the plan. The table gives the fix and the test or run that covers it. Rows of the
project's own configuration are named as they appear in signoff/bauquad.toml. A finding whose cover is not
built yet names the part of the project that will carry it, and that part is on the pending list
(signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 20 kHz reference filter that starts with enable leaves vreg at 0.36 V after 3 us at ss, so every band
       counts zero. vreg ramping into a filtered preset leaves vpreset 0.16 to 0.22 V high.
     - high
     - The regulator's reference divider is always powered and its filter is bypassed while fast is high
       (1 us after enable). The preset divider inside lpf follows vreg without a filter.
     - Row ldo_settle (bench ldo_start, every corner). Model cold start and the logic's start-up case:
       pending (model, logic).
   * - R2
     - With the dead zone on, the helper parks the loop at the window's edge, and the sub-sampling pump
       balances it 32 degrees off while the counts read exact.
     - high
     - The helper locks with its dead zone off. The dead zone and the sub-sampling pump are enabled together.
       The window is specified on the ref to div skew, PFD reset included, 1.3 to 3 ns each side, and passing
       pulses are reported on fire.
     - Rows helper_window_lead and helper_window_lag (bench pfd_dz, every corner). Handover from 1.2 ns of
       skew in the model and the logic's fire case: pending (model, logic).
   * - R3
     - Band search windows of 32 cycles resolve 18.75 MHz against bands 21.6 MHz apart, so a band that tops
       out 1.2% short is kept.
     - high
     - The last two search steps count over 128 cycles, the helper's lock is checked by an exact 128-cycle
       count, and the band steps toward the error up to three times.
     - Pending (logic bench case with a band 1.5% short, model cold start from 8 reference phases).
   * - R4
     - With the reference gone, the PFD holds dn and the helper moves vctrl 0.2 V before detection.
     - medium
     - Both pumps are disabled within four divider cycles of the last reference edge.
     - Pending (logic bench case, vctrl moves less than 50 mV in the model).
   * - R5
     - The design figure was the crossover, and the loop gain followed N, so the bandwidth left its range.
     - high
     - Bandwidth is the closed-loop -3 dB frequency. The pump pulse lasts one ring period (duty 1/N).
     - Pending (model rows bandwidth_min, bandwidth_max and phase_margin at 450, 525 and 600 MHz).
   * - R6
     - The lock bench could not finish inside signoff's run limit.
     - medium
     - The closed loop runs a fixed 2.5 us from 20 degrees, the lock bench's minutes are set to 40.
     - The time of each bench and of the whole CI run, recorded in the README. The lock bench takes 8
       minutes on the development machine and about 45 on CI's stock ngspice, so its minutes are 90 and the
       overrun is pending (lock_bench_time).
   * - R7
     - The supply-jitter chain needs -29.7 dB of regulator rejection at 5 MHz, not -26.5 dB.
     - medium
     - The regulator is designed for -33 dB at 5 MHz with at least 300 pF on vreg.
     - Row ldo_rejection (bench ldo_psrr, every corner). Row supply_jitter: pending (model).
   * - R8
     - A 50 ps step clipped the transconductor, so the model comparison saw a nonlinear response.
     - medium
     - A degenerated transconductor linear within 10% up to 0.25 V, and a 25 ps step.
     - Row sscp_linear (bench sscp, every corner). Row model_agreement: pending (model).

Second review
-------------

A second reading of the plan brought four more cases. Each was checked with the shortest run that shows it,
or is carried by the part that will show it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The band is fixed after start-up, but vreg follows vdda (0.8 vdda) and the ring gains about 725 MHz/V
       from vreg. A slow drift of vdda from 1.425 to 1.575 V, or of temperature, can carry the ring out of
       its band's tuning window while it is locked.
     - high
     - Open. At tt the 600 MHz band reaches +6.8% and -5.2% before vctrl leaves the window, which covers
       vdda from 1.430 to 1.554 V and about -5 to 68 C (vco bench and hand runs). The whole range needs a
       regulator reference that does not follow vdda, or a retune while locked; both change the plan.
     - Pending (model runs that lock at one extreme and drift to the other).
   * - S2
     - With up and dn swapped at dzpump in the top netlist, every block bench passes and the closed loop
       starts inside the dead zone, so the helper never acts in a transistor run.
     - high
     - The lock bench runs the top netlist twice more with the dead zone off and the reference moved 3 ns
       each way. lock.locked needs vctrl to fall when ref leads and rise when it lags.
     - Row lock_typical (bench lock, figures helper_lead_mv and helper_lag_mv).
   * - S3
     - The drawn ring is never checked or simulated from its extracted netlist, so a missing band-switch
       connection or unequal wiring on ck90 would pass every row.
     - high
     - A configuration of kind analog for the drawn ring and band switches, and the extracted ring in the
       vco, quad, model and lock benches.
     - Pending (the drawn ring).
   * - S4
     - At 450 MHz the nearest sub-sampling lock point can lie 1.11 ns from the helper's rest point, so a
       silent window of 1.3 ns leaves 0.19 ns for drift of the ref to div delay after lock.
     - medium
     - The window is at least 1.65 ns at every corner (pfd_dz bench). The ref path moves 233 to 313 ps and
       the ck to div path 650 to 879 ps from tt to ss (pulser, qbuf and divider benches), so the worst
       drift is under 0.2 ns even across process. The minimum window must stay above 1.11 ns plus the
       helper's offset plus the measured drift.
     - Rows helper_window_lead and helper_window_lag. The drift of temperature and supply after a
       worst-phase lock at 450 MHz: pending (model).
