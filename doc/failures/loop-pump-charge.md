# Loop: pump charge against phase error in the whole IP

## Symptom

The first ten-cycle runs at tt measured each pump's net charge per reference cycle from the channel currents of
its output switches. At zero phase error the proportional pump gave +6.9 fC and the integral pump about +3.7 fC,
and the charge grew by about 0.5 fC/ps where 140 uA gives 0.14 fC/ps. The loop's balance point was about -13 ps,
so 11 of 20 cycles had a charge of the wrong sign. A first count had also read every PMOS current with the wrong
sign, because PSP's ids flows from drain to source in an NMOS but from source to drain in a PMOS.

## Cause

The PFD outputs did not reach the rails within the reset pulse once they drove both pumps, so the switch drivers'
delay depended on the pulse width, and the up switch turned off about 32 ps after the down switch
(`doc/failures/cp_prop-pfd-drive.md` and its neighbours).

## Fix

The PFD's output stage and the pumps' switch drivers were resized against the real PFD. The ten-cycle runs then
gave a slope of about 0.16 fC/ps (cp_prop) and 0.12 fC/ps (cp_int), and a charge at zero error of about +1.2 and
+1.5 fC at tt with vint at 0.58 V. That offset still puts the balance point at about -8 to -12 ps, so the last cycle
of the leading run at tt (-12.7 ps) has +0.02 fC on vint, and lock_sign reads 1 at tt and 0 at slow. The row stays in
`signoff/pending`.

## Run

The `loop` bench at tt and slow (schematic), before and after the pump rework.

## Later runs

With the lock band taken from all sixteen band centres and the tuning fit through the measured centre, the
ten-cycle start at fast is corrected to within 0.15 MHz, so the leading run comes closer to its balance point:
its error falls from -40.0 to -6.5 ps, and in its last two cycles (-9.3 and -6.5 ps) the integral pump puts +0.26
and +0.69 fC on vint. Its charge crosses zero at about -11 ps, which puts about +1.7 fC on vint at zero error at
vint 0.43 V, against +0.21 fC that the pumps' own fit run (qpll_pfd driving both pumps on the bias cell, equal
40 fF loads on the inputs) measures at the same vint. lock_sign reads 2 at fast and 0 at slow (`loop` bench with
`signoff sim`, schematic). Where the extra charge in the whole IP comes from is not found yet; the row stays in
`signoff/pending`.

The extra charge came from the detector's drivers. In the IP ref_clk had qpll_refbuf's driver on 50 fF and
fb_clk div16's much smaller stage on 30 fF, and the PFD's dynamic flops time by edge rate. A pump fit driven that
way reproduced the whole IP: +1.24 and +1.66 fC at zero error at tt (failure note "PFD: static phase offset from
unequal input drivers"). With div16's output stage made qpll_refbuf's and fb_clk routed on the same 50 fF, the
pump fit with the IP's drivers gives -1.07 and -0.06 fC at zero error at tt and the ten-cycle runs -0.83 and
-0.02 fC, and lock_sign reads 0 at tt (`loop` bench with `signoff sim` on commit 6672a41, schematic). It reads 0
at slow and 1 at fast (commit 1966991), where the integral pump's own +0.37 fC at zero error still puts +0.04 fC
on vint at -1.6 ps in the last cycle of the leading run, so the row stays in `signoff/pending`.
