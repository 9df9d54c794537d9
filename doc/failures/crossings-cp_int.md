# Integral pump: current at slow and cold

## Symptom
At the slow_cold crossing (ss, 1.14 V, -40 C, wcs passives) the cp_int bench gave 87.3 µA up and 88.2 µA down, against 100 µA ± 10 %. Mismatch (3.9 %), compliance (96.9 %) and the preset error stayed within their criteria. At fast_hot_low the current was 109.6 µA, just inside the limit. The bench drives ibias_cp with its own ideal 10 µA.

## Likely cause
The integral pump shares the source arrangement of the proportional pump: NMOS sources with their drains about 0.15 V above vss, widened by 23 % to give 100 µA at that drain voltage, and a PMOS replica that copies the sink. At ss and -40 C the sources go deeper into triode, so up and down fall together. This was not confirmed with an operating-point run.

## Status
Not fixed, this is future work. The integral gain moves with the current (about -13 % here), which the loop model should see at this crossing.

## Run
`make crossings`, crossing slow_cold (run folder build/crossings/slow_cold/cp_int/).
