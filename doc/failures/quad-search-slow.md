# Quad bench: the equilibrium search at slow

## Symptom
In CI run M 17 of the 20 slow samples did not find their loops' equilibrium in eight steps, while every tt
sample and every fast sample that ran whole found it in three to five. At slow the residuals wandered by tenths
of a degree from window to window, and some lines crept towards the top of their swing over several steps.

## Cause
At slow the detectors' gain for small moves is about a third of their gain over the open spread, each detector
sags against its averaging node by 0.1 to 0.45 where tt gives about 0.16, a line near the top of its swing moves
its phase by only 10 to 15°/V, and several samples need more advance than the actuator's 11°. Broyden's update
learns the Jacobian from moves of tenths of a millivolt that the windows' scatter blurs, so the steps overshoot
and undershoot in turn. Secant gains per actuator (the method before) failed the same samples.

## Fix
None yet. The slow samples fail plainly and the row stands in `signoff/pending` as not measured at slow. The
actuator's range at slow and a Jacobian read from larger, deliberate moves are the next steps.
