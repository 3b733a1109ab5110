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

The delay from a rising ck edge to the rising edge of div is 355 ps (ff), 487 ps (tt) and 672 ps (ss) at 600 MHz. About 255 ps of it at tt is the counter (out rising to div rising), the rest is the prescaler.

## Results

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| ratio_6 | 6 | 6 | 6 | `make bench BLOCK=counter CORNER=<corner>`, schematic |
| ratio_7 | 7 | 7 | 7 | same |
| ratio_8 | 8 | 8 | 8 | same |
| ratio_8_fast (1000 MHz) | 8 | 8 | 8 | same |
| delay_ps, ck to div rising | 487 | 672 | 355 | same |

Each ratio is the mean number of input cycles per div period over 10 periods, after four div edges of start-up, and it is printed only when every period is within 0.05 of the same whole number.

Hand runs of a scratch copy of the bench (not part of CI) show correct counting from 330 to 1300 MHz at ss and up to 1800 MHz at tt. From the illegal state 11 the first div edge came after 12.5 ns at 600 MHz. The counter draws 20 uA at tt, 600 MHz and N = 8 (24 uW).

## Crossings

The counter is benched with the prescaler in one deck. Its results at the crossings ss_cold and ff_hot are in
the prescaler's note: every ratio holds at both.
