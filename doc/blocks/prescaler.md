# prescaler

The prescaler divides the ring clock by 2, or by 3 while mc is high. It is built from two true single-phase clock (TSPC) flip-flops of the usual three-stage form: a clocked PMOS stage that is transparent while the clock is low, a precharged NMOS stage, and a clocked output stage that gives the inverted data. The divide logic is merged into the first stage of the first flip-flop.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply and ground |
| ck | input | qbuf aux output (buffered ck0), vdd levels |
| mc | input | modulus control from the counter, high for divide by 3 |
| out | output | one rising edge per 2 or 3 ck cycles, drives the counter clock |

## Operation

ck enters through the contract inverter (NMOS 1u, PMOS 2u, l=0.13u). A second inverter (2u and 4u) restores the polarity and drives the eight clock gates, so both flip-flops sample on the rising edge of ck with 45 to 58 ps clock edges (20 to 80%).

With q1 = out and q2 the second flip-flop, the next state is

- D1 = NOR(q1, q2 & mc)
- D2 = q1

In divide by 2 the states alternate between q1 q2 = 10 and 01. When mc is high on the edge that leaves 01, the extra state 00 is inserted and the cycle becomes 10, 01, 00. Every state leads into this cycle within two clocks, including 11, so the prescaler needs no reset.

mc is sampled two ck cycles after the edge that raises out. The counter changes mc shortly after out rises, so it has two ring cycles, less its own delay, to settle mc. At 1 GHz this is 2 ns, against about 0.5 ns that the counter needs at tt.

## Sizes

| Devices | Size | Reason |
|---|---|---|
| Input inverter | 1u / 2u, l=0.13u | aux-load contract |
| Clock inverter | 2u / 4u | eight clock gates with 50 ps edges |
| First stage PMOS | 2u each | stack of three (q2b, mcb, clk) |
| First stage NMOS | 1u each | stack of two |
| Precharged stage | PMOS 1u, NMOS 2u + 2u | b must fall before the output stage pulls q1b |
| Keepers on b1, b2 | 0.15u / 1u | holds the precharged node in DC, about 100 times weaker than the evaluate stack |
| Output stage, first flip-flop | PMOS 2u, NMOS 1u + 1u | falling q1b clocks the counter |
| Output inverter | 1u / 2u | two counter clock pins, the second flip-flop and 5 fF |

All devices are sg13_lv at minimum length.

The output stage of a TSPC flip-flop dips while the precharged node discharges. In q1b this happens on the step from 01 to 00, where q1b must stay high. The strong precharged stage limits the dip to 0.14 V (ff) to 0.19 V (ss), and out then stays below 10 mV, so the counter never sees a false edge.

## Fastest clock

The prescaler must count wherever the loop can drive the ring. The lowest level the loop filter can reach is ground. With the helper's pump held pumping down (up high, dead zone off) into the filter, vctrl sits at 0.0 mV at the operating point at tt, ss and ff. The transconductor held pulling down (pul high, vs_p 0.1 V, vs_n 0.4 V) alone reaches 0.13 mV at ff, 6.7 mV at tt and 33 mV at ss. These operating points have bias, regulator, dzpump, sscp and lpf on transistors (schematic), vreg from the regulator, and a 10 Gohm shunt at ff only, where the regulator needs it.

