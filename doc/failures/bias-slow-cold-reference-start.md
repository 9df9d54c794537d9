# Bias: the pump reference comes up after fast start at ss, 1.14 V and -40 °C

## Symptom
At the slow_cold crossing (ss, 1.14 V, -40 °C, wcs passives) the bias bench's power-up case settled the tail
gate within 1 mV 27.0 µs after pd release and vvar 32.3 µs after it, while the controller opens its first band
search window 3.03 µs after pd release. The cold bench (`signoff sim signoff/qpll.toml cold --corner slow --at
temp=-40`, model with the RTL, oscillator silent until the bias has settled) then raised cal_error and never
locked within 60 µs.

## Cause
Two outputs missed the end of fast start. The first was the tail. The core is up 0.2 µs after pd release and
nbias_f by about 0.5 µs, but gpcp starts at vdd (pulled there in power-down) and only the pump reference
amplifier's tail, about 5 µA at this crossing, pulls it down through CCP and the gates of MPREF, MPCP and MPVR
(about 7 pF). gpcp reached its value 1.4 µs after pd release. Only then did MNVCO and the boost sink their
current, after fast start had ended, so the 40 pF tail gate filter charged through RVT with no boost (about
4 µs time constant at wcs).

The second was vvar. vvar_d sits only 85 mV below vdd here, so its sources run in triode and slow down near the
top, and the 2 µm fast-start switches between vvar_d and vvar are both weak near mid-supply. vvar was 6 mV short
when fast start ended and recovered behind its 1.6 MΩ filter with a time constant of about 19 µs.

## Fix
- MNSL (4 µm / 0.13 µm, gate on vfilt, source on vx_cp through MNSLS, which opens in power-down) pulls gpcp down
  at power-up. It turns itself off once vx_cp is a threshold below vfilt, so it never acts near the operating
  point and the amplifier finishes the last 50 mV. gpcp now settles 0.77 µs after pd release at slow_cold.
- MNVPU (4 µm / 0.13 µm, gate on fast_start) lifts vvar to a threshold below vdd at once during fast start and is
  off above it and after fast start. Its drain is fed through MPVPU, which is on during fast start alone.
- MPVF and MNVF are 8 µm wide.

Power-up case of the bias bench as it was then, with pd released 0.1 µs after the 1 µs supply ramp and
fast_start held high from the start of the ramp, each output's last excursion beyond 1 mV (1 % for the currents)
after pd release, in µs (`signoff sim`, schematic; ss_bcs and ff_wcs from the bench deck with `make crossings`'
header):

| Output | slow_cold before | slow_cold after | tt after | slow after | fast after |
|---|---|---|---|---|---|
| vrest | 0.79 | 0.80 | 0.65 | 0.72 | 0.53 |
| vvar | 32.3 | 0.69 | 0.70 | 0.75 | 0.60 |
| tail gate | 27.0 | 0.97 | 0.44 | 0.60 | 1.15 |
| ibias_cp | 1.34 | 0.77 | 0.45 | 0.50 | 0.37 |

At the other three crossings every output settled within 1.01 µs (the tail gate within 1.00 µs, vvar within
0.90 µs).

The bench now drives fast_start as qpll_ctrl does, low while pd is high, and releases pd 20 µs after the ramp,
the least rst_n low time of the datasheet (note "Bias bench: fast_start held high in power-down"). The same
outputs then settle as follows (`signoff sim signoff/qpll.toml bias` at tt, slow and fast and at slow with `--at
temp=-40`, schematic):

| Output | slow_cold | tt | slow | fast |
|---|---|---|---|---|
| vrest | 0.92 | 0.69 | 0.79 | 0.55 |
| vvar | 0.92 | 0.75 | 0.82 | 0.62 |
| tail gate | 1.45 | 0.42 | 0.56 | 1.16 |
| ibias_cp | 0.74 | 0.49 | 0.58 | 0.43 |

At the other three crossings every output settles within 1.00 µs (vvar within 0.93 µs; the bench deck with
`make crossings`' header). With pd released 0.1 µs after the ramp the tail gate settles 21.1 µs after pd release
at slow_cold, so this repair holds for the start-up that the datasheet asks for, not for a shorter rst_n. The operating point, output impedance and noise figures of the bench are unchanged at every corner.
At fast the tail gate settled 0.65 µs after pd release before, and its 1.15 µs now is the same waveform read
against the 1 mV bound: when fast start ends, the switches leave the gate 1.0 mV above its final value in both
cells, and it then decays with the filter's time constant. With fast_start held high in power-down, which the bench does and the controller never does, MNVPU adds
2 µA of leakage at ff, 1.26 V and 125 °C (10.5 µA against 8.5 µA); with fast_start low the new devices add
0.05 µA there.

## Attempts that failed
- A boost of the amplifier's tail during fast start (four units from nbias) brought slow_cold to 0.97 µs, but at
  slow (125 °C) the boosted tail overloaded the 4 µm mirror load, gpcp fell to 0.24 V and the tail gate settled
  at 20.3 µs; at tt it settled at 8.1 µs.
- One or two extra tail units from ngate stepped gpcp when fast start ended (ibias_cp moved by 1.6 %), and the tail
  gate settled 3.0 and 3.7 µs after pd release at slow_cold.
- MNSL at 8 µm gave no earlier gpcp, because it stops where vx_cp is a threshold below vfilt whatever its width.
- MNVPU with its drain on vdd worked the same in the power-up case, but the operating point of the model bench's
  clock-chain deck at tt (the chain on the bias cell, fast_start low) then failed after gmin and source stepping,
  also with MNVPU's gate tied to ground. With MPVPU in series, as with MNVPU left out, it converges after dynamic
  gmin stepping.
- Eight units of vvar boost in place of four brought vvar in at slow_cold, but their 80 µA through vrest's output
  impedance moved vvar by 1.4 mV when fast start ended, so vvar settled 5.8 and 5.0 µs after pd release at ff_wcs
  and fast_hot_low.

## Run
The bias bench with `signoff sim signoff/qpll.toml bias --corner tt,slow,fast` and `--corner slow,fast --at
temp=-40,125`, on the committed cell and on each version; the power-up copy alone, with the cell's inner nodes
written every 5 ns, at the seven corners and crossings from a scratch deck; the cold bench at slow with the
temperature at -40 °C before and after the fix.
