# Band search counts while the regulator recovers

## What failed

In the model's cold start the regulator is not within 1 mV of its level 200 ns after any search step, at
every corner (117 to 126 failures of regulator_not_recovered a corner). At ss and N = 8 the search chose
band 24 and locked at vctrl 0.723 V, 77 mV from the top of the tuning window. With the droop removed from a
scratch copy of the ss parameter file, it chose band 22 and locked at 0.457 V.

## Cause

The parameter files carry design review R12's droop, 30 mV for an 8-code step recovering in about 1 us. A
step up lowers vreg and the ring reads slow during the count, so the search keeps bits it should drop. The
regulator's own band-step response has not been simulated, so these figures are the review's estimate.

## Fix

Open. The regulator must be back within 1 mV 200 ns after a band step, or the settling time before each
count grows within the lock budget (design review R12). The ldo bench's band-step run, once it exists,
gives ldo.band_step_mv and ldo.recover_s for the parameter file. Run: `python3 model/coldstart.py --params
tests/cases/model_params_ss.json --workdir DIR`, model.
