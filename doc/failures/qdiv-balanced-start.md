# qdiv stays at its balanced state

## Symptom
In the first qdiv bench run the divider outputs stayed within a microvolt of each other at every input frequency, so the bench reported no division.

## Cause
The two latches, the clock and the bias are exactly symmetric, and ngspice adds no noise in a transient. The ring therefore starts at its balanced operating point and never leaves it.

## Fix
Every deck that contains qpll_qdiv starts the ring with `.ic v(i_p)=1.1 v(i_n)=0.8` (qdiv, qbuf and quad benches). The closed-loop deck needs the same initial condition on the divider outputs. Mismatch samples break the symmetry by themselves, but the nominal run does not.

## Run
`signoff sim signoff/qpll.toml qdiv --corner tt` before and after the initial condition.
