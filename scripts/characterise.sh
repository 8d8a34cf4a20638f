#!/usr/bin/env bash
# Runs every bench of the configuration at the typical corner and prints signoff's table.
set -euo pipefail
config=${1:-signoff/matin_follower.toml}
out=build/characterise

# The mode 11 plot reads pd_charge's waveform.
benches=(track stability stability_line settle noise linearity offset supply powerdown
         atb_drive atb_input hiz decode psrr startup wakeup pd_charge model)
# signoff sim exits non-zero when a row is missed. A row that signoff/pending lists as open
# may miss; any other miss, a row with no figure or a failed run stops the script.
if ! signoff sim ${SIGNOFF_JOBS:+-j "$SIGNOFF_JOBS"} --out "$out" "$config" "${benches[@]}" --corner tt > "$out.log" 2>&1; then
    name=$(basename "$config" .toml)
    unexpected=$(grep -E '^row [a-z_0-9]+, ' "$out.log" | grep -v -E '^row [a-z_0-9]+, met' |
        while read -r _ row _; do
            row=${row%,}
            grep -q "^$name:spec:$row " signoff/pending || echo "$row"
        done)
    if [ -n "$unexpected" ] || ! grep -q '^Not a sign-off' "$out.log"; then
        tail -n 40 "$out.log"
        exit 1
    fi
    echo "characterise: rows missed that signoff/pending lists as open:"
    grep -E '^row [a-z_0-9]+, ' "$out.log" | grep -v -E '^row [a-z_0-9]+, met'
fi
grep -E '^row |^Not a sign-off' "$out.log"
echo
cat "$out/spec/table.md"
