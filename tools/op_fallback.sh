#!/usr/bin/env bash
# ---------------------------------------------------------------
# op_fallback.sh  run logs that used the transient operating point
# ---------------------------------------------------------------
# A transient operating point stops after optran's 100 us, with C_SS and
# VOUT short of equilibrium, so a run that used it is counted as a miss.
# It passes only when no log has it, or when signoff/pending lists the
# item op_fallback.
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."

runs=build/signoff
for config in ldo ldo_core; do
    [[ -d $runs/$config/spec ]] || { echo "error: $runs/$config/spec is missing" >&2; exit 1; }
done

logs=$(grep -rl --include='*.log' "Transient op started" "$runs"/ldo/spec "$runs"/ldo_core/spec || true)
count=$(grep -c . <<<"$logs" || true)
if [[ -z $logs ]]; then
    echo "op_fallback: no run log used the transient operating point"
    exit 0
fi

echo "op_fallback: $count run logs used the transient operating point:"
sed 's/^/  /' <<<"$logs"
if grep -q '^op_fallback[[:space:]]' signoff/pending; then
    echo "op_fallback: listed in signoff/pending"
    exit 0
fi
echo "error: op_fallback is not listed in signoff/pending" >&2
exit 1
