# bias: systematic offset of the reference amplifier

## What failed

With the reference sources widened to w=120u, the amplifier held na and nb 5 to 10 mV apart (scratch .dc over temperature at tt, ss and ff). That error lands directly on the 54 mV of VT ln8, so the PTAT share and the temperature coefficient of vref were off by 10 to 20%, and worst at ff.

## Cause

The amplifier's PMOS loads (w=2u l=2u) ran at a much higher current density than the sources that rgate drives. od and rgate then sat at different levels, and the input pair worked at unequal drain voltages.

## Fix

The loads were sized to the sources' current density (now w=44u l=2u for 5 uA against w=60u l=2u for about 7 uA). na and nb now agree within 0.5 mV at 27 C and within 1.5 mV at 125 C.
