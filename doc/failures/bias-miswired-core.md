# bias: miswired core and a start-up leg that stayed on

## What failed

The first scratch run gave 15 uA whatever the value of the source resistor, and the start-up node sat at 0.6 V while the core ran.

## Cause

The wide NMOS of the constant-gm pair had its drain on the resistor node, so the resistor carried no current and the start-up device alone set the current. Once that was mended, the start-up inverter (minimum-length NMOS driven by ngate at 0.44 V) was too weak to pull its output low, so the start-up device kept adding current.

## Fix

The wide NMOS now has its drain on pgate and its source on the resistor. The start-up node is held low by a copy of the core NMOS (w=4u l=2u, 10 uA when running) against a 1 uA pull-up, so the start-up device is off in every corner (start node below 25 mV).
