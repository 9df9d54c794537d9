# Quad bench window

Each sample of the `quad` bench now measures two cycles of ck0 from 4 ns in a transient to 5.5 ns. It used to
measure eight cycles from 3 ns in a transient to 7.2 ns. Every figure here is from the schematic cells with the
extracted qpll_qdiv, as `signoff sim` runs the bench through `signoff/qpll.toml`.

## Runs

The long run is a copy of the quad deck with a transient to 28 ns. It measures 24 cycles from 16 ns, and from
the same transient every window of 2 to 24 cycles that starts between 1 and 16 ns. It ran on seeds 1, 2 and 3 at
tt and at slow (`--samples 3`, through a copy of `signoff/qpll.toml` that names the copied deck). The changed
deck then ran on the same six samples, and each of its figures equals the matching window of the long run.

These runs start from the preset that `benches/quad_preset.py` writes from nominal long starts of the resized
cells, the tt and slow blocks of `spice/quad_preset.spice` at that time. The preset before it was written before the
oscillator was resized. Its tt block carried 29.97 mA through the coil, while a long start of the resized
oscillator peaks at 34.25 mA. From that preset the spacing error was still moving after 10 ns, and the former deck
read 0.38 to 0.56° away from the long run on these six samples.

## Spacing error

| Sample | Corner | 24 cycles from 16 ns (°) | 2 cycles from 4 ns (°) | Difference (°) |
|---|---|---|---|---|
| seed 1 | tt | 2.7117 | 2.7339 | +0.0221 |
| seed 2 | tt | 0.6214 | 0.6010 | -0.0204 |
| seed 3 | tt | 3.7495 | 3.7322 | -0.0173 |
| seed 1 | slow | 4.8095 | 4.8110 | +0.0015 |
| seed 2 | slow | 2.1281 | 2.0872 | -0.0409 |
| seed 3 | slow | 3.8305 | 3.8022 | -0.0283 |

The table below gives the largest difference from the long run over the six samples for other windows. Slow
seed 2 settles slowest and sets every entry. No window that starts at 2.5 or 3 ns comes within 0.05° in four
cycles or fewer. Two cycles from 4 ns end at the third ck0 edge, near 5.2 ns, which is the earliest end of any
window run that is within 0.05°. The former window ended near 6.4 ns.

| Start | 2 cycles (°) | 3 cycles (°) | 4 cycles (°) | 8 cycles (°) |
|---|---|---|---|---|
| 2.5 ns | 0.094 | 0.083 | 0.074 | 0.055 |
| 3 ns | 0.069 | 0.062 | 0.058 | 0.045 |
| 4 ns | 0.041 | 0.039 | 0.036 | 0.030 |

## Other figures

The duties keep their definition, the first pulse of each phase over the mean period of the measured cycles.
Supply power and the ibias_cml line current are now averaged over the measured periods of ck0, from the first
edge to the closing one. The span from start to stop is now 1.5 ns and ends inside a period. Against the long
run the new window moves the duties by at most 0.06 percentage points, the power by 0.003 mW and the line current
by 0.006 µA. The output frequency reads 0.001 GHz higher, as it did in the former window, because the frequency
still falls slowly after 5 ns.

## CPU time

One sample, as `/usr/bin/time` reports user and system time for the run folder's deck. Each was run twice,
with two or three runs at a time beside other jobs at a load of 7 to 13 on eight cores. Before is the former
deck with the committed preset, and after is the new deck with the new preset. With the committed preset the
new deck took 62.4 s at tt and 51.3 s at slow. About 3 s of each run goes to the netlist and the operating
point.

| Sample | Before (s) | After (s) |
|---|---|---|
| tt, seed 1 | 76.6, 73.4 | 53.5, 52.8 |
| slow, seed 1 | 62.0, 67.2 | 51.4, 53.6 |

## Preset start against the kicked start

The preset was written again after the oscillator's tail current moved to the pump reference, from nominal long
starts of the committed cells (commit 7d460fc, of an earlier history whose changes commit 8743f28 holds). The bench on this preset was compared with a start that owes
nothing to the preset: a copy of the quad deck with the preset's include replaced by the long start it is written
from (a 200 µA kick into the tank and the divider held unbalanced), run to 28 ns and measured over 24 cycles of ck0
from 16 ns. Both ran on seeds 1, 2 and 3 at tt, slow and fast (`signoff sim signoff/qpll.toml quad --corner CORNER
--samples 3` on commit 7d460fc, the kicked copy through a copy of `signoff/qpll.toml` that names it), schematic
cells with the extracted qpll_qdiv. All nine samples agree within 0.03°, and the preset reads a little lower on
every one.

