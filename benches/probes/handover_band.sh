#!/usr/bin/env bash
set -euo pipefail

deck=$(cd "$(dirname "$0")" && pwd)/handover_band.sp
pdk_root=${PDK_ROOT:-/opt/pdk}
well=${WELL:-tail}      # tail or vdd
itail=${ITAIL:-20u}
run_root=${RUN_ROOT:-$(mktemp -d /tmp/handover_band.XXXXXX)}
export OMP_NUM_THREADS=1

case $well in
  tail) well_node=sp ;;
  vdd) well_node=vdd ;;
  *) echo "WELL must be tail or vdd, not $well" >&2; exit 2 ;;
esac

echo "run_root = $run_root"
echo "well = $well"
echo "itail = $itail"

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
        -e "s|^\.param itail=.*|.param itail=$itail|" \
        -e "s|^vwell nw sp 0.*|vwell nw $well_node 0|" \
        "$deck" > "$run/handover_band.sp"

    start=$(date +%s.%N)
    (cd "$run" && ngspice -b handover_band.sp > ngspice.log 2>&1)
    end=$(date +%s.%N)

    echo "# $process $temp C $vdd V"
    grep -E '^[a-z_]+ = ' "$run/ngspice.log"

    # LOOP-BENCH STEPS ACROSS EACH BAND
    # The grid is held in whole millivolts, so coarse and fine steps that coincide are counted once.
    awk -v vdd="$vdd" -v start="$start" -v end="$end" '
      /^vn_tenth = / { n10 = $3 }
      /^vn_half = / { n50 = $3 }
      /^vn_most = / { n90 = $3 }
      /^vp_most = / { p90 = $3 }
      /^vp_half = / { p50 = $3 }
      /^vp_tenth = / { p10 = $3 }

      function inside(x, low, high) { return (x >= low && x <= high) ? 1 : 0 }

      function make_grid(low_mv, high_mv,   top, k, v) {
        split("", grid)
        top = int(vdd * 1000 + 0.5)
        for (k = 0; k <= 20; k++) grid[int(k * top / 20 + 0.5)] = 1
        for (v = low_mv; v <= high_mv; v += 25) grid[v] = 1
        count = 0
        for (v = 0; v <= top; v++) if (v in grid) count++
        return count
      }

      # steps inside [a, b] and the widest gap between neighbouring steps that spans part of it
      function cover(name, a, b,   top, v, last, inside_count, gap) {
        top = int(vdd * 1000 + 0.5)
        a = a * 1000; b = b * 1000
        last = -1; inside_count = 0; gap = 0
        for (v = 0; v <= top; v++) {
          if (!(v in grid)) continue
          if (v >= a && v <= b) inside_count++
          if (last >= 0 && v > a && last < b && v - last > gap) gap = v - last
          last = v
        }
        printf "%s_steps = %d\n%s_widest_gap_mv = %d\n", name, inside_count, name, gap
      }

      END {
        if (n10 == "" || n50 == "" || n90 == "" || p10 == "" || p50 == "" || p90 == "") {
          print "missing band edge in ngspice.log" > "/dev/stderr"
          exit 1
        }
        top_mv = int(vdd * 1000 + 0.5)

        printf "vn_half_in_0v8_window = %d\n", inside(n50, 0.8, vdd - 0.9)
        printf "vp_half_in_0v8_window = %d\n", inside(p50, 0.8, vdd - 0.9)
        printf "vn_half_in_0v4_window = %d\n", inside(n50, 0.4, vdd - 0.6)
        printf "vp_half_in_0v4_window = %d\n", inside(p50, 0.4, vdd - 0.6)

        printf "loop_steps_0v8 = %d\n", make_grid(800, top_mv - 900)
        cover("nband_0v8", n10, n90)
        cover("pband_0v8", p90, p10)
        printf "loop_steps_0v4 = %d\n", make_grid(400, top_mv - 600)
        cover("nband_0v4", n10, n90)
        cover("pband_0v4", p90, p10)

        printf "run_seconds = %.2f\n", end - start
      }' "$run/ngspice.log"
  done
done
