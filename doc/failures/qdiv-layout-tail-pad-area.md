# Divider layout: small gate pads of the one-finger tail cells

## Symptom
DRC reported 24 M2.d violations (Metal2 area under 0.144 µm²) at (0, 0.88), (0, 3.32), (0, 4.08) and 21 more places, one at each gate pad of the one-finger cells in the tail rows (M0, the centre dummies and the end dummies), and 4 M1.a violations (Metal1 width under 0.16 µm) at (-0.153, 6.457) and its like in the two M0 rows.

## Cause
A one-finger cell at l = 0.5 µm gets a gate pad whose Metal2 is 0.28 by 0.29 µm, 0.081 µm², and nothing else is joined to it when the pad is not used. In M0, the Metal1 jumper that ties the drain to the gate ended 0.085 µm inside the gate pad, which left a sliver narrower than 0.16 µm where the two met.

## Fix
The script widens both Metal2 pads of each one-finger tail cell to 0.6 µm (0.174 µm²). That is clear of the source and drain strips only because the tail strips no longer carry Metal2 (note "Metal2 spacing inside the tail cells"). The M0 jumper now runs the full height of the gate pad. Both rules were clean in the next run.

## Run
`make layout` and `signoff run signoff/qpll_qdiv.toml --only drc,lvs,pex`, before and after the change.
