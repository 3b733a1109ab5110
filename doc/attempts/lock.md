# lock attempts

Each attempt is one version of the lock bench, its runs and what they showed. Every figure is from
`signoff sim signoff/bauquad.toml lock --corner <corner>` on the schematic (ff and ss through copies of the
configuration under build/cfg/).

## Attempt 1 (commit 6614730)

The stricter verdict, the sampler fit on a stepped sweep, the integrating node started at vctrl and a
400 ns warm start of the regulator on the search deck.

| Figure | tt |
|---|---|
| lock_point_deg (fit) | -36.8 |
| phase_start_deg | 2.33 |
| step_residual_deg | -2.147 |
| move_deg | 0.038 |
| locked | 0 |

What it showed:
- The warm start on the search deck changed nothing. vreg held 1.2009 V at tt on that deck.
- The first edge was placed by the source's start, 75 ps before ref_in's crossing, so the run started
  16 degrees closer to the lock point than meant.
- The first pump pulses acted on the 0.61 V held difference left by the settling run. The phase swung
  12 degrees away, and the loop was still moving 2.5 degrees over the 16 cycles before the step.
- The fit's lock point was 6 degrees from where the loop settled (-42.9). Weighting the steep part of the
  ring gave -42.3 on the same sweep.

## Attempt 2 (commits afec35e and 08520ae)

Placement from ref_in's crossing, the fit weighted to the steep part, the samplers started with no held
difference, and the warm start moved to the whole deck at the trimmed vctrl with a second trim.

| Figure | tt | ss | ff |
|---|---|---|---|
| phase_start_deg | -15.06 | -32.25 | -19.83 |
| step_residual_deg | 0.294 | -107.3 | -15.336 |
| move_deg | 0.114 | 13.448 | 0.644 |
| locked | 1 | -47.63ED | 0 |

What it showed: tt locks. At ss the loop slips four cycles while vreg falls 6 mV over 2 us, and the
helper fires. At ff vreg still rises 3.7 mV over the first microsecond after the warm start, the
loop is still tracking it when the reference steps, and it ends with 0.64 degrees of ripple over 16 cycles.
The start lies 15 to 20 degrees from the settled phase, because the fit's lock point is 2 to 5 degrees off.
