# vco_ring noise sources

The jitter budget takes its noise sources from python/bauquad/ringnoise.py. The ring's own phase noise
is an estimate. It combines the impulse sensitivity function (ISF), taken from charge kicks in a transient,
with each device's drain noise from .noise at the bias points of one cycle. Every other source comes from
a .noise run of its block at its bias point, or from the netlist's capacitors and resistors. ngspice has
no periodic noise analysis, and its devices are silent in a transient, so every figure below is an
estimate from simulated sensitivities and device noise.

`sources(bench, band, vctrl, settled, params)` returns the source list in the budget's format (name,
path, freq_hz, psd, note, and gain_hz_per_v for vreg) and a record of the ISF, the kicks and the ring's
figures. benches/ring_noise.py runs it by hand and writes noise_sources.json and noise_info.json into its
work folder.

## Ring ISF from charge kicks

The ring runs on a held vreg with its loads, on the reduced top netlist that blocks.ring_run uses,
from the model bench's settled state at the 600 MHz point. A 12-cycle probe gives the period and the
time of a rising crossing of ck0 - ck180, which is phase 0 of the cycle. Three transients of 362 ns then
run side by side with trap, reltol 1e-4 and 200 steps a cycle:

- the reference run without kicks,
- 34 kicks into ck0,
- the same 34 kicks into ck90.

Each kick is a triangle of current from a bench source, 3% of a period wide, with 1 fC. The first 32 step
through the cycle in 32 phases, six cycles apart. The last two sit at phase 0 with 1 fC and 2 fC, for the
linearity check. The phase a kick leaves is read from the crossings of ck0 - ck180 (both edges) in the
two cycles before the next kick, against the same crossings of the reference run. A crossing that comes
earlier is a phase advance, so h > 0 means that charge into the node advances the ring. h(x) is that step
divided by the kick's charge, in rad/C.

The stages are identical and a quarter cycle apart, so ck0's ISF and the devices of one stage stand for
all four. The ck90 run checks this: its ISF must equal ck0's moved by a quarter cycle. In the ss run
below, reading the phase two cycles earlier (cycles 2 to 4 after each kick instead of 4 to 6) changed no
kick's step by more than 0.5% of the rms step, so the read window is settled.

## Device noise over the cycle

The devices whose channel ends on ck0 are read from the ring's netlist (the extracted one for the hand
run). In band 31 they are the main and feed-forward NMOS, the cross-coupled PMOS, the base tuned PMOS and
all five band fingers, nine devices. Their terminal voltages are taken from the reference run at 32 equal
steps of its last whole cycle. One deck holds every device on its own terminal sources, and a .control
list alters those sources to each bias point and runs .noise for each device, so the kit loads once for
all 288 runs. A unit CCVS on the current of the ck0 terminal's source is the bench probe. The default
sparse solver is used. Each spectrum (1 kHz to 100 MHz, 10 points a decade) is split into a white level,
from a fit of W + K/f, and the flicker remainder S - W.

The ring's phase spectrum, in rad^2/Hz single-sided, sums the devices of one stage and counts four stages:

- thermal: 4 sum <h(x)^2 S_white(x)> / (2 pi f)^2,
- flicker: 4 sum <h(x) sqrt(S_flicker(x, f))>^2 / (2 pi f)^2.

## Other sources

| Source | Path | How it is obtained |
|---|---|---|
| tuning converter | vctrl | .noise of the ring subcircuit with the ring nodes held at vreg/2, output on the gate node of the band's largest finger bank (tune4 in band 31), input-referred to vctrl. This counts that bank's switch fully, which is conservative. |
| regulator | vreg | .noise of vreg on the regulator, bias and filter with the ring's mean current as a DC load (loop.top_netlist with ring_current), referred to vdda; gain_hz_per_v is the model's ring_vreg_hz_per_v |
| samplers | detector | kT/C of the track sample on the hold node, of the transfer switch's charge share with vs, and of the equalizer, with both capacitances from an AC run of sspd and sscp at the held common mode. The transfer switch's noise is counted as frozen, although pul partly averages it. |
| transconductor | pump | .noise of sscp's output current into vctrl with pul high and both inputs at the held common mode, times the duty f_ref/f_ring; the 10 uA bias is a bench source as in the sscp bench, so the bias block's noise is not in it |
| filter resistor | resistor | 4kTR of the filter's R from the model bench, at the corner's temperature |
| reference | reference | 4kT x 50 ohm over the edge's own bandwidth 1/(2 x 150 ps), divided by the edge's slew and sampled at 75 MHz. The customer's own reference noise reaches the output by the same path. |

