# Regulator settles in 2.03 us at ss in the whole run

The repaired regulator (bandgap vref through a 13 kHz filter, bypassed while fast is high) met ldo_settle by
hand at 1.35, 1.40 and 1.09 us (tt, ss, ff). In the whole signoff run the same bench read 1.66, 2.03 and
1.58 us, so the row misses at ss by 30 ns.

The cause is not found yet. The hand runs and the whole run differ in the commit of the regulator's last
change (a smaller reference filter capacitor) and in the run's options, and the bandgap's start at ss is the
slowest part of the settling. ldo_settle is on the pending list at ss.
