#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# signoff_all.sh  every sign-off configuration in two lanes, logs in order
# ---------------------------------------------------------------------------
# Usage: signoff_all.sh LOGS MAIN MAIN_JOBS SIDE_JOBS CONFIG...
#
# MAIN, the converter's configuration, holds most of the work, so it starts at
# once with MAIN_JOBS runs at a time. The other configurations run one after
# another beside it with SIDE_JOBS each, so that the machine carries about
# MAIN_JOBS + SIDE_JOBS simulations and not one lane a configuration. Each
# run logs to LOGS/NAME.log. Once both lanes have ended, the logs are printed
# whole in the order of CONFIG, each after a line with its exit status and
# wall time, followed by the pending list. The exit status is 1 if any
# configuration failed.
set -u

logs=$1 main=$2 main_jobs=$3 side_jobs=$4
shift 4
configs=("$@")
side=()
for config in "${configs[@]}"; do
    [ "$config" = "$main" ] || side+=("$config")
done

name() { basename "$1" .toml; }

# One configuration: its log, and its exit status and wall time in NAME.status.
run_one() {
    local config=$1 jobs=$2 start status
    start=$(date +%s)
    signoff run "$config" -j "$jobs" > "$logs/$(name "$config").log" 2>&1
    status=$?
    echo "$status $(( $(date +%s) - start ))" > "$logs/$(name "$config").status"
    return 0
}

side_lane() {
    local config
    for config in "${side[@]}"; do
        run_one "$config" "$side_jobs"
    done
}

rm -rf "$logs" && mkdir -p "$logs" || exit 1
echo "Running $main with $main_jobs jobs, and beside it one after another with" \
     "$side_jobs jobs each: ${side[*]}"
echo "Logs in $logs"

# Background jobs of a non-interactive shell ignore SIGINT, so the trap ends
# both lanes, and every signoff run under them, when make is interrupted.
run_one "$main" "$main_jobs" & main_pid=$!
side_lane & side_pid=$!
trap 'pkill -P $main_pid; pkill -P $side_pid; kill $main_pid $side_pid 2>/dev/null; exit 1' INT TERM HUP
wait $main_pid $side_pid

failed=0
for config in "${configs[@]}"; do
    read -r status seconds < "$logs/$(name "$config").status" 2>/dev/null \
        || { status="no status"; seconds="?"; }
    echo "=== $config: exit $status after $seconds s"
    cat "$logs/$(name "$config").log"
    [ "$status" = 0 ] || failed=1
done
echo "Pending (signoff/pending):"
cat signoff/pending
exit $failed
