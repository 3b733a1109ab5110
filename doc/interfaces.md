# Block interfaces

Every analog block is one subcircuit in ip/, named as its file, with the ports in the order below. Buses are
expanded most significant bit first (band4 ... band0, s1 s0). The top netlist ip/bauquad.spice joins them.

## Levels and polarities

- Supplies: vdda is the 1.5 V analog rail and feeds the regulator only. vreg (1.2 V within 3%, set by the bias
  block's vref) feeds the ring. Every other block runs from vdd, the 1.2 V core supply. vss is ground for all.
- Control inputs (en, fast, dz, preset, band, s) are CMOS levels of vdd and active high.
- Ring outputs ck0, ck90, ck180 and ck270 swing from near vss to 0.76 to 0.93 of vreg, and opposite phases cross
  low, at 0.12 to 0.38 V (vco bench rows ring_high, ring_low and ring_cross). ck90 lags ck0 by a quarter
  period. The qbuf input is AC-coupled and self-biased, and the transconductor's PMOS pair works from 0.1 to
  0.5 V of common mode, so both take the ring's swing as it is.
- Bias currents are 10 uA each. bias sources them from vdd through PMOS mirrors, and each consumer sinks its
  own into a diode-connected NMOS at its ib port (thick-oxide in the regulator).
- The oscillator gain is negative: frequency falls as vctrl rises. A higher band code gives a higher frequency.
- Charge into vctrl slows the ring. The sub-sampling pump sources +gm (vs_p - vs_n) into vctrl while pul is
  high. The helper pump sinks its current from vctrl on up (ref leads div, ring too slow) and sources it on dn.
- The sampling edge is the rising edge of ref. The samplers track while ref is low and hold while it is high.
  The stable lock point is the rising crossing of ck0 over ck180.
- pul rises on the first rising edge of ck90 after ref rises and falls on the next, so it lasts one ring period.
- The prescaler divides by 3 while mc is high and by 2 while it is low. The counter gives div one rising edge
  every N = 6 + S ring cycles, S = 2 s1 + s0 (0 to 2).
- fire pulses high for every helper pulse that passes the dead zone while dz is high. A pulse just past the
  window can give a runt about 0.2 ns wide, so the logic must catch fire asynchronously and synchronise it.
- The helper is silent while the ref to div skew, PFD reset pulse included, lies inside the window. The window
  is at least 1.3 ns and at most 3 ns on each side, at every corner.

## Loads

| Net | Load in benches and in the top netlist |
|---|---|
| qbuf out | one serializer input: the clock pin of an sg13g2_dfrbp_1 plus 20 fF of wire |
| qbuf aux | prescaler ck (ck0), pulser ck90 (ck90), qbuf_dummy (ck180, ck270) |
| ring phase | its qbuf input, its sspd sampler or dummy, and 10 fF of wire |
| other nets between blocks | 5 fF of wire |

The three aux loads must be equal, so the prescaler's ck and the pulser's ck90 each enter through one
inverter of sg13_lv_nmos w=1u l=0.13u and sg13_lv_pmos w=2u l=0.13u, and qbuf_dummy (in ip/qbuf.spice) is
that inverter alone.

The clock pin of sg13g2_dfrbp_1 enters one inverter of the size of sg13g2_inv_1 and nothing else. The block
benches load qbuf out with the whole flip-flop. The closed-loop deck uses that inverter alone, with 3 fF on its
output, because four more flip-flops would cost a third of its run time.

Wire loads are estimates, written as plain capacitors and marked as wire. Junction areas and perimeters are
those that the kit's MOS subcircuits compute from the drawn width when none are given.

## Ports

| Block | Ports |
|---|---|
| ldo | vdda vss ib vref en fast vreg |
| bias | vdd vss en ib_ss ib_fll ib_ldo vref |
| vco_ring | vreg vss vctrl band4 band3 band2 band1 band0 ck0 ck90 ck180 ck270 |
| qbuf | in out aux vdd vss |
| pulser | vdd vss ref_in ck90 en ref refb pul |
| sspd | vdd vss ref refb ck0 ck90 ck180 ck270 vs_p vs_n |
| sscp | vdd vss vs_p vs_n pul ib en vctrl (parameter degeneration sets gm) |
| pfd | vdd vss ref div up dn |
| dzpump | vdd vss up dn en dz ib vctrl fire |
| prescaler | vdd vss ck mc out |
| counter | vdd vss ck s1 s0 mc div |
| lpf | vctrl vreg vss preset |

The top netlist bauquad has the ports vdda vdd vss ref_in en_bias en_ldo fast band4 band3 band2 band1 band0
s1 s0 preset en_ss en_fll dz out0 out90 out180 out270 fire div vreg vctrl. pll_ctrl drives every control
input among them and reads div and fire (doc/registers.md).
