# Quad bench: a stop that never came

## Symptom
At slow, samples that needed more than four or five steps of the equilibrium search stopped moving: from one
window on, every control line kept its value to a few microvolts whatever the search asked, and the residual
crept along with no change of spacing until the step limit. The log held no "condition met" line after the
nineteenth stop.

## Cause
Each window, charge and preset ended on `stop when time = T`. That condition holds only when the transient
lands on T within a few ulps. From about the twentieth stop on it no longer landed there, the `resume` ran on
to the end of the transient, and every later window was read from that one run with no charge applied. Samples
that converged within four steps, every one at tt and fast in CI run L, were not touched; the slow samples of
run L that took more steps were.

## Fix
The deck clears the old stops with `delete all` before it sets the next one, stops on `time ge T`, and checks
after every `resume` that the transient stopped within 1 ps before and 5 ps after T, or the run fails.
