#!/usr/bin/env bash
# Logic tests: compiles the RTL with Icarus, runs every case, prints a line per case
set -u

# --figures: as the sign-off bench, exit 0 whenever every case could run, failed or not
figures_only=0
[ "${1:-}" = "--figures" ] && figures_only=1

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
build="${RTL_BUILD:-${SIGNOFF_DIR:+$SIGNOFF_DIR/rtl}}"
build="${build:-$root/build/rtl}"
# one case at a time by default, because signoff counts this bench as one core
jobs="${RTL_JOBS:-1}"
limit="${RTL_CASE_SECONDS:-600}"
misses_file="$root/tests/rtl/known_misses.txt"
params="${RTL_PARAMS:-$root/model/params_tt.txt}"
mkdir -p "$build"
rm -f "$build"/*.log "$build"/*.vvp

# case, image (divide ratio at reset, f for a forced band and trim)
cases=(
    cold_n16_band0:16
    cold_n16_band_top:16
    cold_n20:20
    cold_n20_band_top:20
    cold_n20_curved:20
    cold_n24_band_top:24
    cold_n24_band15:24
    cal_fail_reach:24
    cal_fail_band0:16
    cal_fail_no_gain:20
    search_within_one:20
    relock_2ns:20
    relock_2ns_n24:24
    stuck_off:20
    ref_stop:20
    ref_absent:20
    ratio_change:20
    lock_run:20
    apb_ref_stopped:20
    pslverr_div:20
    force_band:f
    enable_off:20
    monitor_away:20
    trim_clamped:24
    apb_reset:20
    drift_slow:20
    drift_fast:20
    window_pulse:20
    band_limit_top:24
    band_limit_bottom:16
    no_step:20
    step_held:20
    pslverr_thresh:20
    lock_window:20
    step_both_flags:20
)

# Build
build_failed=0
if [ ! -f "$params" ]; then
    echo "BUILD no model parameter file $params"
    build_failed=1
fi
# FORCE 0x1443 forces band 4 and TRIM 20
for image in 16 20 24 f; do
    if [ "$image" = f ]; then
        options=(-Ptb_pll.DIV_RESET=20 -Ptb_pll.FORCE_RESET=5187)
    else
        options=(-Ptb_pll.DIV_RESET=$image)
    fi
    if ! iverilog -g2012 "${options[@]}" -o "$build/tb_pll_$image.vvp" \
            "$root"/rtl/*.sv "$root/model/pll_model.sv" "$root/tests/rtl/tb_pll.sv" \
            > "$build/build_$image.log" 2>&1; then
        echo "BUILD tb_pll $image failed, see $build/build_$image.log"
        build_failed=1
    fi
done
for bench in reset gain; do
    if ! iverilog -g2012 -o "$build/tb_$bench.vvp" "$root"/rtl/*.sv "$root/tests/rtl/tb_$bench.sv" \
            > "$build/build_$bench.log" 2>&1; then
        echo "BUILD tb_$bench failed, see $build/build_$bench.log"
        build_failed=1
    fi
done

# Run, a few at a time
run_case() {
    local name="$1" image="$build/tb_pll_$2.vvp"
    case "$2" in
        reset|gain) image="$build/tb_$2.vvp" ;;
    esac
    timeout "$limit" vvp -n "$image" +case="$name" +params="$params" > "$build/$name.log" 2>&1
}

all=("${cases[@]}" gain_ss_hot:gain gain_ff_cold:gain gain_clamp:gain reset_unknowns:reset)
started=$(date +%s)
for entry in "${all[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n; done
    run_case "${entry%%:*}" "${entry##*:}" &
done
wait

# Results
wall=$(( $(date +%s) - started ))
passed=0
failed=0
missed=0
for entry in "${all[@]}"; do
    name="${entry%%:*}"
    log="$build/$name.log"
    reason=""
    if [ -f "$misses_file" ]; then
        reason="$(awk -v c="$name" '$1 == c { $1 = ""; sub(/^ +/, ""); print; exit }' "$misses_file")"
    fi
    if grep -q "^CASE $name PASS" "$log" 2>/dev/null; then
        echo "PASS  $name"
        passed=$((passed + 1))
        [ -n "$reason" ] && echo "      $name is listed as a known miss but passes"
    else
        if grep -q "^CASE $name FAIL" "$log" 2>/dev/null; then
            what="failed"
        else
            what="did not finish"
        fi
        if [ -n "$reason" ]; then
            echo "MISS  $name ($what, listed: $reason)"
            missed=$((missed + 1))
        else
            echo "FAIL  $name ($what, see $log)"
            failed=$((failed + 1))
        fi
        grep "^  error" "$log" 2>/dev/null | head -5 | sed 's/^/      /'
    fi
    grep -E "^  (cold start|band search|relock|recalibration|CAL_FAIL|LOCK after|lock from|restart|REF_STOP|bus reset|0.5 GHz|phase settled|band step|flag held)" "$log" 2>/dev/null | sed 's/^ */      /'
done

# Figures
flagged=0
grep -q "^CASE cal_fail_reach PASS" "$build/cal_fail_reach.log" 2>/dev/null && flagged=1
unknown="$(sed -n 's/^  \([0-9]*\) unknown outputs.*/\1/p' "$build/reset_unknowns.log" 2>/dev/null)"
echo "failures = $((failed + missed + build_failed))"
echo "calibration_failure_flagged = $flagged"
echo "reset_unknown_outputs = ${unknown:-999}"
echo "rtl tests: $passed passed, $failed failed, $missed known misses, ${wall} s with $jobs at a time"

if [ "$figures_only" = 1 ]; then
    [ "$build_failed" -eq 0 ] && [ -n "$unknown" ]
else
    [ "$failed" -eq 0 ] && [ "$build_failed" -eq 0 ] && [ -n "$unknown" ]
fi
