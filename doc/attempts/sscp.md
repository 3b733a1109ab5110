# sscp attempts

Each attempt lists the circuit, the figures it gave and what it showed. Hand runs are the ring-driven
bench (benches/sscp.sp) on the 600 MHz band alone, run with ngspice on the corner's models outside
signoff at its default reltol, schematic.

## Attempt 1: the first cut on the ring

The first-cut pump had an NMOS pair with split 5 uA tails and 86 kohm between the sources, benched at
a 0.6 V common mode (gm 9.53, 8.02 and 11.08 uS at tt, ss and ff, linear to the end of its sweep).
On the ring the sampler holds at 0.15 to 0.21 V, below the NMOS pair's threshold.

Hand run of the first-cut pump on the ring-driven bench at tt, 600 MHz band (band 12), held common
mode 0.187 V:

| Figure | tt | Limit |
|---|---|---|
| gm_us | 2.81 | 7.5 to 12.5 |
| linear_v | 0.025 | at least 0.25 |
| spread_pct | 4.7 | at most 20 |
| gm_pulse_us | 3.72 | |

The pair is nearly off at the ring's crossing, so gm and the linear range missed (see the failure note
on the common mode).

## Attempt 2: PMOS pair folded into NMOS sinks, mirrors 1 um long

A PMOS pair in its own wells, split 5 uA tails, the same 86 kohm, folded into 10 uA NMOS sinks with
low-voltage cascode loads. Hand run at tt, 600 MHz band (band 13, held common mode 0.19 V):

| Figure | tt | Limit |
|---|---|---|
| gm_us | 8.81 | 7.5 to 12.5 |
| linear_v | 0.375 | at least 0.25 |
| gm_pulse_us | 4.02 | |

The DC gm met its row, but the charge per pul gave only 4 uS. The held difference now steps from zero
at every rising edge of ref (the sampler's equalizer), and the mirrors, 1 um long with about 45 fF on
each gate node, did not settle within the quarter ring period before pul. The spread figure of this
run (96%) was a bench fault: its vctrl staircase started before the copy had left the clipped state of
the input staircase, so the bench now runs the vctrl staircase first, after 20 ns.

## Attempt 3: mirrors 0.5 um long

The PMOS and NMOS mirror devices were shortened to 0.5 um at the same W/L, which quarters their gate
area. Hand run at tt, 600 MHz band:

| Figure | tt | Limit |
|---|---|---|
| gm_us | 9.23 | 7.5 to 12.5 |
| linear_v | 0.4 (end of sweep) | at least 0.25 |
| spread_pct | 3.4 | at most 20 |
| cm_v | 0.190 | |
| gm_pulse_us | 9.10 | |

The charge per pul now matches the DC gm. From signoff at the three corners (600 MHz band), gm_us is
9.22, 7.87 and 10.73, linear_v 0.4, 0.4 and 0.325, and spread_pct 3.4, 6.1 and 1.8 at tt, ss and ff.
The 450 MHz figures are in the block note.
