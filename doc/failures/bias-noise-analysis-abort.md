# Bias bench: noise analysis aborted

## Symptom
The first bias bench aborted in the noise analysis with "Too many iterations without convergence", although the operating point, ac and dc analyses before it converged.

## Cause
The noise analysis named the supply source vdd_dut, which has no ac value, as its input source. ngspice warned about the missing ac value and stopped the analysis with the convergence message. The same deck with a source that has an ac value as input runs.

## Fix
The noise analysis names the test current source itest, which has `ac 1`. The output noise does not depend on the input source. The bench keeps the Sparse solver because KLU breaks `.noise`.

## Run
signoff sim of the bias bench at tt, and a trimmed copy of its deck with only the operating point and the noise analysis.
