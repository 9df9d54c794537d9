# Divider layout: Metal2 spacing inside the tail cells

## Symptom
The first DRC run (`signoff run signoff/qpll_qdiv.toml --only drc,lvs,pex`) reported 256 M2.b violations (Metal2 space 0.21 µm), first at (-4.66, 12.745), (-5.54, 12.745) and (-13.387, 12.745), along the top and bottom edges of every tail row.

## Cause
For w = 2 µm and l = 0.5 µm the kit's Magic generator extends the Metal2 of each source and drain strip to 0.97 µm from the finger centre and starts the Metal2 of the gate pads at 1.075 µm, only 0.105 µm away. The same generator is clean at w = 4 µm, where the gap is 0.255 µm, which is why the clock and track and hold cells passed.

## Fix
The 14-finger tail cells and the one-finger cells of the tail rows are generated with `viasrc 0 viadrn 0`, so their strips stay on Metal1. The script straps each strip up with a Via1 and a 0.3 by 0.5 µm Metal2 landing at the height of its own bus only (taila, vss or tailb), which keeps every landing at least 0.22 µm from the gate pads. The tail M2.b violations were gone in the next run.

## Run
`make layout` and `signoff run signoff/qpll_qdiv.toml --only drc,lvs,pex`, before and after the change.
