#!/bin/bash
# qbuf delay sweep
set -e
corner=${1:?usage: benches/qbuf_dly_sweep.sh tt|slow|fast}
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# Pick the corner's models, temperature and supply
case $corner in
  tt) mos=mos_tt; res=res_typ; cap=cap_typ; temp=27; vdd=1.2 ;;
  slow) mos=mos_ss; res=res_wcs; cap=cap_wcs; temp=125; vdd=1.14 ;;
  fast) mos=mos_ff; res=res_bcs; cap=cap_bcs; temp=-40; vdd=1.26 ;;
  *) echo "qbuf_dly_sweep: unknown corner $corner"; exit 1 ;;
esac

# Write the deck into its own run folder
run=$root/build/qbuf_dly_sweep/$corner
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
{
  head -1 "$root/benches/qbuf_dly_sweep.sp"
  echo ".lib $models/cornerMOSlv.lib $mos"
  echo ".lib $models/cornerRES.lib $res"
  echo ".lib $models/cornerCAP.lib $cap"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  tail -n +2 "$root/benches/qbuf_dly_sweep.sp" | sed "s#^.include \([a-z]\)#.include $root/\1#"
} > "$run/run.sp"

# Run it and print each point against the mid point
echo "qbuf_dly_sweep: $corner in $run"
cd "$run"
PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
python3 - run.log <<'PY'
import sys
rows = []
for line in open(sys.argv[1]):
    if line.startswith("sweep "):
        words = line.split()[1:]
        rows.append({words[k]: float(words[k + 2]) for k in range(0, len(words), 3)})
if len(rows) != 5:
    sys.exit("qbuf_dly_sweep: %d of 5 points measured" % len(rows))
mid = rows[2]
for row in rows:
    period = row["period_ps"]
    rise = (row["rise_ns"] - mid["rise_ns"]) * 1e3
    fall = (row["fall_ns"] - mid["fall_ns"]) * 1e3
    duty = ((row["fall_ns"] - row["rise_ns"]) * 1e3 % period) / period * 100
    print("dly %.3f V: rise %+.2f ps (%+.2f deg), fall %+.2f ps, duty %.2f %%"
          % (row["dly_v"], rise, 360 * rise / period, fall, duty))
PY
