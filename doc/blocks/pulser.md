# pulser

The pulser buffers the reference into the complementary sample clocks ref and refb, and makes pul, the pump
window of one ring period.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | core supply and ground |
| ref_in | input | 75 MHz reference pin, 0 to vdd |
| ck90 | input | qbuf aux of ck90, through the contract inverter |
| en | input | active high, low holds pul low |
| ref | output | sample clock, sampling at its rising edge, also the PFD reference |
| refb | output | complement of ref |
| pul | output | high for one ring period after each ref rising edge |

## Sample clocks

ref_in drives two inverters (1u/2u, then 2u/4u) to a split node. From there ref takes one more inverter and
refb takes a pass gate (2.4u NMOS and PMOS, gates tied on) sized to match that inverter's delay. Weak
cross-coupled inverters (0.5u/1u) join the two pre-driver nodes. Equal final drivers (4u/8u) then drive about
30 fF each. refb carries a dummy inverter of the kit flip-flop's clock input size, to match the PFD clock pin
on ref.

The pass gate alone leaves 7 to 14 ps of skew between the crossings over corners. With the cross-coupled
pair it stays under 2 ps.

## Pulse

ck90 enters through the contract inverter (1u/2u), and a second inverter of the same size restores its
polarity for the clock pins of two sg13g2_dfrbp_1. The first samples ref, the second samples the first, and
pul is first AND NOT second (sg13g2_and2_2), so it rises on the first rising edge of ck90 after ref rises and
falls one edge later. second_b passes through two sg13g2_inv_1 before the AND gate. They make up for the Q
output of the kit flip-flop being about 40 ps slower than Q_N, which otherwise made pul 3% short.

At lock ref rises at the ck0 over ck180 crossing, and the flip-flop clock follows the ring's ck90 edge by the
qbuf aux delay plus two inverters. The next clock edge therefore comes about 600 to 730 ps after ref changes
and the previous one about 1 ns before it, far from the flip-flop's setup and hold.

en drives RESET_B of both flip-flops. If en rises while ref is high, one pul follows on the next ck90 edge.
The samplers are holding at that time, so it only passes the last held sample once more.

## Results

Every figure comes from `benches/pulser.sp` on the schematic. The reference is a 75 MHz pulse with 150 ps
edges through 50 Ohm. ck90 comes from a 600 MHz square wave through 1 kOhm into 100 fF, through a qbuf whose
out carries the serializer load. A first short run measures the reference path, and the ring ck90 edge is
then placed a quarter period (417 ps) after ref's rising edge. ref and refb carry 30 fF each, ref also a
dfrbp_1 clock pin, and pul 20 fF. Five reference cycles are measured.

| Figure | Meaning | tt | ss | ff |
|---|---|---|---|---|
| pul_ratio | pul width over the ring period, worst cycle | 1.008 | 1.013 | 1.005 |
| margin_ps | nearest clock edge to a ref change at the first flip-flop | 654 | 728 | 601 |
| ref_delay_ps | ref_in to ref, rising, at vdd/2 | 232.7 | 313.0 | 176.8 |
| skew_ps | refb falling against ref rising, at vdd/2, worst cycle | 1.6 | 1.3 | 0.3 |

Runs: `make bench BLOCK=pulser CORNER=tt`, `CORNER=ss` and `CORNER=ff`, schematic. The bench uses a 5 ps
time step because the skew is only a few ps.

The whole bench (pulser plus the ck90 qbuf and its loads) draws 131 uA from vdd at tt, of which about 66 uA is
the qbuf.

## Notes

- Only the sampling edge is in skew_ps. At ref's falling edge, where tracking starts, refb rises about 20 ps
  early at tt.
- en low holding pul low was checked in a hand-run copy of the bench at tt (pul stayed below 1 mV while en was
  low across a reference edge). The bench itself raises en at 1 ns.

## Crossings

The same deck was run at the two crossings with `make crossings BLOCK=pulser` (benches/crossings.toml),
schematic. ss_cold is ss transistors at -40 C with bcs passives, vdd 1.14 V; ff_hot is ff transistors at
125 C with wcs passives, vdd 1.14 V.

| Figure | ss_cold | ff_hot |
|---|---|---|
| pul_ratio | 1.0116 | 1.0053 |
| margin_ps | 738.4 | 630.6 |
| ref_delay_ps | 305.2 | 212.7 |
| skew_ps | 7.2 | 4.7 |

Both rows hold. The skew is four times the typical figure at ss_cold, still a few ps against the sampler's
aperture.
