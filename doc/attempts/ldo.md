# ldo attempts

Each attempt lists the circuit, its figures and why it missed. The bench figures of attempt 1 are schematic runs of `make bench BLOCK=ldo CORNER=<corner>` (psrr_db at ss by `signoff sim signoff/bauquad.toml ldo_psrr --corner ss`). Margins are scratch AC runs with the loop broken at fb, an ideal 10 uA ib and a resistive load.

## Attempt 1

A pass device of w=8000u l=1u in weak inversion, with 135 pF from its gate to vdda as the dominant pole and 340 pF at vreg. The OTA ran on a 10 uA tail. While fast was high, a quarter-size replica of the pass device, diode-connected to the gate and loaded by 250 uA, pulled the gate down. The feedback divider drew 30 uA.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| settle_us | 2.95 | 2.69 | 3.25 | at most 2 |
| psrr_db | -27.7 | -30.0 | -24.5 | at most -33 |
| phase margin, 0.3 mA (4 kohm) | 17 | 21 | no operating point | at least 45 |
| phase margin, 30 uA | 1 | not run | not run | |

Why it missed:
- After fast the 10 uA tail had to slew about 160 pF, and vreg reached the 2% band only near 3 us.
- At 5 MHz the gate lagged vdda by Cgd/Ctot of a very wide device (1.4 pF against 160 pF). With gm near 30 mS this coupling, plus an output conductance of about 0.19 mS, met only 81 ohm at vreg.
- With the gate as the dominant pole, the output pole (4 kohm and 340 pF) fell below the crossover at light load.
- The operating point with en high did not converge at ff.

## Attempt 2

We first worked the 5 MHz rejection by hand from the pass device's small-signal figures at 2.5 mA and a 0.3 V drop (tt, scratch .op and AC):

| Pass device | gm | output conductance, gate and source moving together | Cgd |
|---|---|---|---|
| w=8000u l=1u | 28 mS | 0.19 mS | 1.41 pF |
| w=3000u l=1u | 19 mS | 0.26 mS | 0.60 pF |
| w=4000u l=2u | 16 mS | 0.23 mS | 0.97 pF |

The current reaching vreg per volt of ripple is the output conductance plus gm Cgd/Ctot, where Ctot is the gate's capacitance to vdda. The impedance at vreg is the output capacitor in parallel with the ring's 164 ohm, so -33 dB with a 3000u device and 100 pF on the gate needs about 500 pF at vreg, and margin over corners needs more. A smaller pass device also cuts the gate charge that start-up has to move.

With the gate dominant, the light-load margin needs the output pole above the crossover, which no OTA current that still settles in time gives at 0.3 mA. With the output dominant, the gate pole must sit above a crossover of several megahertz, which the gate capacitance needed for rejection rules out. We therefore kept the gate dominant and added a zero with a series branch of 1.5 kohm and 345 pF to vdda. 60 pF direct from gate to vdda holds the rejection at 5 MHz. A 100 uA feedback divider and a 100 uA tail complete the loop. During fast, a replica of the pass device loaded by a 300 ohm resistor pins the slow node of the branch near the working point of a 2.5 mA load. The full circuit is in the block note.

| Figure | tt | ss | ff | Target | Run |
|---|---|---|---|---|---|
| settle_us | 0.99 | 1.49 | 0.70 | at most 2 | `make bench BLOCK=ldo CORNER=<corner>`, schematic (ff in a scratch copy of the tree) |
| psrr_db | -39.0 | -40.7 | -34.0 | at most -33 | `signoff sim signoff/bauquad.toml ldo_psrr --corner <corner>`, schematic |
| phase margin, 0.3 mA | 50 | 49 | 50 | at least 45 | scratch AC |
| phase margin, 3 mA | 56 | 70 | 50 | at least 45 | scratch AC |
| operating point, en high | converges | converges | converges | | scratch .op with bias and ring, reltol 1e-4 |

Every target is met at every corner. The closest is psrr_db at ff, 1 dB inside the limit, where the ring draws 3.9 mA at -40 C and the pass device is nearest the edge of saturation. Before the Hann window was added to the bench, the same circuit read -32.1 dB at ss and -32.2 dB at ff. That came from the settling tail leaking into the 5 MHz bin, not from the circuit (see doc/failures/ldo-psrr-drift-leak.md).

