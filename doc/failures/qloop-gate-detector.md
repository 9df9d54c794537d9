# Spacing loops: slow gate detector

## Symptom
The first spacing detector, an inverter on the later phase into a NAND with the earlier phase and an output
inverter, read 2.04 to 2.38 mV/deg against the ideal 3.33 mV/deg in the qloop bench at tt, and its offset had
1.1° one sigma over eight mismatch seeds (plain ngspice runs of the bench's transient with the kit's tt
mismatch models, seeds 1 to 8, schematic). Its rising output came 69 ps after the earlier phase and its falling
output 98 ps after the later phase.

## Cause
The NAND's output rose slowly through its PMOS while the NMOS stack turned off, so the detector's falling edge
ended after the earlier phase had started to fall. That edge then moved with both phases, which cut the gain.
Each of the three stages added its own delay mismatch: with mismatch enabled on one group of devices at a
time, the input inverter, the NAND's two halves and the output inverter each gave 0.45 to 0.7° one sigma.
Larger devices at 0.2 µm cut the total only to 0.8° and slowed the edges further, because the first stage's
gate area is held to a few fF by the spine.

## Fix
The detector is now one stage: a PMOS passes the earlier phase to the output while the later phase is low,
and an NMOS about twice as strong pulls the output down on the later phase's rising edge. Both devices are
split in two at 0.2 µm. The gain is 3.15 to 3.18 mV/deg and the offset has 0.23° one sigma over the same
eight seeds (raw, before the four detectors' mean is taken out), for 7.8 fF on each spine. The qloop
bench's 16 samples at tt give 0.23 to 0.33° for the committed cell.
