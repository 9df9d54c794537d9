# qbuf outputs stop at the slow corner

## Symptom
At slow (ss, 1.14 V, 125 C) the qbuf bench found no complete cycle of the four phases. ck0 stayed low and ck180 stayed high, while the divider and the converters still toggled.

## Cause
At slow the self-biased slicer gives only about 0.4 V peak to peak at 2.4 GHz, and the inverter chain after it (slicer, 10u/20u, 32u/64u) did not restore full swing into the 200 fF spine and four lanes. Cross-coupled inverters (2u/4u) between the complementary second-stage nodes, added to bring the duty cycle from 42 % to 49 % at tt, made it worse, because they latched the pair and the second stage could not flip it.

## Fix
The strong cross-coupling was removed, and the chain after the slicer got one more stage (slicer 6u/12u, then 15u/30u, 16u/32u and the 32u/64u driver, each split into equal instances). The converter outputs were swapped to keep the output polarity. The outputs now reach both rails at slow and fast.

## Open
The duty cycle at slow is about 60 % (51 % at tt), and the qbuf power at tt is about 12 mW against the planned 8 mW.

## Run
`signoff sim signoff/qpll.toml qbuf --corner slow` before and after the extra stage.
