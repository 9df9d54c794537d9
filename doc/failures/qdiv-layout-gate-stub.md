# Divider layout: Metal2 stubs to the outer gate bars

## Symptom
The track and hold cells whose gates go to the outer gate bars (0.6 µm beyond the pad row) are reached on Metal2 stubs. DRC first reported 8 V2.c1 violations (no 0.05 µm Metal2 endcap on a Via2) at (4.55, 24.62), (2.73, 24.62), (-11.83, 18.98) and the other stub ends. Once that was mended it reported M2.b violations at the pads: 40, then 8 with a gap of 0.205 µm between a stub and the cell's centre source strip at (-2.83, 23.665), then 16 at the upper corners of the pads.

## Cause
The stub was 0.2 µm wide and ended 0.1 µm past its Via2, which leaves no endcap. The generator's gate pad is a 1.02 µm bar with 0.2 µm tabs that stand 0.045 µm out of it over each finger, so a 0.2 µm stub leaving the bar between two tabs makes 0.055 µm notches. The stub also started 0.15 µm below the pad centre, which brought its end within 0.205 µm of the centre source strip. A fill of 0.14 µm either side of the pad centre then left the tabs standing 5 nm out on the stub's side.

## Fix
The stub ends 0.15 µm past its Via2. The pad is filled out to its full width over 0.29 µm, 0.14 µm toward the diffusion and 0.15 µm toward the stub, which covers the tabs on the stub's side and keeps 0.215 µm to the strips, and the stub starts at the pad centre. DRC was clean after that.

## Run
`make layout` and `signoff run signoff/qpll_qdiv.toml --only drc,lvs,pex` after each change, with the edge pairs read from build/signoff/qpll_qdiv/drc/back.lyrdb.
