# counter

The counter is a static program and swallow counter with P = 3, clocked by the prescaler output. It is made of kit standard cells: two sg13g2_dfrbp_1 flip-flops, an sg13g2_nor2_1 for the next state, and an sg13g2_or2_1, sg13g2_a22oi_1 and sg13g2_inv_1 for mc. The reset pins are tied to vdd.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply and ground |
| ck | input | prescaler out |
| s1, s0 | input | swallow count S = 2 s1 + s0, static |
| mc | output | to prescaler mc, high for S of every 3 prescaler cycles |
| div | output | one rising edge every N = 6 + S ring cycles, to the PFD |

## Operation

The two flip-flops form a modulo-3 shift counter with D0 = NOR(q0, q1) and D1 = q0. The state q1 q0 runs 01, 10, 00. The unused state 11 goes to 10 on the next clock, so the counter leaves any power-up state within two prescaler cycles and needs no reset.

mc is set for the prescaler cycle that has just started:

- mc = q0 & (s1 | s0) + q1 & s1

With S = 0 every cycle divides by 2 (N = 6). S = 1 stretches the cycle in state 01 (N = 7), and S = 2 the cycles in 01 and 10 (N = 8). S = 3 is not used. By the logic it gives N = 8, which was not simulated.

div is q0. It rises once every three prescaler cycles, always from the same prescaler edge, so its delay from the ring clock does not depend on S. It stays high for one prescaler cycle (2 or 3 ring cycles).

## Timing

The prescaler samples mc two ring cycles after out rises. The counter needs clock to q plus the AOI and the inverter, about 0.42 ns at tt, to settle mc after out rises. Its own loop (q0 through the NOR to D0) has a whole prescaler cycle of at least 2 ring cycles.

The delay from a rising ck edge to the rising edge of div was 355 ps (ff), 487 ps (tt) and 672 ps (ss) at 600 MHz in the earlier bench with an sg13g2_inv_2 driving ck. About 255 ps of it at tt is the counter (out rising to div rising), the rest is the prescaler.

## Results

| Figure | Input | tt | ss | ff |
|---|---|---|---|---|
| ratio_6, ratio_7, ratio_8 | 600 MHz | 6, 7, 8 | 6, 7, 8 | 6, 7, 8 |
| ratio_6_1000, ratio_7_1000, ratio_8_fast | 1000 MHz | 6, 7, 8 | 6, 7, 8 | 6, 7, 8 |
| ratio_6_top, ratio_7_top, ratio_8_top | 1500 MHz | 6, 7, 8 | no div edge | 6, 7, 8 |
| delay_ps, ck to div rising | 1000 MHz, N = 8 | 494.9 | 680.6 | 371.2 |

Figures from `signoff sim signoff/bauquad.toml divider --corner <corner>` (schematic), with the prescaler clocked through a qbuf. The prescaler's note gives the bench, the ring's fastest rate (1480 MHz at ff) and why the 1500 MHz rows are judged at tt and ff only.

Each ratio is the whole number of input cycles per div period, printed only when each of three periods after a step of the ratio lies within 0.05 of it.

Hand runs of a scratch copy of the bench (not part of CI) show correct counting from 330 to 1300 MHz at ss and up to 1800 MHz at tt. From the illegal state 11 the first div edge came after 12.5 ns at 600 MHz. The counter draws 20 uA at tt, 600 MHz and N = 8 (24 uW).

## Crossings

The counter is benched with the prescaler in one deck. Its results at the crossings ss_cold and ff_hot are in
the prescaler's note: every ratio holds at both.
