# Divider layout: loads missing from LVS

## Symptom
The first `signoff extract signoff/qpll_qdiv.toml qpll_qdiv` on the GDS from Magic failed: "the resistor at (9.1,29.6) has no EXTBlock (111/0), so it is no device", "rppd: 0 in the layout, 4 in the schematic", and vdd, i_p, i_n and q_p each lacked their rppd ends.

## Cause
Magic's GDS output style for the kit defines an EXTBLOCK layer for rppd, but the GDS it writes holds no 111/0 over the resistors. Without EXTBlock the kit's decks do not recognise the poly body as an rppd, so the four loads and the two dummies were left out of the layout netlist.

## Fix
`layout/extblock.py` runs in KLayout after Magic, as part of `make layout`. It copies the pSD that Magic draws around each resistor (the poly grown by 0.18 µm) onto EXTBlock in the resistor's own cell. The next extraction found all six resistors, dropped the two dummies and matched.

## Run
`make layout` and `signoff extract signoff/qpll_qdiv.toml qpll_qdiv`, before and after the script.
