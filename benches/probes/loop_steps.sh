#!/usr/bin/env bash
set -euo pipefail

corners=${CORNERS:-7}
mc_samples=${MC_SAMPLES:-40}
pm_faults=${PM_FAULTS:-2}                   # mn_half_width, rz_shorted_layout
pm_fault_vdd=${PM_FAULT_VDD:-3.3}
prediction_steps=${PREDICTION_STEPS:-2}     # gm_ratio_inverted, mid-supply and one rail step
budget_minutes=${BUDGET_MINUTES:-35}        # signoff run on 2 cores
reserve_minutes=${RESERVE_MINUTES:-10}
cores=${CORES:-2}

awk -v corners="$corners" -v mc_samples="$mc_samples" -v pm_faults="$pm_faults" \
    -v pm_fault_vdd="$pm_fault_vdd" -v prediction_steps="$prediction_steps" \
    -v budget_minutes="$budget_minutes" -v reserve_minutes="$reserve_minutes" -v cores="$cores" '
  # coarse VDD/20 steps plus 25 mV steps, in whole millivolts so coincident steps count once
  function steps(vdd_mv, low_mv, high_mv,   grid, k, v, count) {
    split("", grid)
    for (k = 0; k <= 20; k++) grid[int(k * vdd_mv / 20 + 0.5)] = 1
    for (v = low_mv; v <= high_mv; v += 25) grid[v] = 1
    count = 0
    for (v in grid) count++
    return count
  }

  function report(label, low_mv, high_gap_mv,   s33, s25, corner_steps, mc_steps, fault_steps, total) {
    s33 = steps(3300, low_mv, 3300 - high_gap_mv)
    s25 = steps(2500, low_mv, 2500 - high_gap_mv)
    corner_steps = corners * (s33 + s25)
    mc_steps = mc_samples * s25
    fault_steps = pm_faults * corners * (pm_fault_vdd == 2.5 ? s25 : s33) + prediction_steps
    total = corner_steps + mc_steps + fault_steps

    printf "# %s\n", label
    printf "steps_3v3 = %d\n", s33
    printf "steps_2v5 = %d\n", s25
    printf "corner_steps = %d\n", corner_steps
    printf "mc_steps = %d\n", mc_steps
    printf "fault_steps = %d\n", fault_steps
    printf "total_steps = %d\n", total
    printf "step_limit_whole_budget_s = %.2f\n", cores * budget_minutes * 60 / total
    printf "step_limit_with_reserve_s = %.2f\n", cores * (budget_minutes - reserve_minutes) * 60 / total
    printf "minutes_at_2s = %.1f\n", total * 2 / cores / 60
  }

  BEGIN {
    report("fine steps 0.8 V to VDD - 0.9 V", 800, 900)
    report("fine steps 0.4 V to VDD - 0.6 V", 400, 600)
  }'
