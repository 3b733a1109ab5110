# The reset test missed a flop without reset

The negative control for unknown_outputs removed the reset of dz, and the bench still counted no unknown output. Reset fell after the first reference edge. At that edge the reset synchroniser's output was still unknown, Icarus took the clocked branch of every flop, and the state decode's default gave dz a 0 before reset ever came.

The fix lets rst_n fall at 1 ns, before the first reference edge. The same control then counts 608 unknown samples.
