# qbuf attempts

Each attempt lists the circuit, its duty figures on the ring and what it showed. Bench figures are schematic
runs of `signoff sim signoff/bauquad.toml qbuf --corner <corner>`. Figures marked scratch come from copies of
the bench deck at a fixed band (the band the bench's search picked at that corner), run by hand for 60 ns.
Every attempt keeps the coupling capacitor (cap_cmim 6u x 6u) and the ports, and attempts 1, 2 and 4 keep the
out and aux drivers of the first cut.

## Attempt 1

Self-biased input stage with NMOS 2u and PMOS 0.5u, fed back from mid through a transmission gate of 0.15u / 4u
devices. The bench still found its operating point before each transient.

| Band | tt | ss | ff |
|---|---|---|---|
| 600 MHz | 52.50 | no figure | 49.86 |
| 450 MHz | 49.84 | no figure | 47.81 |

At ss the operating point failed on the second step of the band search, with this buffer as with the first
cut, so the bench moved to uic (doc/failures/qbuf-bench-operating-point.md). A first uic version left the
filter's capacitors discharged and ran the ring fast, and its ss figures are discarded. The corners differed
by the ring's shape rather than by the buffer: the crossing of ck0 and ck180 sat at 0.28 V at ss and at 0.08 V
at ff (450 MHz).

## Attempt 2

NMOS 1.5u, to lower the duty at ss, and the bench with uic and its filter nodes set.

| Band | tt | ss | ff |
|---|---|---|---|
| 600 MHz | not run | 55.49 | not run |
| 450 MHz | not run | 52.03 | 46.99 (scratch) |

The ss 600 MHz band missed by 0.5%. A scratch run with NMOS 2u and PMOS 1u gave 43.33% at ff in the 450 MHz
band, so the ratio is a strong knob but it moves both ends together. The spread of 8.5% between ss at 600 MHz
and ff at 450 MHz left about 0.7% of margin for any centring.

## Attempt 3

An integrating loop in place of the self-bias: out through an rppd of 0.5u / 50u into a cap_cmim of 450 to
600 fF, compared with vdd/2 from an rppd divider by a five-transistor OTA, whose output was held on a
cap_cmim and fed the input stage's gate through a transmission gate. Its DC gain would make the duty
independent of the ring's shape. Scratch runs only.

- With 1u / 1u pair devices and 216 fF on the OTA output, the loop ran a limit cycle of about 55 ns at ff in
  the 450 MHz band.
- With 0.5u / 4u pair devices in weak inversion, a long-channel tail and 730 fF, it was stable, but started
  from the buffers' DC state the duty rose from 38.7% at 20 ns to 48.9% at 150 ns (ff, 450 MHz). With 340 fF
  at ss in the 600 MHz band it rose from 37.7% to 45.4% over the same time. The OTA slews at its tail current
  while the duty error is large.

It was set aside because it had not settled after 150 ns, and a bench that waits for it would take three
times as long. It remains the way to remove the shape dependence.

## Attempt 4

Attempt 2's circuit with the input stage re-centred between the two ends. NMOS 1.25u gave 54.80% (ss, 600 MHz)
and 46.47% (ff, 450 MHz) in scratch runs, and NMOS 1.1u gave 54.34% and 46.10%, which we kept. On the bench
it read 54.36% and 46.10% at those corners. With 2 fF of estimated plate and wire load then added on the gate,
the bench gives:

| Band | tt | ss | ff |
|---|---|---|---|
| 600 MHz | 50.49 | 54.35 | 48.01 |
| 450 MHz | 47.97 | 50.90 | 46.03 |

qbuf_duty is met at every corner in both bands, with 0.65% of margin at ss (600 MHz) and 1.0% at ff
(450 MHz).

## Attempt 5

Longer devices against the buffers' mismatch, searched in the quad attempts (attempt 6), with the bench on the
extracted ring. The input stage is NMOS 6.6u and PMOS 3u at 0.26u, the out driver 4u and 8u and the aux driver
2u and 4u, both at 0.26u. Attempt 4's sizes with only the devices made longer read up to 69.09% at ss, because
the drivers' gates slowed mid's rise (failure note "qbuf duty with the larger drivers"). With three times the
input stage's current at the same ratio, `signoff sim signoff/bauquad.toml qbuf --corner tt,ss,ff -j 3` gives:

| Band | tt | ss | ff |
|---|---|---|---|
| 600 MHz | 51.06 | 53.42 | 49.04 |
| 450 MHz | 49.02 | 51.76 | 47.54 |

qbuf_duty is met at every corner in both bands, with 1.58% of margin at ss (600 MHz) and 2.46% at ff
(450 MHz). The first cut on the same extracted ring read 54.26% and 46.21% there.

Attempt 8 of the quad attempts then moved the input stage to 0.39u at the same current (NMOS 9.9u, PMOS 4.5u),
with a cap_cmim of 8u x 8u and a feedback gate of 0.15u / 2u (commit 5faa254). The same command reads 48.97% to
54.20%, with 0.80% of margin at ss (600 MHz) and 3.97% at ff (450 MHz).
