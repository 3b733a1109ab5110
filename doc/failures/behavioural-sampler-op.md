# Behavioural sampler: singular matrix at the operating point

The first closed-loop run reported a singular matrix at vs_p while ngspice stepped gmin to find the operating point.
The sampler model's switches were conductances of (1 - ref)/ron, so every hold capacitor whose switch was open at
time zero (the refb dummies, since ref starts low) was a floating node.

We gave each switch a 1 pS floor. The operating point then converges directly, and the droop this adds to a
40 fF hold node is negligible (a time constant of 40 ms).
