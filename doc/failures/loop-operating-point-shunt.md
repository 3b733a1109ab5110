# Lock runs stopped in their first operating point at ss and ff

With the repaired regulator, buffers and transconductor in the top netlist, the lock bench stopped at ss
(trim after the warm start) and at ff (the settling probe) with "Transient op failed, timestep too small".
The regulator's own operating point at ff had already needed a shunt.

Fix: every loop run sets `.option rshunt=1e10`, a 10 Gohm shunt on every node (0.1 nA at 1 V). The settling
probe at ff then converges (vreg 1.193 V), as the regulator's operating-point benches do with the same option.
