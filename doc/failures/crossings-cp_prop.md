# Proportional pump: current at slow and cold

## Symptom
At the slow_cold crossing (ss, 1.14 V, -40 C, wcs passives) the cp_prop bench gave 87.3 µA up and 88.2 µA down at k = 20, 134.9 µA at k = 31 and 4.40 µA per LSB, all more than 10 % below nominal. At fast_hot_low (ff, 1.14 V, 125 C, bcs) the LSB rose to 5.56 µA (+11 %) and the k = 20 current to 109 µA. The mismatch stayed below 1.5 % and the compliance above 98 % at every crossing. The bench drives ibias_cp with its own ideal 10 µA, so the bias cell plays no part in these figures.

## Likely cause
Up and down fall together, so the error sits in the common NMOS sources, which the PMOS side copies through its replica. The sources run with their drains about 0.15 V above vss, and their width is made 23 % larger than the reference ratio to bring the current back to 100 µA at that low drain voltage. That correction is set at the sign-off corners. At ss and -40 C the threshold and saturation voltage are highest, so the sources sit deeper in triode and the correction falls short, and at ff and 125 C it overshoots. This was not confirmed with an operating-point run.

## Status
Not fixed, this is future work. The proportional current is trimmed by ptrim in the loop, so the k = 20 figure alone matters less than the LSB, which sets the trim step.

## Run
`make crossings`, crossings slow_cold and fast_hot_low (run folders build/crossings/<crossing>/cp_prop/).