What is still weak:
- The capacitors total 1.6 nF (about 1.1 mm2), four times the minimum at vreg.
- The kick overshoots at light load (1.46 V with 0.3 mA, scratch, tt).
- Recovery from a step in the ring current has a slow tail, with a time constant estimated near 0.5 us from the zero. It was not simulated.

## Attempt 3: reference from the bias block, level shifters (R13, R14)

The reference divider from vdda was removed. vref now comes from the bias block's bandgap (doc/blocks/bias.md) and is filtered at 13 kHz by 4 Mohm and 3 pF, with a transmission gate as the bypass during fast. en and fast enter through level shifters into the vdda domain. The start-up kick now aims at about 1 mA instead of 2.5 mA (XRK 600 ohm), and while fast is high a copy of XM4 at three times its width adds pull-up on the pass gate. The OTA, gate network, pass device and output capacitor are those of attempt 2.

The overshoot work was done in scratch start-up runs with bias, regulator and a resistive load (tt, 27 C, vdda 1.5 V unless named), because they take 2 s against several minutes with the ring. The light-load figure uses 2.5 kohm, which is about the current of the ring's lightest band.

| Change tried | Peak at light load | Peak near 2.5 mA | Settling near 2.5 mA | What it showed |
|---|---|---|---|---|
| kick as in attempt 2 (300 ohm), 4 kohm load | 1.478 V | 1.315 V (400 ohm) | 1.57 us | the first cut's overshoot is still there with the new reference |
| OTA tail raised to 400 uA while fast is high | 1.45 V (4 kohm) | 1.30 V (400 ohm) | 1.6 us | the larger sink current pulls the gate lower and the pass device delivers up to 10 mA, so the overshoot does not fall |
| 400 ohm bleed on vreg while fast is high, kick at 600 ohm | 1.44 V (4 kohm) | 1.22 V (400 ohm) | 1.27 us | the overshoot moves to the release of fast, when cz is still at the heavy-load level |
| tail boost held for about 1 us after fast | 1.36 to 1.41 V (4 kohm) | 1.18 to 1.25 V (400 ohm) | 1.2 to 2.7 us | cz still slews at 0.3 V/us after the boost |
| 4.5 kohm in series with XRZ while fast is high | 1.46 to 1.48 V | 1.34 to 1.40 V (480 ohm) | 1.6 to 1.9 us | more authority on the gate, but the jump at release makes it worse |
| kick at 600 ohm (about 1 mA) | 1.422 V | 1.236 V (480 ohm) | 1.22 us | the best kick aim; heavier aims overshoot more and lighter ones settle late at 3 mA |
| kick at 600 ohm and slew boost (k = 3), kept | 1.298 V (tt), 1.371 V (ss), 1.325 V (ff), 1.361 V (ff, 125 C, vdd 1.14 V) | 1.19 V (480 ohm, tt) | 1.27 us (tt) | the boost closes the gate quickly during fast, but at ss it leaves the peak unchanged |

A kick aimed at the lightest load would leave cz at the right level after fast, but then the OTA has to slew cz down at heavy load: with XRK at 1.8 kohm the 350 ohm case settled 0.6 us later than with 600 ohm. The remaining overshoot at ss needs cz to follow the load during fast, for example by servoing the replica's current, which was not tried.

The figures of attempt 3 on the benches, with the ring as load, are in the block note. ldo_settle and ldo_rejection stay met at tt, ss and ff (1.35, 1.40 and 1.09 us, and -37.4, -36.1 and -33.9 dB). The rejection needed the pass device doubled to w=6000u and a quiet bypass gate first (doc/failures/ldo-psrr-dropout.md).

### vreg_line

| Attempt | tt | ss | ff | What it showed |
|---|---|---|---|---|
| 1, this circuit | 0.33% | 0.55% | 0.62% | met with margin. vreg moves less than 0.6 mV over vdda, and 1.181 to 1.223 V over -40 to 125 C at the three processes |

### vreg_peak

| Attempt | tt | ss | ff | What it showed |
|---|---|---|---|---|
| first cut (design review R14, scratch, 0.3 mA) | 1.46 V | | | the kick aimed at 2.5 mA |
| 1, this circuit on the ring | 1.305 V | not run | not run | met at tt with the ring's lightest band (0.62 mA), and 1.302 V at ff_hot. The scratch runs above predict a miss at ss |

