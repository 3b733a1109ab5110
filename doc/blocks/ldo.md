# ldo

The regulator supplies the ring at vreg = vref/0.75, 1.2 V for the bias block's vref of 0.9 V. An sg13_hv_pmos pass device is driven by a five-transistor sg13_hv OTA (NMOS pair, PMOS mirror load from vdda, tail mirrored from ib). vref enters through a 13 kHz filter (1.33 Mohm and 9 pF), which a transmission gate bypasses while fast is high. The feedback divider sets fb = 0.75 vreg and draws 100 uA, which is also the minimum load. When en is low, the tail is cut and a PMOS pulls the pass gate to vdda.

Because vref comes from the bias block, vreg no longer follows vdda. Its temperature coefficient is that of vref, about +0.17 mV/C at vreg, which works against the ring's slowing with temperature.

The output capacitor is 1.2 nF, four times the minimum, because the impedance at vreg sets the rejection at 5 MHz. The pass gate carries 60 pF to vdda, so the gate follows the rail at 5 MHz, and a series branch of 1.5 kohm and 345 pF to vdda. The gate is the dominant pole. The branch puts a zero near 300 kHz, which restores the phase at light load, where the output pole falls to about 40 kHz. Every capacitor on the gate is returned to vdda, like the OTA's load.

## Level shifters

en and fast come from the vdd domain, but they switch thick-oxide PMOS gates whose sources sit at vdda. At vdda 1.575 V and vdd 1.14 V a vdd-level high leaves 0.435 V of gate drive on such a PMOS, so each input drives an sg13_hv_nmos against a weak sg13_hv_pmos pull-up, followed by two vdda inverters. The pull-up of en draws about 2 uA while en is high, and that of fast draws about 30 uA only during fast, so fast_h falls within a few nanoseconds of fast. en_h and enb_h, fast_h and fastb_h swing from vss to vdda and drive the tail switch, the pass gate pull-up, the bypass and the kick.

## Start-up

While fast is high, a replica of the pass device (0.8 of its width) is connected as a diode from vdda to the slow node cz, and about 0.8 mA is drawn from cz through a 600 ohm resistor. cz falls from vdda to the replica's level in about 0.3 us, and the pass device then charges vreg. The OTA adds or removes about 150 mV on the gate through the 1.5 kohm resistor, so it regulates during fast as well. During fast a second copy of XM4, three times its width, adds pull-up on the gate, so the gate closes quickly when vreg passes its level. When fast falls, the switches open within a few nanoseconds and the OTA trims what is left. The replica's source is pulled to vss while fast is low, so it carries no current in operation.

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
| XR6 to XR9 | rppd w=1u l=11.4u, 3 kohm each | fb = 0.75 vreg, 100 uA bleed |
| XRF, XCF | rppd w=0.5u l=2560u (1.33 Mohm), cap_cmim 77u x 77u (9 pF) | 13 kHz reference filter. XCF is large against the pair's Cgd from pg, and the 12 kohm source of vref charges it within fast |
| XMBY, XMBN | sg13_hv_pmos w=20u in its own well at vref, sg13_hv_nmos w=10u | bypass of XRF while fast is high |
| XIBN, XIBP | w=1u | drive XMBY's gate between vss and vref, so it stays quiet while off |
| XLEN, XLEP | w=2u, w=0.5u l=8u | en level shifter |
| XLFN, XLFP | w=4u, w=1u l=1u | fast level shifter |

The capacitors total about 1.6 nF of cap_cmim (1.1 mm2).

## Stability

The OTA, gate network, pass device and output capacitor are those of attempt 2 in doc/attempts/ldo.md, whose scratch AC runs (loop broken at fb, ideal 10 uA ib, resistive loads) gave at least 49 degrees from 0.3 to 3 mA at every corner. They were not rerun with the new reference path, which sits outside the loop.
