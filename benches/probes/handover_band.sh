#!/usr/bin/env bash
set -euo pipefail

deck=$(cd "$(dirname "$0")" && pwd)/handover_band.sp
pdk_root=${PDK_ROOT:-/opt/pdk}
run_root=$(mktemp -d /tmp/handover_band.XXXXXX)
export OMP_NUM_THREADS=1
echo "run_root = $run_root"

for corner in "ff 125" "tt 27" "ss -40"; do
  read -r process temp <<< "$corner"
  for vdd in 3.3 2.5; do
    run=$run_root/${process}_${temp}_${vdd}
    mkdir -p "$run"

    # ONE RUN FOLDER A CORNER
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$run/.spiceinit"
    sed -e "s|^\.lib .*|.lib $pdk_root/sky130A/libs.tech/combined/sky130.lib.spice $process|" \
        -e "s|^\.temp .*|.temp $temp|" \
        -e "s|^\.param vdd=.*|.param vdd=$vdd|" \
        "$deck" > "$run/handover_band.sp"

    start=$(date +%s.%N)
    (cd "$run" && ngspice -b handover_band.sp > ngspice.log 2>&1)
    end=$(date +%s.%N)

    # WINDOW CHECKS
    echo "# $process $temp C $vdd V"
    grep -E '^[a-z_]+ = ' "$run/ngspice.log"
    awk -v vdd="$vdd" -v start="$start" -v end="$end" '
      /^vn_half = / { n = $3 }
      /^vp_half = / { p = $3 }
      function inside(x, low, high) { return (x >= low && x <= high) ? 1 : 0 }
      END {
        printf "vn_half_in_0v8_window = %d\n", inside(n, 0.8, vdd - 0.9)
        printf "vp_half_in_0v8_window = %d\n", inside(p, 0.8, vdd - 0.9)
        printf "vn_half_in_0v4_window = %d\n", inside(n, 0.4, vdd - 0.6)
        printf "vp_half_in_0v4_window = %d\n", inside(p, 0.4, vdd - 0.6)
        printf "run_seconds = %.2f\n", end - start
      }' "$run/ngspice.log"
  done
done
