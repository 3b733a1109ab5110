# pfd

The PFD is the classic pair of resettable flip-flops. Two sg13g2_dfrbp_1 have D tied to vdd and are clocked by ref and div. A nand2 of up and dn drives an sg13g2_dlygate4sd1_1, whose output clears both flip-flops through RESET_B. up is high while ref leads (ring slow) and dn while div leads.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | core supply and ground |
| ref | input | reference from the pulser, rising edge active |
| div | input | divider output from the counter, rising edge active |
| up | output | to dzpump, high from a ref edge until reset |
| dn | output | to dzpump, high from a div edge until reset |

## Reset delay

The delay cell holds the reset off after both outputs are high, so that even a small skew gives full-height pulses on both outputs and the detector has no dead zone of its own. The reset pulse, the time both outputs spend high at zero skew, is the nand2 plus the delay cell plus the flip-flop's reset to Q. It is 0.38 ns at ff and 0.75 ns at ss, well above the 200 ps floor.

Every pulse the pump sees is at least one reset pulse long, so the pulse eats into the dead zone. The silent window is therefore specified and measured on the ref to div skew, with the reset pulse included (see dzpump).

## Results

The bench is `benches/pfd_dz.sp`, shared with dzpump, and its setup is described in the dzpump note. reset_ps is the mean width of up and dn above half supply at zero skew with dz low, read on a 1 ps grid.

| Figure | tt | ss | ff |
|---|---|---|---|
| reset_ps | 527.5 | 746.5 | 381.0 |

Runs: `make bench BLOCK=pfd CORNER=tt`, `CORNER=ss` and `CORNER=ff`, schematic.

The PFD is benched with dzpump in one deck. Its reset pulse at the crossings ss_cold and ff_hot (725 and 486 ps)
is in the dzpump note.
