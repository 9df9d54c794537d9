# Proportional pump with 7 µA units at the crossings

## Symptom
With 7 µA units the cp_prop bench holds its currents inside 10 % at every crossing but three figures miss:

| Crossing | Figure | Value | Criterion |
|---|---|---|---|
| slow_cold (ss, 1.14 V, -40 C, wcs) | i_full_ua | -0.054 µA | 217 µA ± 10 % |
| slow_cold | net_charge_max_fc | 6.90 fC | at most 5 fC |
| ss_bcs (ss, 1.2 V, 27 C, bcs) | net_charge_max_fc | 5.63 fC | at most 5 fC |
| fast_hot_low (ff, 1.14 V, 125 C, bcs) | cal_dn_ua | 23.89 µA | 21 µA ± 10 % |

The figures of the earlier note "Proportional pump: current at slow and cold" were taken with 5 µA units. At k = 20 the current is now 126.6 µA up at slow_cold (-9.6 %) and 150.7 µA at fast_hot_low (+7.6 %), both inside the criterion.

## Cause
The full-code figure is a bench artefact, not the pump. At slow_cold the operating point at k = 31 needs ngspice's transient operating point after gmin and source stepping fail, and that run takes the up and upb sources at their pulse value at time zero (up low) instead of the dc value the deck sets, so the whole current goes to the dump node. The same deck with plain dc sources on up, upb and ptrim0 to ptrim4 gives 195.4 µA at k = 31 (-10.0 %, just inside). In the same sequence the operating points for i_lsb, cal_up, cal_dn and off_na kept their dc values.

The net charge is the sink's. Over the third reset pulse at slow_cold the charge is -4.56, -5.92 and -6.90 fC at vfine 0.5, 0.6 and 0.7 V (at ss_bcs -3.15, -4.47 and -5.63 fC), and the negative part of the current grows from -6.2 to -9.9 fC while the positive part grows only from 1.7 to 3.0 fC. At tt the same figure is -3.5 fC at 0.6 V, so the slow transistors add about 2 fC on the down side. The detector case at zero error, with both pumps on qpll_pfd, gives only -1.5 fC at slow_cold; why it is smaller than the bench's own pulse case was not looked into.

cal_dn at fast_hot_low is 4.8 % above cal_up (22.79 µA) at code 3, while k = 20 matches within 1 %. The source correction that sets the unit current at its low drain voltage overshoots at ff and 125 C, as the earlier note found, and the three-unit sink carries more of it. This was not confirmed with an operating-point run.

## Status
Open. The cp_prop bench should drive up, upb, dn and dnb from dc sources for its operating points, so that a transient operating point cannot change the inputs. The down-side switch charge at slow transistors needs a change of the sink's switches or dummies to bring the worst case under 5 fC, and the spur bench should be run at the slow corner with it.

## Run
`make crossings` (build/crossings/<crossing>/cp_prop/), and two copies of the slow_cold deck run once by hand: the operating points at codes 1 to 31 with the deck's sources and with plain dc sources, and the third reset pulse at vfine 0.5, 0.6 and 0.7 V at slow_cold and ss_bcs with the positive and negative parts integrated apart.
