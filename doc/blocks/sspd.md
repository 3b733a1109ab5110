# sspd: sub-sampling phase detector

## Design

Each of the four ring phases drives one sampler cell (sspd_sampler). The cell has three CMOS
switches:

- a track switch onto a 29 fF cap_cmim, on while ref is low and opened by the rising edge of ref,
- a dummy switch onto its own 29 fF capacitor, on while ref is high, so the ring node sees the same
  load through the whole reference cycle,
- a transfer switch that joins the hold capacitor to the output while ref is high.

ck0 and ck180 drive vs_p and vs_n. ck90 and ck270 carry identical cells whose outputs are left
open, so the four phases are loaded alike. With the transfer stage, vs steps once per reference
cycle, at the rising edge of ref, and the transconductor never sees the ring's full swing.

An equalizer (XMEQN, XMEQP) shorts vs_p to vs_n while ref is low. Every transfer then starts from a
zero difference, so nothing of one hold carries over to the next, and the detector has no memory
of its own. The transfer keeps about three quarters of the sampled difference, because vs carries
about 10 fF of wire and the transconductor's gates against 31 fF on the hold node. That share is
part of the measured Kpd.

| Port | Use |
|---|---|
| vdd, vss | 1.2 V core supply, switch bulks |
| ref, refb | sampling clocks. Track while ref is low, hold from its rising edge |
| ck0, ck90, ck180, ck270 | ring phases, vss to vreg |
| vs_p, vs_n | held ck0 and ck180, to sscp, equalized while ref is low |

## Sizes

- Track and dummy switches are NMOS 2 um and PMOS 4 um at minimum length. At the ring's low
  crossing the NMOS carries most of the conduction.
- Hold and dummy capacitors are 4.4 um square (29 fF), three times the vs node, so that the
  equalized transfer keeps Kpd inside its limit. kT/C is about 0.4 mV on each side.
- Transfer switches are NMOS 0.5 um and PMOS 1 um, and the equalizer is the same size.
- Each ring phase is loaded by one hold capacitor through a switch and by two switch junctions,
  about 40 fF in all.

## Bench

benches/sspd.sp runs the detector on vco_ring itself, at vreg 1.2 V from a source through 2 ohm and
300 pF, each phase loaded by its qbuf, its sampler cell and 10 fF of wire, the qbuf outputs by a
kit clock inverter, and the transconductor on vs. The reference reaches the pulser through 50 ohm
with 150 ps edges, and the pulser makes ref, refb and pul from it and from the ring's ck90 through
its qbuf. For each band (600 MHz with N = 8 and 450 MHz with N = 6):

- A binary search over the band bits at vctrl 0.55 V picks the highest band at or below the target.
  The 450 MHz search takes the frequency of a trial that the 600 MHz search ran at the same step
  instead of running it again (two of five at tt).
- A pilot run sets the reference period to N measured ring periods, with the sampler's kicks in the
  ring, so that every reference edge meets the ring at the same phase.
- Four placed runs of five reference edges follow. Run 0 puts ref (its 50% point at the sampler) on
  the rising crossing of ck0 over ck180, run 1 on the falling crossing, and runs 2 and 3 10 ps
  either side of the predicted zero of the held difference.

| Figure | Meaning |
|---|---|
| kpd_v_per_rad | held difference against ring phase between runs 2 and 3, at the lock point |
| offset_mv, offset_deg | held difference with ref on the rising crossing, and the ring phase by which the lock point lies after it |
| dc_offset_mv | mean of the held differences at the rising and falling crossings, which is zero for a sampler without a true offset |
| carry_pct | share of the previous hold left in the next one |
| cm_v | common mode of vs during pul at the lock point |
| droop_mv | largest change of the held difference from pul to the end of the hold |
| placement_deg | largest distance of a placed edge from its crossing |

Every figure is read at the fifth edge, after the ring's phase has settled under the sampler's
kicks. The 450 MHz figures carry the suffix _450.

Every run uses signoff's reltol of 1e-4 and a 20 ps step limit. The gain is a difference of two held
values 20 ps apart, and at reltol 1e-3 it moved by 6 to 9% (doc/failures/sspd-bench-solver-settings.md),
while the rule for a looser tolerance allows 1% of the limit.

The step limit was 10 ps before commit 89610e2. At tt (`signoff sim signoff/bauquad.toml sspd --corner tt`,
extracted ring) the rows read:

| Figure | 10 ps (5e32513) | 20 ps (89610e2) | Limit |
|---|---|---|---|
| kpd_v_per_rad | 1.2800 | 1.2176 | 0.9 to 1.5 |
| kpd_450_v_per_rad | 1.7858 | 1.7956 | 0.9 to 1.5 |
| droop_mv, droop_450_mv | 0.0904, 0.1274 | 0.0890, 0.1304 | at most 5 |
| carry_pct | 0.00020 | 0.00023 | at most 5 |

