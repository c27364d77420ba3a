#!/usr/bin/env bash
set -euo pipefail

deck=$(cd "$(dirname "$0")" && pwd)/ac_step_time.sp
pdk_root=${PDK_ROOT:-/opt/pdk}
steps=${STEPS:-21}
long_steps=${LONG_STEPS:-201}
repeats=${REPEATS:-3}
run_root=${RUN_ROOT:-$(mktemp -d /tmp/ac_step_time.XXXXXX)}
mkdir -p "$run_root"

# Read nproc before OMP_NUM_THREADS is set, because GNU nproc reports that value instead.
echo "run_root = $run_root"
echo "nproc = $(nproc)"
export OMP_NUM_THREADS=1
echo "steps = $steps"
echo "long_steps = $long_steps"
echo "repeats = $repeats"

# run_deck FOLDER FIRST_STEP STEP_COUNT GRID_SIZE POINTS, prints wall seconds
run_deck() {
  local run=$1 first=$2 count=$3 grid=$4 points=$5 start end
  mkdir -p "$run"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$run/.spiceinit"
  sed -e "s|^\.lib .*|.lib $pdk_root/sky130A/libs.tech/combined/sky130.lib.spice tt|" \
      -e "s|^\.param first_step=.*|.param first_step=$first|" \
      -e "s|^\.param step_count=.*|.param step_count=$count|" \
      -e "s|^\.param grid_size=.*|.param grid_size=$grid|" \
      -e "s|^\.param points=.*|.param points=$points|" \
      "$deck" > "$run/ac_step_time.sp"

  start=$(date +%s.%N)
  (cd "$run" && ngspice -b ac_step_time.sp > ngspice.log 2>&1)
  end=$(date +%s.%N)

  if ! grep -q "^steps_done = $count\$" "$run/ngspice.log"; then
    echo "$run: expected $count steps" >&2
    exit 1
  fi
  awk -v start="$start" -v end="$end" 'BEGIN { printf "%.3f\n", end - start }'
}

median() { sort -g | awk '{ v[NR] = $1 } END { print v[int((NR + 1) / 2)] }'; }

for ((r = 1; r <= repeats; r++)); do
  # MODEL LOAD ALONE
  run_deck "$run_root/r$r/load_only" 0 0 "$steps" 10 >> "$run_root/load_only.txt"

  # ONE PROCESS, ALL STEPS
  run_deck "$run_root/r$r/one_load" 0 "$steps" "$steps" 10 >> "$run_root/one_load.txt"

  # ONE PROCESS, FINE GRID
  # The AC cost of one step is below the spread of the model load, so it is read off a long run.
  run_deck "$run_root/r$r/long" 0 "$long_steps" "$long_steps" 10 >> "$run_root/long.txt"
  run_deck "$run_root/r$r/long_100" 0 "$long_steps" "$long_steps" 100 >> "$run_root/long_100.txt"

  # ONE PROCESS A STEP
  total=0
  for ((k = 0; k < steps; k++)); do
    t=$(run_deck "$run_root/r$r/per_step/$k" "$k" 1 "$steps" 10)
    total=$(awk -v a="$total" -v b="$t" 'BEGIN { printf "%.3f", a + b }')
  done
  echo "$total" >> "$run_root/per_step.txt"
done

# RESULTS
load=$(median < "$run_root/load_only.txt")
one=$(median < "$run_root/one_load.txt")
long=$(median < "$run_root/long.txt")
long_100=$(median < "$run_root/long_100.txt")
per=$(median < "$run_root/per_step.txt")
awk -v n="$steps" -v nl="$long_steps" -v load="$load" -v one="$one" -v long="$long" \
    -v long_100="$long_100" -v per="$per" 'BEGIN {
  printf "load_only_s = %.3f\n", load
  printf "one_load_total_s = %.3f\n", one
  printf "long_total_s = %.3f\n", long
  printf "long_step_ms = %.1f\n", 1000 * (long - load) / nl
  printf "long_100_total_s = %.3f\n", long_100
  printf "long_100_step_ms = %.1f\n", 1000 * (long_100 - load) / nl
  printf "per_step_total_s = %.3f\n", per
  printf "per_step_s = %.3f\n", per / n
  printf "per_step_over_one_load = %.1f\n", per / one
}'
