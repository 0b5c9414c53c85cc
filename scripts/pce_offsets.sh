#!/bin/bash
# ==============================================================================
# pce_offsets.sh              pce start-offset and drift-guard check
# ==============================================================================
# At each point below, pce runs from the nominal starts and with every start
# 0.2 V above and below, and the three efficiencies must agree within 1 % of
# PCE. The -25 dBm point at ss settles 12000 cycles, since the bench's 2000
# leave its rail drifting from the fitted start. A last run at -15 dBm, typical, starts VDD at 0 V with no settling and
# a window of 200 cycles, and the bench must refuse its figure on the drift
# check. The points run side by side, one ngspice each.

set -u
cd "$(dirname "$0")/.."

config=signoff/galux.toml
out=build/pce_offsets
points="-15:tt:2000 -25:ss:12000 -20:ff:2000"
mkdir -p "$out"

# ------------------------------------------------------------------------------
# One pce run, its log's path on stdout
# ------------------------------------------------------------------------------
run_pce() {
    local name=$1 pin=$2 corner=$3
    shift 3
    local folder="$out/$name"
    local arguments=(--at "pin_dbm=$pin")
    local setting
    for setting in "$@"; do
        arguments+=(--at "$setting")
    done
    signoff sim "$config" pce --corner "$corner" -j 1 --out "$folder" "${arguments[@]}" \
        > "$out/$name.txt" 2>&1
    find "$folder" -name run.log -path '*pce*' | head -n 1
}

figure() {
    python3 scripts/spice_log.py "$1" "$2"
}

# ------------------------------------------------------------------------------
# Start offsets
# ------------------------------------------------------------------------------
for point in $points; do
    IFS=: read -r pin corner settle <<< "$point"
    for case in nominal:0 above:0.2 below:-0.2; do
        run_pce "${case%%:*}_$corner" "$pin" "$corner" "start_shift=${case#*:}" "settle_cycles=$settle" \
            > "$out/${case%%:*}_$corner.path" &
    done
done
run_pce far -15 tt "vdd_start=0" "settle_cycles=0" "window_cycles=200" > "$out/far.path" &
wait

offsets_ok=yes
for point in $points; do
    IFS=: read -r pin corner settle <<< "$point"
    declare -A pce=()
    for name in nominal above below; do
        log=$(cat "$out/${name}_$corner.path")
        pce[$name]=$( [ -n "$log" ] && figure "$log" pce_pct )
        printf '%-8s %6s dBm %s, %s cycles  pce_pct %s\n' "$name" "$pin" "$corner" "$settle" "${pce[$name]:-none}"
    done
    agree=$(python3 - "${pce[nominal]:-}" "${pce[above]:-}" "${pce[below]:-}" <<'EOF'
import sys
try:
    values = [float(v) for v in sys.argv[1:]]
except ValueError:
    print("no")
    sys.exit()
spread = max(abs(v - values[0]) for v in values)
print("yes" if spread <= 0.01 * values[0] else "no")
print(f"largest difference from nominal: {spread:.3f} points of PCE", file=sys.stderr)
EOF
)
    [ "$agree" = yes ] || offsets_ok=no
    unset pce
done

# ------------------------------------------------------------------------------
# Far start, short settling
# ------------------------------------------------------------------------------
log=$(cat "$out/far.path")
if [ -n "$log" ] && grep -q '^Error: VDD drifts' "$log"; then
    drift_ok=yes
else
    drift_ok=no
fi
printf '%-8s vdd_start 0 V, no settling, 200-cycle window  %s\n' far \
    "$( [ -n "$log" ] && grep -m 1 -E '^(Error|pce_pct)' "$log" )"

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------
echo "offsets agree within 1 % of PCE at every point: $offsets_ok"
echo "far start trips the drift check: $drift_ok"
if [ "$offsets_ok" = yes ] && [ "$drift_ok" = yes ]; then
    echo "pce_offsets: pass"
    exit 0
fi
echo "pce_offsets: FAIL"
exit 1