The bench then took 388 s of CPU against 492 s for the deck of 5e32513, run by hand side by side on the
same machine, which is still over the 3.5 core-minutes that CI allows it.

## Results

From `signoff sim signoff/bauquad.toml sspd --corner <corner>`, schematic with estimated wire loads,
on the ring at vreg 1.2 V and vctrl 0.55 V.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| band (600 MHz), frequency | 13, 592.9 MHz | 23, 592.6 MHz | 6, 573.4 MHz | |
| kpd_v_per_rad | 1.369 | 1.100 | 1.075 | 0.9 to 1.5 |
| offset_mv | -271 | -324 | -109 | |
| offset_deg | 11.3 | 16.9 | 5.8 | |
| dc_offset_mv | -1.3 | -5.1 | 2.3 | |
| carry_pct | 0.0001 | 0.0001 | 0.0005 | at most 5 |
| cm_v | 0.210 | 0.367 | 0.138 | |
| droop_mv | 1.18 | 1.20 | 0.38 | at most 5 |
| placement_deg | 0.3 | 1.8 | 0.9 | |
| band (450 MHz), frequency | 6, 431.9 MHz | 13, 439.5 MHz | 2, 435.2 MHz | |
| kpd_450_v_per_rad | 1.216 | 1.482 | 0.779 (missed) | 0.9 to 1.5 |
| offset_450_mv | -182 | -280 | -105 | |
| offset_450_deg | 8.6 | 10.8 | 7.7 | |
| dc_offset_450_mv | 1.5 | -2.9 | 3.6 | |
| carry_450_pct | 0.0000 | 0.0000 | 0.0001 | |
| cm_450_v | 0.146 | 0.277 | 0.097 | |
| droop_450_mv | 0.76 | 1.69 | 0.30 | at most 5 |
| placement_450_deg | 3.9 | 2.3 | 5.6 | |

The 450 MHz gain at ff is under its limit. The ring's lowest bands swing least, and the equalized
transfer keeps only three quarters of the sample. It is listed in signoff/pending.

## Crossings

`signoff sim benches/crossings.toml sspd --corner ss_cold,ff_hot -j 2` on the extracted ring and the sampler
of commit 227f1e1 (the bench's band search at vctrl 0.55 V, as at the corners) gave the figures below.

| Figure | ss_cold | ff_hot | Limit |
|---|---|---|---|
| band (600 MHz), frequency | 29, 599.5 MHz | 31, 543.7 MHz | |
| kpd_v_per_rad | 1.086 | 0.696 | 0.9 to 1.5 |
| carry_pct | 0.0004 | 0.0010 | at most 5 |
| droop_mv | 14.31 | 0.34 | at most 5 |
| band (450 MHz), frequency | 17, 448.0 MHz | 22, 449.0 MHz | |
| kpd_450_v_per_rad | 0.713 | 1.020 | 0.9 to 1.5 |
| droop_450_mv | 9.02 | 0.10 | at most 5 |

- At ss_cold the hold droops 14.3 mV in the 600 MHz band and 9.0 mV in the 450 MHz band, against 5 mV, and
  the 450 MHz gain falls to 0.71 V/rad. Both are listed in signoff/pending (corner_crossings).
- At ff_hot band 31 reaches only 543.7 MHz at vctrl 0.55 V, so the bench's 600 MHz figures were taken at
  that frequency. The ring reaches 600 MHz there only below the middle of the window, which is the missing
  band margin of design review R16. The gain of 0.70 V/rad is at 543.7 MHz.

## The offset at ff

The lock bench's placement sweep at ff read held differences from -0.16 to +0.90 V. On this bench the
sampler has no true offset at any corner: the mean of the held differences at the rising and falling
crossings is within 5 mV of zero. The first-cut sampler did carry about 31% of each hold into the next
at ff (see doc/attempts/sspd.md), which lags and compresses a held difference read during a phase
sweep. The equalizer removes it (carry_pct above). What remains is the timing offset in offset_deg,
which only moves the lock point.

## Notes

- The offset is a timing offset common to both sides, not a charge error. The switches open when ref
  has risen only about 0.2 V, and the hold node lags the ring by Ron C1. The loop locks with the ref
  edge that many degrees after the crossing, which the pulser's margin must allow.
- Negative control, run once by hand: the first-cut sampler (no equalizer, 20 fF) on the same bench
  (600 MHz band, tt) gave carry_pct 42.2, so sampler_carry fails without the equalizer.
- The ring's phase at the reference edge moves by up to 8 degrees over the first edges of a run,
  from the sampler's own kicks, and settles by the fifth edge.
