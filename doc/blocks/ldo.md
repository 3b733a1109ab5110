# ldo

The regulator supplies the ring at vreg = vref/0.75, 1.2 V for the bias block's vref of 0.9 V. An sg13_hv_pmos pass device is driven by a five-transistor sg13_hv OTA (NMOS pair, PMOS mirror load from vdda, tail mirrored from ib). vref enters through a 13 kHz filter (1.33 Mohm and 9 pF), which a transmission gate bypasses while fast is high. The feedback divider sets fb = 0.75 vreg and draws 100 uA, which is also the minimum load. When en is low, the tail is cut and a PMOS pulls the pass gate to vdda.

Because vref comes from the bias block, vreg no longer follows vdda. Its temperature coefficient is that of vref, about +0.17 mV/C at vreg, which works against the ring's slowing with temperature.

The output capacitor is 1.2 nF, four times the minimum, because the impedance at vreg sets the rejection at 5 MHz. The pass gate carries 60 pF to vdda, so the gate follows the rail at 5 MHz, and a series branch of 1.5 kohm and 345 pF to vdda. The gate is the dominant pole. The branch puts a zero near 300 kHz, which restores the phase at light load, where the output pole falls to about 40 kHz. Every capacitor on the gate is returned to vdda, like the OTA's load.

## Level shifters

en and fast come from the vdd domain, but they switch thick-oxide PMOS gates whose sources sit at vdda. At vdda 1.575 V and vdd 1.14 V a vdd-level high leaves 0.435 V of gate drive on such a PMOS, so each input drives an sg13_hv_nmos against a weak sg13_hv_pmos pull-up, followed by two vdda inverters. The pull-up of en is sized for about 2 uA while en is high, and that of fast for about 30 uA during fast only, so that fast_h falls within a few nanoseconds of fast. These currents are hand estimates and were not measured on their own. en_h and enb_h, fast_h and fastb_h swing from vss to vdda and drive the tail switch, the pass gate pull-up, the bypass and the kick.

## Start-up

While fast is high, a replica of the pass device (0.8 of its width) is connected as a diode from vdda to the slow node cz, and about 0.8 mA is drawn from cz through a 600 ohm resistor. cz falls from vdda to the replica's level in about 0.3 us, and the pass device then charges vreg. The OTA adds or removes about 150 mV on the gate through the 1.5 kohm resistor, so it regulates during fast as well. During fast a second copy of XM4, three times its width, adds pull-up on the gate, so the gate closes quickly when vreg passes its level. When fast falls, the switches open within a few nanoseconds and the OTA trims what is left. The replica's source is pulled to vss while fast is low, so it carries no current in operation.

The kick alone lets vreg overshoot at light load, because vreg is still charging at several volts a microsecond when it passes its level, and the gate network closes the pass device only after some 0.2 us. An overshoot catcher ends this. It is a comparator on fb and ref with its own 10 uA tail and a 1.5 to 1 PMOS mirror, so its output cd stays at vdda until vreg is some 15 to 25 mV above its level (a hand estimate over the corners). cd then turns on XMCU, a PMOS from vdda to pg, and the pass device closes within tens of nanoseconds. In regulation cd sits at vdda and XMCU carries no current. The catcher is active with en, so it also acts on any later overshoot, for example after a step down in the ring's current. Its pull-up is limited on purpose. A stronger one holds pg at vdda long enough for XRZ to overcharge cz, and vreg then undershoots (doc/failures/ldo-catcher-undershoot.md).

The bias block is enabled with the regulator in the benches. vref is within 2% of its level about 1 us after en, so the bypassed filter follows it during fast and holds the right level when fast falls (doc/failures/ldo-bypass-body-effect.md, doc/failures/bias-reference-slew.md).

## Sizes