In band 31 with vctrl at ground, the loaded extracted ring (the vco bench's deck, with the prescaler and counter on aux0 in place of the dummy load) runs at:

| Corner | vreg at the ring's load (V) | ring (MHz) | aux0 rise / fall, 20 to 80% (ps) |
|---|---|---|---|
| ff | 1.1916 | 1480.4 | 45.5 / 58.2 |
| tt | 1.1950 | 1203.8 | 64.5 / 78.1 |
| ss | 1.2047 | 985 (swing collapsed, see doc/failures/prescaler-no-clock-ss.md) | none |

vreg is the regulator's operating point with the ring's mean current as load, iterated as the vco bench does. At vctrl 0.3 V the same ff run gives 1187.7 MHz. These are hand runs on 5e32513 of the vco bench's functions (`benches/vco.py` run() and regulator_point()) with the corner's models, the cells of ip/ and build/extracted/vco_ring_joined.spice in place of the ring's schematic. At ff and tt, and at ss with vctrl at 0.1 V (942 MHz) and 0.2 V (855 MHz), the divider counted N = 6 with div high for 1.97 to 1.98 ring cycles.

The divide rows are therefore run at 1500 MHz at tt and ff, and at 1000 MHz for every corner, which covers ss.

## Results

`benches/divider.sp` clocks the prescaler from the aux output of a qbuf, as ck0's qbuf clocks it in the top netlist. The qbuf's input is a sine from 0.26 to 1.10 V, the loaded ring's levels at its fastest point, and its out drives an sg13g2_inv_1 serializer pin and 20 fF. aux carries 5 fF of wire, and div an sg13g2_dfrbp_1 clock pin and 5 fF. A sine rather than the ring keeps the deck short and gives the same rate at every corner, while the prescaler still sees the edges of the buffer that drives it. Each run steps the ratio from 6 to 7 to 8 (s1 s0 from 00 to 01 to 10), skips the first div edge after each step and checks three periods, each within 0.05 of a whole number of input cycles. That number is printed.

| Figure | Input | tt | ss | ff |
|---|---|---|---|---|
| ratio_6, ratio_7, ratio_8 | 600 MHz | 6, 7, 8 | 6, 7, 8 | 6, 7, 8 |
| ratio_6_1000, ratio_7_1000, ratio_8_fast | 1000 MHz | 6, 7, 8 | 6, 7, 8 | 6, 7, 8 |
| ratio_6_top, ratio_7_top, ratio_8_top | 1500 MHz | 6, 7, 8 | no div edge | 6, 7, 8 |
| delay_ps, ck to div rising | 1000 MHz, N = 8 | 494.9 | 680.6 | 371.2 |

Figures from `signoff sim signoff/bauquad.toml divider --corner <corner>` (schematic, branch ci-divider from 5e32513, the deck of this note). The 1500 MHz rows are judged at tt and ff only. At ss the qbuf's aux swings from 0.52 to 1.17 V at 1500 MHz and the prescaler's internal clock stands still, but the ss ring stays below 1000 MHz.

The deck runs at reltol 1e-3 with a time step of a 25th of the input period. At ff every ratio is the same as at reltol 1e-4 with a 50th, and delay_ps moves from 350.5 to 371.2 ps. That figure has no row, and its step is 40 ps.

The prescaler accounted for about 230 ps of the delay at tt (ck rising to out rising) in the earlier bench, which drove ck from an sg13g2_inv_2, and the counter for the rest.

Further hand runs of a scratch copy of the bench (120 ns each, not part of CI):

- The divider counted correctly from 330 to 1300 MHz at ss, up to 1800 MHz at tt and up to 2000 MHz at ff, and at 330 MHz at ff.
- Started from the illegal state 11 in both the prescaler and the counter, the first div edge came after 12.5 ns and every later period was exactly N.
- Powered up with `uic` from all nodes at 0 V, it counted N = 8 at all three corners.
- At 600 MHz and N = 8 the prescaler draws 62 uA at tt (74 uW), its input inverter included.

## Limits

- The operating point with ck standing high converged poorly before the keepers were added (see doc/failures/prescaler-operating-point.md). The bench starts with the clock low and raises itl1.
- Wire loads are estimates (1 to 4 fF on internal nets).

## Crossings

The divider bench (prescaler and counter together) was run at the two crossings with
`make crossings BLOCK=prescaler` (benches/crossings.toml), schematic, with the earlier bench that drove ck from an sg13g2_inv_2. ss_cold is ss transistors at -40 C with
bcs passives and vdd 1.14 V, ff_hot is ff transistors at 125 C with wcs passives and vdd 1.14 V.

| Figure | ss_cold | ff_hot |
|---|---|---|
| ratio_6, ratio_7, ratio_8 | 6, 7, 8 | 6, 7, 8 |
| ratio_8_fast (1000 MHz) | 8 | 8 |
| delay_ps, ck to div rising | 657.2 | 441.3 |

Every ratio holds at both crossings, including N = 8 at 1000 MHz.
