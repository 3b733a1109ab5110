# Model drift runs: a 10 us crossing is not quasi-static

## What failed

With the operating point moved across its range in 10 us, the temperature cases at tt lost lock after 6.9 C
(from -40 C) and 7.3 C (from 125 C), far short of what one band can tune. The helper fired and the loop
slipped cycles while vctrl was still inside the window.

## Cause

The sub-sampling pump is clipped at gm times 0.4 V and drives vctrl for one ring period in N, about 0.5 uA
on average into 41.8 pF at tt. vctrl then moves at most 11 mV/us, or 1.9 MHz/us of ring frequency. The
temperature range moves the ring by about 160 MHz, so a 10 us crossing asks for 16 MHz/us, and the vdda
range asks for about 9 MHz/us.

## Fix

The drift runs take 300 us a crossing (`--drift-us`, default 300), which asks for about 0.5 MHz/us. The
first fault then comes where vctrl leaves the window, so the verdict measures the band's reach and not the
loop's slew. Run: `python3 model/coldstart.py --params tests/cases/model_params_tt.json --workdir DIR
--drift --drift-us 10`, model.
