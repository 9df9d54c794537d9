# qdiv fails at the slow corner

## Symptom
The qdiv bench failed at slow (ss, 1.14 V, 125 C) with a divider output of about 15 mV, while tt and fast divided over 4.45 to 5.15 GHz.

## Cause
The VCO buffer shifted its output common mode down by 250 ohm times its tail current, which put the clock at about 0.62 V at slow. The latch tail node then sat near 0.1 V, so the tail transistor was in triode and delivered about 0.7 mA instead of 1.2 mA.

## Fix
The level-shift resistor in qpll_vcobuf was cut to 150 ohm (clock common mode about 0.75 V at tt, 0.74 V at slow), and the latch tails were raised to 1.4 mA.

## Run
`signoff sim signoff/qpll.toml qdiv --corner slow` before and after.
