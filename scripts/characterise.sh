#!/usr/bin/env bash
# Runs every bench of the configuration at the typical corner and prints signoff's table.
set -euo pipefail
config=${1:-signoff/matin_follower.toml}
out=build/characterise

# pd_charge has no row; the mode 11 plot reads its waveform.
benches=(track stability stability_line settle noise linearity offset supply powerdown
         atb_drive atb_input hiz decode psrr startup wakeup pd_charge model)
signoff sim ${SIGNOFF_JOBS:+-j "$SIGNOFF_JOBS"} --out "$out" "$config" "${benches[@]}" --corner tt > "$out.log" 2>&1 || {
    tail -n 40 "$out.log"
    exit 1
}
grep -E '^row |^Not a sign-off' "$out.log"
echo
cat "$out/spec/table.md"
