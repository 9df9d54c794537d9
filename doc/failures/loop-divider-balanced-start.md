# Loop: quadrature divider never left its balanced state

## Symptom

The start run of the `loop` bench at tt saw no fb_clk edge after div_rst was released. The oscillator ran at full swing and qpll_vcobuf drove clk_p and clk_n, but i_p, i_n, q_p and q_n all moved together at twice the clock rate, so fb_tap and the four lane clocks stayed still.

## Cause

The operating point puts the two CML latches of qpll_qdiv exactly at their balanced state, and a noiseless transient has nothing to push the ring off it. An initial condition on i_p and i_n alone did not help, because the ring lost that state while the tank was still growing from its kick.

## Fix

The deck injects a 100 ps differential current pulse of 500 uA between i_p and i_n at 2 ns, once the clock has reached full swing. It is a start-up stimulus of the testbench only, like the tank kick, and it ends 4 ns before div_rst is released.

## Run

The `loop` bench start run at tt with the scratch top level (filter, window comparator and prescaler still missing), before and after the kick was added.