### ldo_band_step

| Attempt | tt | ss | ff | What it showed |
|---|---|---|---|---|
| 1, this circuit | 1337 ns (42 mV droop) | not run | not run | the recovery follows the pole-zero pair of the gate network (about 0.5 us), so it is far from 200 ns |

## Attempt 4: overshoot catcher on the pass gate (R14)

We first looked at where the peak comes from. In a scratch start-up run at ss (bias, regulator and 3.1 kohm, about the 0.38 mA of the ring's lightest band at ss) the bandgap reaches 0.87 V only at 0.9 us, and the kick brings cz to the pass device's threshold only after about 0.6 us. vreg then charges at about 3.5 V/us and crosses 1.2 V just as fast falls. During the ramp the OTA holds pg about 0.1 V below cz, and after fast the 100 uA tail needs some 0.2 us to lift pg above cz, so the pass device delivers several milliamperes for that long. The peak is set by how quickly the gate closes after vreg passes its level, not by the kick's aim alone.

The scratch runs below use the decks of attempt 3 with signoff's corner headers, 3.5 us long (tt 1.9 kohm, ss 3.1 kohm, ff 1.7 kohm for the lightest band). Settling is counted from en crossing vdd/2 to the last exit from a 2% band around the mean of the last 100 ns, as on the bench. These decks are not in the tree.

| Change tried | Peak, light load | Settling | What it showed |
|---|---|---|---|
| attempt 3 as it stands | 1.383 V (ss), 1.323 V (tt), 1.353 V (ff) | 2.05 us (ss, 1.2 kohm), 1.46 us (tt, 500 ohm) | the scratch deck reads the bench's 1.381 V at ss within 2 mV |
| kick sink servoed by an NMOS pair (fb against ref, w=1000u each, about 100 ohm tail) on the replica | 1.388 V (tt, 2.5 kohm) | | the pair's Vgs near 0.7 V leaves the tail little headroom under a 0.9 V ref, so the kick current follows the slow bandgap at ss and vreg arrives as fast falls |
| the same with XRZ shorted while fast is high | 1.398 V (tt), 1.406 V (ss) | | pg and cz together are still too slow to stop the ramp |
| catcher: comparator with XMC4 at twice XMC3, pull-up w=10u | 1.347 V (ss), 1.306 V (tt) | | the idea works, the pull-up is too weak |
| catcher, twice XMC3, pull-up w=40u, 80u, 160u | 1.320, 1.321, 1.329 V (ss) | | a threshold near 40 mV above 1.2 V is too late whatever the pull-up |
| catcher, 1.5 times XMC3, 20 uA tail, pull-up w=160u | 1.301 V (ss) | vreg falls to 1.06 V | the gate is held at vdda and cz is overcharged (doc/failures/ldo-catcher-undershoot.md) |
| catcher, 1.5 times XMC3, pull-up w=20u, 30u, 40u | 1.314, 1.305, 1.302 V (ss) | 1.92, 1.96, 2.06 us (ss, 1.2 kohm) | w=30u is the compromise between peak and undershoot |
| catcher, 1.2 times XMC3, pull-up w=20u | 1.301 V (ss) | 2.13 us (ss, 1.2 kohm) | a lower threshold lengthens the settling |
| kept: 1.5 times XMC3, 10 uA tail, pull-up w=30u | 1.305 V (ss), 1.292 V (tt), 1.309 V (ff) | 1.96 us (ss, 1.2 kohm), 1.93 us (tt, 1.9 kohm), 1.62 us (tt, 500 ohm), 1.67 us (ff, 1.7 kohm) | the peak falls at every corner. The settling at heavy load at tt is 0.16 us longer, and vreg dips to 1.11 V (tt) and 1.08 V (ff) at light load before it settles |

The catcher is a five-transistor comparator on fb and ref with its own 10 uA tail, a copy of XM0. Its PMOS mirror is 1.5 to 1, so its output cd stays at vdda until the fb side carries 1.5 times the ref side, which in weak inversion is about nVt ln 1.5 on fb, or 15 to 25 mV on vreg over the corners (a hand estimate). cd then pulls down the gate of XMCU, a PMOS from vdda to pg, which closes the pass device within tens of nanoseconds. In regulation cd sits at vdda, so XMCU carries no current and follows the rail. The kick, the slew boost and the rest of the loop are those of attempt 3.

The figures below are transistor simulations of the schematic regulator with the bias block, and the extracted ring (build/extracted/vco_ring_joined.spice from `make layout extract`) as load. Each is `signoff sim signoff/bauquad.toml <bench> --corner <corner>`, run on the netlist of the commit that adds this attempt, on top of commit ca77c13 (the ss vreg_peak and tt ldo_band_step runs came before some size comments were added, with the same devices). Wall times are with other jobs sharing the 8 cores, two runs side by side.

| Row (figure) | tt | ss | ff | Limit | Attempt 3 in the whole run on commit 87c92a4 |
|---|---|---|---|---|---|
| vreg_peak (peak_v) | 1.3011 V | 1.3034 V | 1.3157 V | at most 1.32 V | 1.340 to 1.381 V |
| peak_light_v, peak_full_v | 1.3011, 1.2919 V | 1.3034, 1.2889 V | 1.3157, 1.3067 V | | |
| ldo_settle (settle_us) | 1.615 | 1.813 | 1.680 | at most 2 us | 2.009 us at ss |
| ldo_rejection (psrr_db) | -41.83 | -41.26 | -38.23 | at most -33 dB | met |
| vreg_line (line_err_pct) | 0.28 | 0.60 | 0.57 | at most 3% | met |
| ldo_band_step (recovery_ns) | 1271 | 1327 | 1200 | at most 200 ns | 1200 to 1327 ns |
| droop_mv | 22.5 | 24.2 | 23.2 | | 42 mV at tt (attempt 3, schematic ring) |

What it showed:
- vreg_peak is met at tt, ss and ff. ff has the least margin (4 mV), where the catcher's offset is smallest at -40 C but the gate is quickest, so the light-load peak during fast is what remains.
- ldo_settle improved at ss (1.81 against 2.01 us), because the catcher ends the overshoot sooner than the gate network's slow tail did. At tt and ff it is longer than attempt 3's figures in the block note (1.35 and 1.09 us) and than the whole run's 1.66 and 1.58 us, because vreg now dips after the catcher lets go and recovers on the slow node.
- ldo_rejection and vreg_line stay met with margin. The catcher's output sits at vdda in regulation, so it adds nothing at 5 MHz. overhead_mw reads 0.478, 0.462 and 0.522 mW (tt, ss, ff), about 15 uW more than before for the catcher's tail.
- At the crossings, `signoff sim benches/crossings.toml vreg_peak --corner ff_hot` read 1.2795 V (lightest band) and 1.2684 V (band 24), and `--corner ss_cold` read 1.2904 and 1.2816 V (452 and 505 s of wall time for ss_cold and ff_hot).
- ldo_start at the crossings (`signoff sim benches/crossings.toml ldo_start --corner ss_cold`, and ff_hot with its own --out folder so the two could run side by side) read 1.408 and 1.690 us.
- ldo_band_step is unchanged. The catcher only acts above the level, and the recovery after a step up in load is the slow pole-zero pair of the gate network. After the step the gate must move by about nVt ln 1.28, some 10 mV. Until cz has followed, that difference drives about 7 uA through XRZ, which the OTA's 1.1 mS (a hand estimate, referred to vreg) can only supply with some 6 mV of error, and that error decays with the 0.5 us time constant of XRZ and XCZ. Being within 1 mV at 200 ns needs a loop without that slow node, or an OTA several times faster, and both change the stability worked out in attempt 2. Neither was tried.

The same bench on the netlist without the catcher (commit ca77c13, `signoff sim signoff/bauquad.toml vreg_peak --corner ss`) read 1.381 V (peak_light_v, 0.38 mA) and 1.345 V (peak_full_v, 0.68 mA), as in the whole run, so the row fails without the catcher.

Wall times of the bench runs, two side by side on the shared machine:

| Bench | tt | ss | ff |
|---|---|---|---|
| ldo_start | 400 s | 338 s | 462 s |
| ldo_psrr | 517 s | 490 s | 855 s |
| vreg_line | 4 s | 4 s | 4 s |
| vreg_peak | 347 s | 331 s | 375 s |
| ldo_band_step | 318 s | 307 s | 481 s |

