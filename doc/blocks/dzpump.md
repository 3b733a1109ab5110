# dzpump

The helper pump is a current-steering pump of about 40 uA each way, with a dead zone that is switched in by dz. Each PFD pulse starts an RC timer, and with dz high the pump only follows the part of the pulse that outlasts the timer. The same timers drive fire.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | core supply and ground |
| up | input | from pfd, sinks current from vctrl (ring speeds up) |
| dn | input | from pfd, sources current into vctrl (ring slows down) |
| en | input | active high, low holds both pumps off |
| dz | input | active high, enables the dead zone |
| ib | bias | 10 uA from bias, sunk into a diode-connected NMOS here |
| vctrl | output | to the loop filter |
| fire | output | high while a pulse is past the dead zone with dz high |

## Pump

The 10 uA at ib goes into an NMOS diode (w=8u l=2u). A 4x copy (w=32u l=2u) is the sink. A 1x copy feeds a PMOS diode (w=15u l=1u), and the source is a 3.7x copy of that (w=56u l=1u), trimmed so that it matches the sink. The long NMOS is needed against DIBL. At l=1u a DC check moved the sink by 22% between vctrl 0.3 and 0.8 V. Neither current source can be cascoded, because the PMOS has only 0.34 V at vctrl 0.8 V and ss.

Each current source is steered by a pair of minimum-length switches, either to vctrl or to a diode-connected dump device that holds the source's drain near the middle of the tuning window (0.58 V for the sink, 0.55 V for the source). The sources therefore never collapse, and little charge is shared when a switch turns on. Both pumps run all the time into the dumps, so the block draws about 100 uA from vdd besides ib (the two pump currents and the 10 uA PMOS diode leg).

## Dead zone

Each of up and dn drives an rppd resistor (w=0.5u l=22.5u, 11.7 kOhm) into a cap_cmim of 216 fF through two inverters. The timer node is cleared by an NMOS as soon as the pulse ends. The timer output rises when the node crosses the threshold of a kit inverter, about 2.6 ns into the pulse at tt. With dz high, a pump switch only closes while both its PFD output and its timer output are high.

At a skew s with ref leading, up lasts s plus the reset pulse and dn lasts the reset pulse alone. dn never outlasts its timer, and up does so once s plus the reset pulse exceeds the timer. The silent window is therefore the timer less the reset pulse. We made the timer from rppd and cap_cmim because they move by about 10% each over the passive corners and do not follow the transistor corner. A longer reset pulse at ss takes back part of the slower timer there.

With dz low the timer outputs are ignored and the pump follows up and dn directly, down to the reset pulse. At zero skew both pumps are on for the reset pulse, and a scratch run at tt left -2 fC per cycle from the mismatch of the two currents and of their switching.

## fire

fire is the OR of the two timer outputs, gated by dz. A timer output stays high until the timer is cleared after its pulse, so fire leads the pump. In a scratch run at tt (before the 2 fF wire loads were added) fire first pulsed at 2.00 ns of ref lead, 0.2 ns wide, and the pump first passed 5 fC at 2.10 ns. fire does not depend on en. A skew right at the timer's threshold can still give a runt on fire, so pll_ctrl must catch fire asynchronously and synchronize it.

## Results

The bench `benches/pfd_dz.sp` runs pfd and dzpump together. ref and div are 75 MHz square waves with 100 ps edges through an sg13g2_inv_1 and an sg13g2_inv_2 each. ib comes from a PMOS mirror like the bias block's output. vctrl is held at 0.55 V through a 0 V source, which measures the charge, and up, dn, ref, div and fire carry 5 fF of wire each. Every figure is taken in the second reference cycle of a 34 ns run, so each run starts from the same state. A run that stops early or in which up or dn does not swing rail to rail voids the whole deck, and then nothing is printed.

We call the pump silent when the net charge into vctrl is under 5 fC per cycle. The window is searched from 1 ns in steps of 0.5 ns, then of 0.1 and 0.05 ns from the last silent skew, and a skew at or above one found not silent is not run again. This reads the same windows as the earlier steps of 0.25 and 0.05 ns from 0 ns (2.2 and 2.25 ns at tt, `signoff sim signoff/bauquad.toml pfd_dz --corner tt` on top of commit 5e32513) with 16 runs instead of 30.

| Figure | Meaning | tt | ss | ff |
|---|---|---|---|---|
| window_lead_ns | largest ref lead that is silent, dz high | 2.10 | 2.65 | 1.65 |
| window_lag_ns | largest div lead that is silent, dz high | 2.20 | 2.75 | 1.70 |
| ipump_ua | mean of sink and source current at 0.55 V, dz low | 43.7 | 42.2 | 46.1 |
| ipump_up_ua | sink current at 0.55 V | 43.1 | 42.1 | 44.6 |
| ipump_dn_ua | source current at 0.55 V | 44.3 | 42.4 | 47.6 |
| spread_pct | largest change of either current over vctrl 0.3 to 0.8 V, against 0.55 V | 10.4 | 7.6 | 13.1 |
| up_charge_fc | net charge per cycle for 4 ns of ref lead, dz low | -175.5 | -173.7 | -177.2 |
| dn_charge_fc | net charge per cycle for 4 ns of div lead, dz low | 174.6 | 164.5 | 190.1 |

Runs: `make bench BLOCK=pfd CORNER=tt`, `CORNER=ss` and `CORNER=ff`, schematic (`BLOCK=dzpump` runs the same deck). The currents are averaged from 2 to 5 ns into a 6 ns pulse, where only one pump is on.

The same deck was run at two crossings of the corners (`make crossings BLOCK=pfd`, benches/crossings.toml), schematic:

| Crossing | window_lead_ns | window_lag_ns | reset_ps | spread_pct |
|---|---|---|---|---|
| ss transistors, bcs passives, -40 C, 1.14 V | 1.90 | 2.00 | 725.5 | 8.0 |
| ff transistors, wcs passives, 125 C, 1.14 V | 2.50 | 2.60 | 486.0 | 9.1 |

## Open points

- The pump current is 41 to 48 uA over corners rather than 40 uA, because the mirrors copy with a different drain voltage from their diodes. The loop model should take ipump_ua from the bench.
- The window is 0.05 to 0.1 ns wider with div leading than with ref leading.
- The bench has no limit rows yet for these figures.

## Window at 450 MHz

At 450 MHz the nearest sub-sampling lock point can lie half a ring period (1.11 ns) from the helper's rest
point. The silent window must therefore stay above 1.11 ns plus the helper's own offset plus the drift of the
ref to div delay after lock, on each side and at every corner. The smallest window measured here is 1.65 ns
(ff), and the drift of the two paths from tt to ss is about 0.15 ns (pulser, qbuf and divider benches). The
check by drifting temperature and supply after a worst-phase lock at 450 MHz belongs to the model and is on the
pending list.

## Rescaled for the ring's wide band windows

The pump's mirrors copy twice the 10 uA diode instead of four times (XMNS 16 um, XMPS 28 um), because the
ring's Kvco rose by about ten times with its wide band windows and the filter's R fell to 3 kohm. Figures from
the whole signoff run (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| window_lead_ns, window_lag_ns | 2.20, 2.25 | 2.70, 2.80 | 1.85, 1.80 |
| reset_ps | 527.5 | 746.5 | 381.0 |
| ipump_ua | 22.0 | 21.2 | 23.1 |
| spread_pct | 10.4 | 8.2 | 12.3 |
| up_charge_fc, dn_charge_fc | -87.9, 88.0 | -87.7, 82.2 | -88.2, 96.4 |

The tables above are the first cut's at 40 uA.
