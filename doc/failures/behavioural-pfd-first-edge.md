# Behavioural loop: false first edge in the divider-early helper run

The helper check with the divider 3.4 ns early started the reference at 2 ns, but the divider's first edge came at
12 ns. The PFD saw ref first and held up for 9.8 ns, so the helper sank 0.4 pC and pushed vctrl to 0.29 V. The ring
then slipped a divider cycle before the helper pulled it back, which hid the direction of the correction.

The cause was the test, not a model. We now start the reference one period later (t0 = 15.333 ns, which leaves the
ring phase at the first edge unchanged) and gate the source off before t0, so div's edge comes first and the PFD
starts on dn. A closed-loop run that presets the divider must also make the first PFD edge the one it intends.
