# ldo

The regulator supplies the ring at vreg = 0.8 vdda. An sg13_hv_pmos pass device is driven by a five-transistor sg13_hv OTA (NMOS pair, PMOS mirror load from vdda, tail mirrored from ib). The reference is 0.6 vdda from an rppd divider that is always powered, filtered at 13 kHz by 1 Mohm and 12 pF, and a PMOS switch bypasses the filter resistor while fast is high. The feedback divider sets fb = 0.75 vreg and draws 100 uA, which is also the minimum load. When en is low, the tail is cut and a PMOS pulls the pass gate to vdda.

The output capacitor is 1.2 nF, four times the minimum, because the impedance at vreg sets the rejection at 5 MHz. The pass gate carries 60 pF to vdda, so the gate follows the rail at 5 MHz, and a series branch of 1.5 kohm and 345 pF to vdda. The gate is the dominant pole. The branch puts a zero near 300 kHz, which restores the phase at light load, where the output pole falls to about 40 kHz. Every capacitor on the gate is returned to vdda, like the OTA's load.

## Start-up

While fast is high, a replica of the pass device (0.8 of its width) is connected as a diode from vdda to the slow node cz, and about 2 mA is drawn from cz through a 300 ohm resistor. cz falls from vdda to the replica's level in about 0.3 us, and the pass device then charges vreg with a few milliamperes. The OTA adds or removes about 150 mV on the gate through the 1.5 kohm resistor, so it regulates during fast as well. When fast falls, both switches open within a few nanoseconds and the OTA trims what is left. The replica's source is pulled to vss while fast is low, so it carries no current in operation.

The kick aims at a load of about 2.5 mA. At light load it overshoots (scratch, tt, resistive loads from 0 V): vreg peaks at 1.46 V with 0.3 mA and at 1.25 V with 3 mA, and the 0.3 mA case settles within 2% only at 3.1 us. In the bench the ring draws 1.6 mA (ss) to 3.8 mA (ff), and at ss vreg peaks about 3% above its final value during fast.

## Sizes

| Device | Size | Reason |
|---|---|---|
| XMP (pass) | w=3000u l=1u | 0.2 V of overdrive at 3 mA, saturated at the 0.285 V drop of ss |
| XCO | cap_cmim 900u x 900u, 1.2 nF | impedance at vreg for the 5 MHz rejection |
| XCD | cap_cmim 200u x 200u, 60 pF | holds the gate to vdda at 5 MHz |
| XRZ, XCZ | rppd 1.5 kohm, cap_cmim 480u x 480u (345 pF) | zero near 300 kHz for light-load margin |
| XM1, XM2 | sg13_hv_nmos w=100u l=1u | weak inversion under a 0.86 V common mode |
| XM3, XM4 | sg13_hv_pmos w=40u l=1u | mirror load from vdda |
| XM5 | sg13_hv_nmos w=200u l=2u | 100 uA tail, ten times ib |
| XMREP, XRK | w=2400u l=1u, rppd 300 ohm | start-up replica and its load |
| XR6 to XR9 | rppd w=1u l=11.4u, 3 kohm each | fb = 0.75 vreg, 100 uA bleed |
| XR1 to XR5 | rppd w=1u l=38u, 10 kohm each | 30 uA, reference 0.6 vdda |

The capacitors total about 1.6 nF of cap_cmim (1.1 mm2).

## Stability

These are scratch AC runs of the loop broken at the OTA's fb input, with an ideal 10 uA ib and resistive loads. The ring equivalent is 164 ohm to 0.79 V, the incremental resistance of the ring at tt with band code 10000. The feedback divider (100 uA) is present in every case.

| Load | tt | ss | ff |
|---|---|---|---|
| ring equivalent, 2.5 mA at tt | 80 degrees, 1.12 MHz | 103 degrees, 500 kHz | 69 degrees, 1.69 MHz |
| 3 mA (400 ohm) | 56 degrees, 1.37 MHz | 70 degrees, 840 kHz | 50 degrees, 1.89 MHz |
| 0.3 mA (4 kohm) | 50 degrees, 540 kHz | 49 degrees, 340 kHz | 49 degrees, 780 kHz |

The margin is at least 49 degrees from 0.3 to 3 mA at every corner. The operating point with en high and fast low converges at tt, ss and ff with the real bias and ring, at the sign-off reltol of 1e-4.

## Results

The benches use the real ring (band code 10000, vctrl through 10 kohm from 0.55 V) and the real bias. settle_us is measured from en crossing vdd/2 to the last time vreg leaves a 2% band around its mean over the last 100 ns of a 3.5 us run. fast is high for the first 1 us after en. psrr_db is taken from ten whole ripple cycles from 2.5 us with a Hann window, so the slow tail of the start-up does not leak into the 5 MHz bin.

| Figure | tt | ss | ff | Target | Run |
|---|---|---|---|---|---|
| settle_us | 0.99 | 1.49 | 0.70 | at most 2 | `make bench BLOCK=ldo CORNER=<corner>`, schematic (tt by `signoff sim signoff/bauquad.toml ldo_start --corner tt`) |
| vreg_v | 1.200 | 1.145 | 1.260 | 0.8 vdda | same |
| psrr_db | -39.0 | -40.7 | -34.0 | at most -33 | `signoff sim signoff/bauquad.toml ldo_psrr --corner <corner>`, schematic |

## Power

In operation the regulator draws about 230 uA from vdda besides the ring (the two dividers and the 100 uA tail), 0.35 mW at tt. With the bias (about 50 uA from vdd) that is 0.41 mW against the 0.5 mW budget. The kick draws about 2 mA only while fast is high.

## Open points

- Recovery from a step in the ring current will have a slow tail, because the zero near 300 kHz leaves a pole-zero pair with a time constant near 0.5 us. This is an estimate and was not simulated. The band search allows 200 ns after each band change.
- Overshoot at light load during fast, as above.
