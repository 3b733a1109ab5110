# sspd: sub-sampling phase detector

## Design

Each of the four ring phases drives one sampler cell (sspd_sampler). The cell has three CMOS
switches:

- a track switch onto a 20 fF cap_cmim, on while ref is low and opened by the rising edge of ref,
- a dummy switch onto its own 20 fF capacitor, on while ref is high, so the ring node sees the same
  load through the whole reference cycle,
- a transfer switch that joins the hold capacitor to the output while ref is high.

ck0 and ck180 drive vs_p and vs_n. ck90 and ck270 carry identical cells whose outputs are left
open, so the four phases are loaded alike. The transfer switch is what the plan did not have. With
a single stage, vs would follow the ring's full swing for half of every reference period, and the
transconductor would have to recover from that within the quarter ring period before pul. With
the transfer stage, vs only steps once per reference cycle, at the rising edge of ref.

Because the held charge is shared with the vs node, part of the previous sample remains after each
transfer. The vs node holds about 8 fF of wire plus the transconductor's gates against 22 fF on
the hold node, so we estimate that roughly a quarter to a third of the previous value carries over.
This is a first-order discrete-time pole, and the loop model must include it. It was not measured
directly.

| Port | Use |
|---|---|
| vdd, vss | 1.2 V core supply, switch bulks |
| ref, refb | sampling clocks. Track while ref is low, hold from its rising edge |
| ck0, ck90, ck180, ck270 | ring phases, vss to vreg |
| vs_p, vs_n | held ck0 and ck180, to sscp |

## Sizes

- Track and dummy switches are NMOS 2 um and PMOS 4 um at minimum length, about 2 kohm near
  mid-rail, where both devices are only just on.
- Hold and dummy capacitors are 3.6 um square (20 fF). kT/C is then about 0.45 mV on each side,
  well inside the sampler share of the jitter budget.
- Transfer switches are NMOS 0.5 um and PMOS 1 um, because only the small step between samples
  passes through them.
- Each ring phase is loaded by one hold capacitor through a switch and by two switch junctions,
  about 30 fF in all. Each of ref and refb drives about 26 um of gate width across the four cells.

## Results

From `make bench BLOCK=sspd CORNER=<corner>`, schematic, with trapezoidal ring-like phases
through 3 kohm, the placeholder qbuf on each phase and sscp as the load.

| Figure | tt | ss | ff |
|---|---|---|---|
| kpd_v_per_rad | 1.27 | 1.31 | 1.28 |
| offset_mv | -301 | -371 | -238 |
| droop_mv | 0.031 | 0.038 | 0.034 |

kpd_v_per_rad is the slope at the lock point, where the held difference is zero. offset_mv is the
held difference with the 50% point of ref on the ring's ck0 over ck180 crossing. droop_mv is the
largest change of the held difference, averaged over one ring period, from the pul window to the
end of the hold.

## Notes

- The offset is not a charge-injection error between the two sides. It is a timing offset common
  to both. The switches open when ref has risen only about 0.2 V, and the hold node lags the ring
  by Ron C1, about 40 ps. Together the sample is taken about 95 ps (20 degrees) before the 50% point
  of ref at tt, about 120 ps at ss and 80 ps at ff (estimated from offset_mv and the slope there).
  The loop locks with the ref edge that much after the crossing, so ck90 rises about 65 to 75
  degrees after ref, which still suits the pulser.
- The bench phases are trapezoids through resistors. The real ring's edges will set Kpd, so the
  figure must be measured again once vco_ring is in.
