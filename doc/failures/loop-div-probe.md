# Lock bench probed a net that had become a port

When div became a port of the top netlist for the sequencer, the node inside the top instance (xbq.div) no
longer existed. The lock bench still asked ngspice for v(xbq.div), and every whole-deck run stopped with
"no such vector xbq.div" after the band search, so no corner reached the closed loop.

Fix: the bench reads v(div), the top-level net that the port now drives.
