# quad preset include fails at every corner

## Symptom
With the corner's preset chosen by `.if (vdd == ...)` blocks and an instance of a missing subcircuit in the `.else` block, every run of the quad bench stopped with "unknown subckt: xpreset tank_p no_quad_preset_at_this_corner", at tt, slow and fast alike.

## Cause
ngspice expands subcircuit instances before it drops the lines of the blocks that `.if` does not select, so the instance meant to fail an unknown corner failed every corner. `.ic` and element lines inside the blocks are dropped correctly.

## Fix
The `.else` block holds a diode with a model that does not exist. ngspice looks models up after the blocks are chosen, so only a supply and coil Q without a preset stop with "could not find a valid modelname" on that line.

## Run
`signoff sim signoff/qpll.toml quad --corner tt,slow,fast --samples 0` before and after the change, and a small deck with vdd outside the three corners.