| Device | Size | Reason |
|---|---|---|
| XMP (pass) | w=6000u l=1u | saturated at the 0.225 V drop left at vdda 1.425 V |
| XCO | cap_cmim 900u x 900u, 1.2 nF | impedance at vreg for the 5 MHz rejection |
| XCD | cap_cmim 200u x 200u, 60 pF | holds the gate to vdda at 5 MHz |
| XRZ, XCZ | rppd 1.5 kohm, cap_cmim 480u x 480u (345 pF) | zero near 300 kHz for light-load margin |
| XM1, XM2 | sg13_hv_nmos w=100u l=1u | weak inversion under a 0.9 V common mode |
| XM3, XM4 | sg13_hv_pmos w=40u l=1u | mirror load from vdda |
| XM5 | sg13_hv_nmos w=200u l=2u | 100 uA tail, ten times ib |
| XMSE, XMSS | w=120u l=1u, w=40u | slew boost on the gate during fast |
| XMREP, XRK | w=4800u l=1u, rppd 600 ohm | start-up replica and its load, aimed at about 1 mA |
| XMC1, XMC2 | sg13_hv_nmos w=20u l=1u | catcher pair, weak inversion like XM1 and XM2 |
| XMCT | sg13_hv_nmos w=20u l=2u | catcher tail, 10 uA, a copy of XM0 |
| XMC3, XMC4 | sg13_hv_pmos w=10u and w=15u l=1u | the 1.5 to 1 mirror sets the catcher's offset |
| XMCU | sg13_hv_pmos w=30u l=0.45u | catcher pull-up on pg, the compromise between peak and undershoot |
| XR6 to XR9 | rppd w=1u l=11.4u, 3 kohm each | fb = 0.75 vreg, 100 uA bleed |
| XRF, XCF | rppd w=0.5u l=2560u (1.33 Mohm), cap_cmim 77u x 77u (9 pF) | 13 kHz reference filter. XCF is large against the pair's Cgd from pg, and the 12 kohm source of vref charges it within fast |
| XMBY, XMBN | sg13_hv_pmos w=20u in its own well at vref, sg13_hv_nmos w=10u | bypass of XRF while fast is high |
| XIBN, XIBP | w=1u | drive XMBY's gate between vss and vref, so it stays quiet while off |
| XLEN, XLEP | w=2u, w=0.5u l=8u | en level shifter |
| XLFN, XLFP | w=4u, w=1u l=1u | fast level shifter |

The capacitors total about 1.6 nF of cap_cmim (1.1 mm2).

## Stability

The OTA, gate network, pass device and output capacitor are those of attempt 2 in doc/attempts/ldo.md, whose scratch AC runs (loop broken at fb, ideal 10 uA ib, resistive loads) gave at least 49 degrees from 0.3 to 3 mA at every corner. They were not rerun with the new reference path, which sits outside the loop, nor with the w=6000u pass device. The overshoot catcher is off in regulation and was not included in any AC run. When it is active it closes a second, fast loop on pg, which the transient benches below exercise only at start-up.

## Results

Every bench uses the real bias and the real ring as load, with vctrl through 10 kohm. The rows are in signoff/bauquad.toml. The figures below are transistor simulations of the schematic regulator and bias with the extracted ring (build/extracted/vco_ring_joined.spice from `make layout extract`), run on the netlist of attempt 4 in doc/attempts/ldo.md. Attempt 3's figures, with the schematic ring and estimated wire loads, are kept in the second table.

- ldo_start starts the regulator from en with fast high for 1 us (band 16, vctrl 0.55 V). settle_us runs from en crossing vdd/2 to the last time vreg leaves a 2% band around its mean over the last 100 ns of a 3 us run.
- ldo_psrr starts from the operating point with en high and fast low, with the ring's phases set apart, starts the ripple at 0.3 us and reads the 5 MHz component of vreg over ten ripple cycles from 0.5 us with a Hann window.
- vreg_line takes the operating point with en high and fast low, sweeps vdda from 1.425 to 1.575 V at the corner, and gives the worst distance of vreg from 1.2 V (line_err_pct). It then repeats the operating point at -40 and 125 C at the corner's process and supplies (vreg_cold_v, vreg_hot_v), and prints the power of regulator and bias besides the ring (overhead_mw). The ring rests balanced in the operating point, where it draws about the mean current of the running ring (2.35 mA at tt against about 2.5 mA running).
- vreg_peak starts the regulator as ldo_start twice, with the ring in band 0 at vctrl 0.8 V (its lightest load) and in band 24, and gives the highest vreg from t = 0 to 2 us (peak_v).
- ldo_band_step starts from the operating point with the ring's phases set apart, lets the ring run 1 us, then switches band3 through two kit inverters, so the code goes from 16 to 24. recovery_ns is the time from the step until a 2 ns average of vreg last leaves a 1 mV band around its level over the last 100 ns of the 2.5 us run.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| settle_us | 1.615 | 1.813 | 1.680 | at most 2 | `signoff sim signoff/bauquad.toml ldo_start --corner <corner>` |
| psrr_db | -41.83 | -41.26 | -38.23 | at most -33 | `signoff sim signoff/bauquad.toml ldo_psrr --corner <corner>` |
| line_err_pct | 0.28 | 0.60 | 0.57 | at most 3 | `signoff sim signoff/bauquad.toml vreg_line --corner <corner>` |
| vreg over vdda (V) | 1.1966 to 1.1970 | 1.2065 to 1.2072 | 1.1932 to 1.1934 | | same |
| vreg_cold_v, vreg_hot_v | 1.1878, 1.2156 | 1.1816, 1.2072 | 1.1932, 1.2242 | 1.164 to 1.236 | same |
| overhead_mw | 0.478 | 0.462 | 0.522 | about 0.5 | same |
| peak_v (lightest ring, full ring) | 1.3011, 1.2919 | 1.3034, 1.2889 | 1.3157, 1.3067 | at most 1.32 | `signoff sim signoff/bauquad.toml vreg_peak --corner <corner>` |
| recovery_ns (droop_mv) | 1271 (22.5) | 1327 (24.2) | 1200 (23.2) | at most 200 | `signoff sim signoff/bauquad.toml ldo_band_step --corner <corner>` |

