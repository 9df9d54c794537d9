# Integral pump: net switch charge at the ends of vint

## Symptom
The net charge of the third reset pulse exceeds the 5 fC of the spur budget at two crossings:

| Crossing | vint 0.3 V (fC) | vint 0.6 V (fC) | vint 0.9 V (fC) |
|---|---|---|---|
| slow_cold (ss, 1.14 V, -40 C, wcs) | 0.45 | -1.95 | -5.21 |
| fast_hot_low (ff, 1.14 V, 125 C, bcs) | 2.89 | -0.51 | -6.60 |

At ss_bcs and ff_wcs the worst case is 4.4 fC. The current at slow_cold (87.3 µA up, 88.2 µA down) is the miss of the earlier note "Integral pump: current at slow and cold", unchanged.

## Cause
The charge moves with vint by about -6 to -9 fC from 0.3 to 0.9 V, and at 0.9 V the negative part of the current reaches -9.0 fC (slow_cold) and -11.8 fC (fast_hot_low) against 3.8 and 5.2 fC positive. Near the top of the range the sink's cascode has the most drain voltage and the source the least, so the down pulse carries more current and more switch charge than the up pulse. At 1.14 V the top of the range is 0.24 V from the supply, which is why both misses are at the low supply. This was not traced further than the split into positive and negative parts.

## Status
Open. The charge at 0.9 V needs the up and down switch charge matched over vint, or the spur budget must be checked at the lock point's vint, which is near 0.6 V after the band search.

## Run
`make crossings` (build/crossings/<crossing>/cp_int/), and a copy of the slow_cold and fast_hot_low decks run once by hand with the third reset pulse at vint 0.3, 0.6 and 0.9 V and the positive and negative currents integrated apart.
