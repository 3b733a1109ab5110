# Jitter budget

The integrated jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in
a transient, so the budget combines simulated sensitivities with device noise. The ring's own phase noise
comes from its impulse sensitivity function (18 charge kicks in one transient on the extracted ring) and
each device's drain noise from .noise at 32 bias points of one cycle (doc/blocks/vco_ring_noise.md). Every
other source is a .noise run of its block at its bias point, or the netlist's resistor. No noiseless
transient is reported as random jitter.

The model bench runs the budget at ss, where the row is judged, at the 600 MHz point that it finds for
N = 8. python/bauquad/ringnoise.py measures the sources, and python/bauquad/jitter.py shapes each one by
its own transfer, integrates it from 10 kHz to 37.5 MHz, and adds the sources as uncorrelated. The loop is
the model's linear loop (python/bauquad/loopmodel.py) with the corner's measured Kpd, gm, filter and Kvco.
The budget is taken at both ends of the tuning window, and the worse end is printed.

## Transfers

Phase is in radians of the 600 MHz ring, and densities are single-sided. E is the loop's error transfer,
H its closed-loop transfer, Z the filter's impedance, Kvco in Hz/V and s = 2 pi j f.

| Source | Where it enters | Transfer to the output phase |
|---|---|---|
| ring thermal, ring flicker | the free-running ring's phase | \|E\|^2 |
| tuning converter | vctrl, input-referred | (Kvco/f)^2 \|E\|^2 |
| regulator | vreg, with the ring's gain from vreg (vctrl follows, because the filter returns to vreg) | (Kvreg/f)^2 \|E\|^2 |
| transconductor | the pump current, averaged over its duty of 1/N | \|Z 2 pi Kvco/s E\|^2 |
| samplers | the held difference (kT/C, white at 2 sigma^2/f_ref) | \|H\|^2 / Kpd^2 |
| filter resistor | in series with C1 | \|C1/(C1+C2)/(1 + s tau) 2 pi Kvco/s E\|^2 |
| reference | the reference edges' timing | (2 pi f_ring)^2 \|H\|^2 |

The reference term is the benches' 50 ohm source with 150 ps edges. The customer's own reference noise
reaches the output through the same transfer, which is N^2 |H|^2 in terms of the reference's phase.

## Result at ss

Run: `python3 benches/model.py --corner ss --measure-only --workdir build/model_j --cells
build/cells_extracted` on commit 67a9a69 with this budget added (uncommitted then). The ring is the
extracted ring, the regulator, samplers and transconductor are schematic, and the loop is the model. The
600 MHz point is band 31 at vctrl 0.437 V (613 MHz on the bench), with Kvco -871 and -1014 MHz/V at the
window's two ends and a loop bandwidth of 1.06 and 1.22 MHz. The noise runs took 193 s.

| Source | Jitter, 10 kHz to 37.5 MHz (ps rms) | Plan (ps rms) |
|---|---|---|
| ring thermal | 5.46 | 4 (ring, thermal and flicker) |
| ring flicker | 5.38 | |
| tuning converter | 25.74 | 2 (fine path and filter resistor) |
| filter resistor | 3.27 | |
| regulator | 2.28 | 3 (regulator and bias) |
| transconductor | 0.91 | 1 (samplers and transconductor) |
| samplers | 0.05 | |
| reference | 0.002 | |
| total | 27.17 | 5.7; the row is 10 |

The free-running ring reads L(1 MHz) = -98.1 dBc/Hz at 2.65 mW, a figure of merit of 149.6 dB against the
thermal limit for rings of 164.0 dB at 125 C (from L >= 7.33 kT/P (f0/df)^2, "Phase Noise and Jitter in
CMOS Ring Oscillators", section on the minimum phase noise). The estimate sits 12 dB inside the limit, as
a practical ring should, so the ISF and the device noise are not off by a large factor.

The whole `bash .ci/run` on a clean clone of commit 0596e07 ran the same budget in signoff's model bench at ss
and printed jitter_rms_ps = 27.267 (tuning converter 25.836, ring 5.472 thermal and 5.406 flicker, filter
resistor 3.278, regulator 2.292, transconductor 0.912, samplers 0.050). It is 0.4% above the hand run, whose
header and cells are built by the hand bench rather than by signoff; the difference was not traced. The noise
runs took 359 s there.

The bench now kicks the ring at 16 phases three cycles apart, where the runs above used 32 phases six
cycles apart, and its ring runs leave out the bias, whose outputs drive nothing while vreg is held. On
commit cf2e6d9, `signoff sim signoff/bauquad.toml model --corner ss` (extracted ring, schematic blocks)
printed jitter_rms_ps = 27.182 (ring 5.365 thermal and 5.318 flicker, tuning converter 25.788), against
27.267 from the same command on 5e32513, with L(1 MHz) = -98.23 dBc/Hz against -98.08. The noise runs
took 125 s against 385 s there. Read again from the 5e32513 runs, reading each kick's phase one to three
cycles after it instead of four to six moved jitter_rms_ps by 0.012 ps, so the ring has settled a cycle
after a kick.

![Phase noise by source at ss](plots/phase_noise_ss.png)

doc/plots/phase_noise_ss.png is drawn by `make datasheet` from the noise budget of the run that the datasheet names.

## What it means

The tuning converter sets the total, as design review R15 predicted from one .noise run. Its input noise at
vctrl (454 nV/rtHz at 10 kHz, 37 nV/rtHz white) meets a Kvco near 1 GHz/V, because every band finger is
tuned through it, and the loop's bandwidth at ss is only about 1.1 MHz, so the error transfer passes most of
it. Without the converter the total would still be 8.7 ps, with the ring itself at 7.7 ps and the filter
resistor over its share. Both fall with the split tuning of R15 (a fine input of about -200 MHz/V and a
centering path filtered below 1 kHz) and with the calibrated loop gain of R16, which raises the bandwidth at
ss toward 2.7 MHz. jitter_rms stays on the pending list until then, with this run as its first recorded
figure (doc/attempts/jitter.md).

## Left out

- The gates' induced noise and the noise of the bias that feeds the transconductor.
- The regulator's noise is taken with the ring's mean current as its DC load, not the ring's small-signal
  load.
- The tuning converter's source is read at the gate of the largest band finger bank, which counts that
  bank's switch fully and overstates it slightly.
- The buffers (qbuf) are not in the budget yet; the plan gives them 1 ps.
- The budget runs at ss only. tt and ff are not estimated, because the noise runs take minutes and the
  model's fault reruns the bench at every corner.
