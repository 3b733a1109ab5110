# Lock lost when temperature or vdda drifts after calibration

## What failed

Every temperature and vdda drift case of the model loses lock at tt, ss and ff. Locked at one end of the
range and moved to the other in 300 us, the loop held for 5 to 49 C of the 165 C and for 13 to 67 mV of the
150 mV of vdda before vctrl left the 0.30 to 0.80 V window.

## Cause

At a fixed vreg the ring moves about -0.165% per degree, 27% over the range, and vreg follows vdda with
0.8 V/V, which moves the ring by about 14% over the vdda range. One band tunes only +6.8 and -5.2% across the
window, and the search may leave vctrl anywhere in it.

## Fix

Open, as in the plan's Drift after lock: a regulator reference from the bias block that follows neither
rail, with a temperature coefficient set against the ring's, and band windows that cover what is left. The
drift runs must be repeated with the parameter files of the redesigned ring and regulator. Run: `python3
model/coldstart.py --params tests/cases/model_params_CORNER.json --workdir DIR --drift`, model.