The ring's current printed by vreg_peak at 1.9 to 2 us is 0.27, 0.23 and 0.28 mA (lightest band, tt, ss, ff) and 0.42, 0.53 and 0.52 mA (band 24). At ss attempt 3 read 0.38 and 0.68 mA on the same bench (run on commit ca77c13). The lower figures most likely come from vreg still being below its level at 2 us, as in the scratch runs of attempt 4, but the bench's waveform was not inspected.

Attempt 3 (schematic ring with estimated wire loads, before the catcher):

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| settle_us | 1.35 | 1.40 | 1.09 | at most 2 | `signoff sim signoff/bauquad.toml ldo_start --corner <corner>` |
| psrr_db | -37.4 | -36.1 | -33.9 | at most -33 | `signoff sim signoff/bauquad.toml ldo_psrr --corner <corner>` |
| line_err_pct | 0.33 | 0.55 | 0.62 | at most 3 | `signoff sim signoff/bauquad.toml vreg_line --corner <corner>` |
| vreg over vdda (V) | 1.1961 to 1.1963 | 1.2060 to 1.2066 | 1.1925 to 1.1927 | | same |
| vreg_cold_v, vreg_hot_v | 1.1872, 1.2150 | 1.1810, 1.2066 | 1.1925, 1.2234 | 1.164 to 1.236 | same |
| overhead_mw | 0.464 | 0.447 | 0.508 | about 0.5 | same |
| peak_v (lightest ring, full ring) | 1.305 (0.62 mA), 1.203 (3.0 mA) | not run | not run | at most 1.32 | `signoff sim signoff/bauquad.toml vreg_peak --corner <corner>` |
| recovery_ns | 1337 | not run | not run | at most 200 | `signoff sim signoff/bauquad.toml ldo_band_step --corner <corner>` |

The temperature coefficient of vreg at tt is (1.2150 - 1.1872)/165 C = +0.17 mV/C, against the 0.35 mV/C allowed. vreg moves by less than 0.6 mV over the whole vdda range at every corner, because vref follows neither rail.

## Bench run times

The four transient benches use reltol 1e-3 and a 100 ps step limit. At tt each figure moved by less than 1% of its row's limit against reltol 1e-4 on the same deck: settle_us 1.6168 against 1.6171 us (1e-4 with a 50 ps limit, read over the same 3 us), psrr_db -41.849 against -41.796 dB, peak_v 1.30105 against 1.30105 V, recovery_ns 1269.65 against 1271.02 ns. A 200 ps step limit moved psrr_db to -39.37 dB, so the limit stays at 100 ps. ldo_psrr no longer starts the regulator from en, which saves 2 us of simulated time, and ldo_start runs for 3 us instead of 3.5 us (settle_us 1.6168 against 1.6147 us at tt). The old decks read psrr_db -41.829 dB and settle_us 1.6147 us at tt.

| Bench | CPU before, tt | CPU after, tt | CPU after, ff |
|---|---|---|---|
| ldo_start | 443 s | 105 s | not run |
| ldo_psrr | 567 s | 102 s | 137 s |
| vreg_peak | not run | 112 s | not run |
| ldo_band_step | 406 s | 89 s | not run |

