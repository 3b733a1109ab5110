# Model bench: last ISF phase read over its own kick

## Symptom

With the kicks of the ring's ISF run three cycles apart instead of six, the synthetic known-answer test
of python/bauquad/ringnoise.py read about half the true h for the last of the phase kicks.

## Cause

kick_schedule put the first kick of the linearity pair count x spacing cycles after the start, which is
only spacing - 1 + 1/count cycles after the last phase's kick. The phase a kick leaves is read over the
two cycles before the next kick, so with a spacing of three that window began a few picoseconds after the
last phase's kick, before the ring had taken up the shift. Six cycles apart the gap was five cycles and hid
the fault.

## Fix

The pair now starts one whole spacing after the last phase's kick (count x spacing + 1 cycles from the
start, still on a rising crossing). tests/test_ringnoise.py checks the gaps between kicks.
