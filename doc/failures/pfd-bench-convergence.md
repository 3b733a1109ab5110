# pfd_dz bench: failed runs and stale charge at ss, -40 C

A scratch run of the bench at ss transistors, bcs passives, -40 C and 1.14 V had 15 of its transient runs abort. The node ib went to nan during the operating point, because the bench fed it from a bare 10 uA current source. The window search then compared the charge left over from the previous run, so the deck printed a window and an up_charge_fc of 0 from runs that never finished.

We made three changes to the bench:
- ib is fed through a PMOS mirror, as the bias block does, which bounds the node during the operating point.
- Every plot is destroyed before each run, and a run that does not reach its stop time is counted.
- If any run stopped early, the deck prints no figures at all.

After the change the same crossing ran clean, with a window of 1.85 and 1.95 ns on the netlist of that time.

A later attempt to read the reset pulse with 2 ps time steps stopped every corner at 22 ns with "timestep too small" under the project's reltol of 1e-4. The reset run keeps 20 ps steps, and its width is read on a 1 ps grid made by linearize.

At the same crossing the deck's first operating point then failed with every stepping method. The supply value read from it stayed at zero, every clock source was altered to zero amplitude, and the deck printed a 4 ns window and an up_charge_fc of -539 fC from a PFD that never saw an edge. The supply is now read from the first transient run, a .nodeset starts both flip-flops cleared, and a run in which up or dn does not swing rail to rail counts as failed. The crossing then gave a window of 1.90 and 2.00 ns.