| Sample | Corner | Kicked start, 24 cycles from 16 ns (°) | Preset, 2 cycles from 4 ns (°) | Difference (°) |
|---|---|---|---|---|
| seed 1 | tt | 2.1470 | 2.1384 | -0.0086 |
| seed 2 | tt | 2.9349 | 2.9177 | -0.0171 |
| seed 3 | tt | 4.0655 | 4.0512 | -0.0142 |
| seed 1 | slow | 3.5680 | 3.5573 | -0.0107 |
| seed 2 | slow | 3.8601 | 3.8316 | -0.0285 |
| seed 3 | slow | 5.8310 | 5.8102 | -0.0208 |
| seed 1 | fast | 1.2962 | 1.2924 | -0.0039 |
| seed 2 | fast | 2.3842 | 2.3781 | -0.0061 |
| seed 3 | fast | 2.5916 | 2.5828 | -0.0088 |

On the same samples the preset moves the duties by at most 0.05 percentage points, the output frequency by at
most 0.003 GHz, the ibias_cml line by at most 0.04 µA and the power by at most 0.021 mW. The deck's start check
read +0.56 to +0.79 % on the nine preset runs (preset_peak_error_pct, against its limit of 2 %). The kicked copy's
long start gives a zero preset current, so its check stands aside.

### Earlier comparison

The preset written when the ibias_cml line of qpll_bias was rebuilt (commit ebf1e72, 204.8 µA at tt in place
of 150) was compared in the same way at tt and slow only, on the cells of that commit. All six samples agreed
within 0.05°. The first comparison of this kind, on the preset of the earlier oscillator sizes, had one slow
sample 0.064° off.

| Sample | Corner | Kicked start, 24 cycles from 16 ns (°) | Preset, 2 cycles from 4 ns (°) | Difference (°) |
|---|---|---|---|---|
| seed 1 | tt | 1.9252 | 1.9707 | +0.0455 |
| seed 2 | tt | 1.9954 | 1.9602 | -0.0351 |
| seed 3 | tt | 5.7602 | 5.7482 | -0.0120 |
| seed 1 | slow | 2.3165 | 2.3563 | +0.0398 |
| seed 2 | slow | 2.4997 | 2.4668 | -0.0329 |
| seed 3 | slow | 7.2432 | 7.2194 | -0.0238 |

The window table above was measured on the preset before the line was rebuilt and was not run again on either
later preset.

## Preset written again after the bias cell's start-up devices

The bias cell gained its start-up devices (commit f2e362e) after the preset was written, so `benches/quad_preset.py`
was run again on nominal runs of the quad bench (`signoff sim signoff/qpll.toml quad --corner tt,slow,fast
--samples 0`, schematic with the extracted qpll_qdiv, steps of at most 4 ps). The long starts reached the same
instants (11.8313, 11.8632 and 11.7911 ns into them at tt, slow and fast, against 11.8312, 11.8628 and 11.7911),
the release currents moved by at most 0.04 %, and no held net moved by more than 2.5, 0.7 and 5.6 mV. On the new
preset the nominal bench gives a first coil current peak 0.57, 0.51 and 0.45 % off the long start's (limit 2 %),
and the same figures as on the old preset within 0.005°:

| Corner | Spacing error, old preset (°) | New preset (°) | Loops open, old preset (°) | New preset (°) | Loops open, kicked start, 8 cycles from 12 ns (°) |
|---|---|---|---|---|---|
| tt | 0.0286 | 0.0275 | 0.1393 | 0.1397 | 0.1658 |
| slow | 0.1332 | 0.1321 | 0.7161 | 0.7158 | 0.6637 |
| fast | 0.1673 | 0.1651 | 0.2425 | 0.2466 | 0.1330 |

The last column is the crossings' quad run (the bench with the preset's include replaced by its long start,
`benches/crossings.py`) at the sign-off corners without mismatch, on the same cells, with its first window of
eight ck0 cycles from 12 ns. It is not the comparison of the tables above, whose kicked runs were measured over
24 cycles from 16 ns on mismatch samples: against it the preset's first window reads 0.03° lower at tt, 0.05°
higher at slow and 0.11° higher at fast, more than the 0.05° of the earlier comparisons, and the run of 24
cycles was not made on this preset. CI run Q used the preset before this one, and CI run S, the README's, used
this one: its 60 samples gave the same figures (1.44° at tt and 1.14° at fast over 20, none of the 20 at slow
at its equilibrium).