Each is `/usr/bin/time -v signoff sim signoff/bauquad.toml <bench> --corner <corner>` (ldo_band_step's are bare ngspice runs of the same deck) on the schematic regulator and bias with the extracted ring, on top of commit 5e32513, with the 8 cores shared by other jobs. At ff ldo_psrr read -37.33 dB, against -38.23 dB for the old deck in the table above.

## Crossings

The shortest benches were run at the crossings of benches/crossings.toml (ss_cold: ss, -40 C, vdd 1.14 V, vdda 1.425 V, passives bcs; ff_hot: ff, 125 C, vdd 1.14 V, vdda 1.575 V, passives wcs) with `signoff sim benches/crossings.toml vreg_line --corner <crossing>`.

| Figure | ss_cold | ff_hot |
|---|---|---|
| line_err_pct | 1.02 | 0.93 |
| vreg over vdda (V) | 1.1878 to 1.1879 | 1.2106 to 1.2111 |
| vreg_cold_v, vreg_hot_v | 1.1879, 1.2119 | 1.1827, 1.2106 |
| overhead_mw | 0.422 | 0.505 |

vreg_peak was run at ff_hot (`signoff sim benches/crossings.toml vreg_peak --corner ff_hot`), the crossing of vdda 1.575 V with vdd 1.14 V where the level shifters matter most. Before the catcher, with the schematic ring, vreg peaked at 1.302 V with the ring's lightest band (0.71 mA) and at 1.215 V in band 24 (3.08 mA), under the 1.32 V limit. With the catcher and the extracted ring (attempt 4) it read 1.2795 V (lightest band) and 1.2684 V (band 24) at ff_hot, and 1.2904 V and 1.2816 V at ss_cold (`--corner ss_cold`). The vreg_line figures in the table above are those of attempt 3. The bias bench at the crossings is in doc/blocks/bias.md.

## Power

Regulator and bias together draw 0.464 mW besides the ring at tt (overhead_mw of vreg_line): the 100 uA tail and the 100 uA feedback divider from vdda, and about 100 uA of bias from vdd, of which the reference's output branch is 82 uA. At ff it was 0.508 mW, slightly above the 0.5 mW budget, and 0.447 mW at ss. The overshoot catcher of attempt 4 draws another 10 uA from vdda, and with it and the extracted ring overhead_mw reads 0.478, 0.462 and 0.522 mW at tt, ss and ff. The kick draws about 1 mA only while fast is high.

## Negative controls

- vreg_line: with the filter fed from a 0.6 vdda divider of rppd (the first cut's reference) in a scratch copy, line_err_pct read 4.98% at tt (vreg 1.140 to 1.260 V over vdda), so the row fails.
- vreg_peak: the netlist without the catcher (commit ca77c13) read 1.381 V at ss on the same bench, so the row fails without it.
- ldo_band_step: no negative control was run. The row misses on the circuit itself.
- The level shifters were not broken by hand on a bench.

## Open points

- Recovery after a band step takes 1.2 to 1.33 us, not 200 ns. The band search must wait for it, or the compensation must change (signoff/pending). Attempt 4 in doc/attempts/ldo.md gives the estimate behind this.
- vreg_peak is met at tt, ss and ff with the catcher, with 4 mV of margin at ff. After the catcher lets go vreg dips below its level at light load (to about 1.08 V at ff in a scratch run) before it settles, and a gentler release of the catcher is the next step.
- The catcher's offset is a hand estimate and its mismatch was not simulated. An offset below zero would make it pull on the gate in regulation.
- The loop's phase margin was not rerun after the pass device was doubled to w=6000u. Only the transient benches above were run with it, and an AC check at 0.3 and 3 mA is still to be done.
- ldo_psrr at the crossings, with the catcher and the extracted ring as the load, reads -39.1 dB (ss_cold) and -44.1 dB (ff_hot) against -33 dB (`signoff sim benches/crossings.toml ldo_psrr --corner ss_cold,ff_hot -j 2` on commit 227f1e1).

## ldo_start at the crossings

`signoff sim benches/crossings.toml ldo_start --corner ss_cold` and `--corner ff_hot` on the repaired regulator
(schematic) gave settle_us 1.576 and 1.747 and vreg 1.188 and 1.206 V. ldo_psrr has not been run at the
crossings on it.

With the catcher and the extracted ring (attempt 4), the same commands gave settle_us 1.408 (ss_cold) and 1.690 us (ff_hot), with vreg 1.187 and 1.204 V. The runs took 479 and 463 s.
