# ldo: reference bypass switch off at 0.9 V

## What failed

With vref from the bias block, the filter node ref reached only 0.3 V by the end of fast (scratch start-up, tt), and vreg started far below its level.

## Cause

The bypass was a single sg13_hv_pmos with its well at vdda. At 0.9 V on both sides its source-to-well voltage was -0.6 V, and the body effect raised its threshold until it barely conducted. The old reference divider had precharged ref long before en, so the weak switch did not show then.

## Fix

The bypass PMOS now has its own well tied to vref, and an sg13_hv_nmos driven by fast_h is placed in parallel. ref follows vref within a few millivolts during fast.
