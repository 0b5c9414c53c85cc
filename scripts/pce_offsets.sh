#!/bin/bash
# ==============================================================================
# pce_offsets.sh              pce start-offset and drift-guard check
# ==============================================================================
# Runs pce at -15 dBm, typical, from the nominal starts and with every start
# 0.2 V above and below, and requires the three efficiencies to agree within
# 1 % of PCE. A fourth run starts VDD at 0 V with no settling and a window of
# 200 cycles, and the bench must refuse its figure on the drift check.

set -u
cd "$(dirname "$0")/.."

config=signoff/galux.toml
out=build/pce_offsets
pin=-15
mkdir -p "$out"

# ------------------------------------------------------------------------------
# One pce run, its log's path on stdout
# ------------------------------------------------------------------------------
run_pce() {
    local name=$1
    shift
    local folder="$out/$name"
    local arguments=(--at "pin_dbm=$pin")
    local setting
    for setting in "$@"; do
        arguments+=(--at "$setting")
    done
    signoff sim "$config" pce --corner tt -j 1 --out "$folder" "${arguments[@]}" \
        > "$out/$name.txt" 2>&1
    find "$folder" -name run.log -path '*pce*' | head -n 1
}

figure() {
    python3 scripts/spice_log.py "$1" "$2"
}

# ------------------------------------------------------------------------------
# Start offsets
# ------------------------------------------------------------------------------
declare -A pce
for case in nominal:0 above:0.2 below:-0.2; do
    name=${case%%:*}
    shift_v=${case#*:}
    log=$(run_pce "$name" "start_shift=$shift_v")
    pce[$name]=$( [ -n "$log" ] && figure "$log" pce_pct )
    printf '%-8s start_shift %5s V  pce_pct %s\n' "$name" "$shift_v" "${pce[$name]:-none}"
done

offsets_ok=$(python3 - "${pce[nominal]:-}" "${pce[above]:-}" "${pce[below]:-}" <<'EOF'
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

# ------------------------------------------------------------------------------
# Far start, short settling
# ------------------------------------------------------------------------------
log=$(run_pce far "vdd_start=0" "settle_cycles=0" "window_cycles=200")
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
echo "offsets agree within 1 % of PCE: $offsets_ok"
echo "far start trips the drift check: $drift_ok"
if [ "$offsets_ok" = yes ] && [ "$drift_ok" = yes ]; then
    echo "pce_offsets: pass"
    exit 0
fi
echo "pce_offsets: FAIL"
exit 1
