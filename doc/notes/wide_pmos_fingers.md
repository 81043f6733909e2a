# Wide PMOS fingers lose their current

## What happened

The first array netlist drew bit 9's reference switch as one PMOS finger of 64 um. In a transient with an ideal buffer, bit 9's bottom plate crept from 0 V toward vref over tens of nanoseconds instead of reaching it within a few nanoseconds, so T never moved in p2 and the output stayed where it was.

## Cause

The kit's PSP cards for sg13_lv_pmos lose most of their drain current once a single finger is wider than about 12 um. At tt, with the gate at 0 V and the source at 0.6 V, the current per micron of width was:

| finger width | current per um |
|---|---|
| 5 to 12.5 um | 13 uA |
| 15 um | 12.3 uA |
| 20 um | 6.6 uA |
| 40 um | 0.6 uA |

A 64 um finger gave 11.7 uA in all, against 816 uA for the same width as 64 fingers. sg13_lv_nmos showed no such loss up to 40 um.

## Fix

tools/schematic.py now splits any device wider than 5 um into fingers of 5 um or less (ng), unless the caller sets ng. The array's switches were regenerated with it.
