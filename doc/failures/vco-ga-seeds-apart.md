# VCO sizing from other seeds misses the pick

## Symptom
With the constraints reshaped to what the loop needs, the run from seed 7 finds 595 feasible and 423 near-optimal designs, but the runs from seeds 1, 2 and 3 share none of their near-optimal designs with it, and none of them holds the pick. Seed 1 finds designs with a gain spread of 0.0378 against the pick's 0.0491, and seed 2's GA reaches no feasible design at all.

## Cause
The feasible region holds many separate groups of designs with similar objectives and spreads, which differ in several genes at once (the coil, the pair widths, the bank MIM). The GA settles in one group, and the local search, which moves one gene by one or two steps, stays in it. Seeds 1 and 3 still find the same front in objective space: 300 of 310 and 284 of 284 of their near-optimal designs stay near-optimal with every run pooled.

## Fix
Not fixed. A run of 120 for 150 generations with 24 local-search designs, and a local search with steps of up to 8, left seeds 1, 3 and 7 in different groups, and a GA that also ranked the gain spread did not join them either. Joining the groups needs a search several times longer than the generator's test allows, or a search that pools several seeds.

## Run
`make vco-seeds JOBS=3` (model), and trial runs of the sizing from seeds 1, 3 and 7 at the larger settings, outside the project.