Not included: the gates' induced noise, the noise of the bias that feeds sscp, and the regulator's noise
with the ring's small-signal load in place of its DC current.

## Results at ss

Run: `build/venv/bin/python benches/ring_noise.py --corner ss --point build/model/ss` (cells
build/cells_extracted) at commit 67a9a69 with uncommitted changes. The point is the model bench's hand
run at ss on the same cells (band 31, vctrl 0.437 V, vreg 1.206 V). The ring and the tuning converter are
the extracted ring. The regulator, samplers and transconductor are schematic. The filter resistor takes
the model bench's R. The run took 250 s with up to three ngspice runs side by side.

| Check | Figure |
|---|---|
| Linearity at phase 0.004, h for 1 fC and 2 fC (rad/C) | 6.54e12 and 6.40e12, 2.2% apart (limit 10%) |
| Sign, h at the rising crossing of ck0 | positive |
| ck90's ISF against ck0's moved a quarter cycle (rms over rms) | 1.3% (limit 20%) |
| ISF peak, trough, rms and mean (rad/C) | 7.09e12 at phase 0.94, -5.19e12 at 0.41, 3.89e12, 1.03e12 |

| Source | Unit | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| ring thermal | rad^2/Hz | 1.82e-8 | 1.82e-10 | 1.82e-12 |
| ring flicker | rad^2/Hz | 1.29e-7 | 1.29e-10 | 1.29e-13 |
| tuning converter | V^2/Hz at vctrl | 2.16e-14 | 3.18e-15 | 1.34e-15 |
| regulator | V^2/Hz on vreg | 9.74e-15 | 7.78e-16 | 2.49e-19 |
| samplers | V^2/Hz held | 1.17e-14 | 1.17e-14 | 1.17e-14 |
| transconductor | A^2/Hz with duty | 1.02e-24 | 1.84e-25 | 1.01e-25 |
| filter resistor | V^2/Hz | 7.50e-17 | 7.50e-17 | 7.50e-17 |
| reference | s^2/Hz | 1.69e-36 | 1.69e-36 | 1.69e-36 |

The sampler figures come from hold 41.6 fF and vs 25.0 fF, 664 uV rms held. The free-running ring at
613.98 MHz gives L(1 MHz) = -98.08 dBc/Hz, of which -100.41 dBc/Hz is thermal, so the flicker corner of
the phase noise is near 0.7 MHz. The ring draws 2.200 mA from 1.206 V (2.653 mW). About a third of the
thermal part comes from the largest band finger and a quarter of the flicker part from the main NMOS.

The tuning converter's input noise is 454 nV/rtHz at 10 kHz, 56 nV/rtHz at 1 MHz and 37 nV/rtHz white.
This agrees with finding R15 of the design review (doc/design_review.rst), which gives 410, 52 and 33
nV/rtHz at ss. With Kvco of about 1 GHz/V, (Kvco/f)^2 S at 1 MHz is 3.2e-9 rad^2/Hz in free-running
terms. That is 10 dB above the ring's own phase noise (thermal and flicker) at that offset, so the tuning
path will dominate the budget until the split tuning of R15 is built.

## Figure of merit against the thermal limit

FoM = -L(df) + 20 log10(f0/df) - 10 log10(P / 1 mW) at df = 1 MHz, with P the ring's own power on vreg.
The bound is L >= 7.33 kT/P (f0/df)^2 from "Phase Noise and Jitter in CMOS Ring Oscillators" (Abidi). That
is 165.2 dB at 300 K, and 163.95 dB at 398.15 K (ss, 125 C). The estimate gives 151.93 dB from the thermal
part alone and 149.61 dB with flicker. It is 12 dB inside the bound. sources() stops with an error when
the thermal FoM is above the bound, because such an estimate must be wrong.

The tt and ff corners have not been run.
