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

## Results

Figures come from `benches/divider.sp`, which runs the prescaler and counter together from a 600 MHz source through an sg13g2_inv_2, loaded by an sg13g2_dfrbp_1 clock pin and 5 fF on div. The counter note lists the same table.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| ratio_6 | 6 | 6 | 6 | `make bench BLOCK=prescaler CORNER=<corner>`, schematic |
| ratio_7 | 7 | 7 | 7 | same |
| ratio_8 | 8 | 8 | 8 | same |
| ratio_8_fast (1000 MHz) | 8 | 8 | 8 | same |
| delay_ps, ck to div rising | 487 | 672 | 355 | same |

The prescaler accounts for about 230 ps of the delay at tt (ck rising to out rising) and the counter for the rest.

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
`make crossings BLOCK=prescaler` (benches/crossings.toml), schematic. ss_cold is ss transistors at -40 C with
bcs passives and vdd 1.14 V, ff_hot is ff transistors at 125 C with wcs passives and vdd 1.14 V.

| Figure | ss_cold | ff_hot |
|---|---|---|
| ratio_6, ratio_7, ratio_8 | 6, 7, 8 | 6, 7, 8 |
| ratio_8_fast (1000 MHz) | 8 | 8 |
| delay_ps, ck to div rising | 657.2 | 441.3 |

Every ratio holds at both crossings, including N = 8 at 1000 MHz.
