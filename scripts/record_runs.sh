#!/usr/bin/env bash
# Runs the design-review records that no row gates, and keeps their logs in build/records.
set -euo pipefail
config=signoff/matin_follower.toml
out=build/records
rm -rf "$out"
mkdir -p "$out"

# SWITCH ON-RESISTANCE
for corner in tt ss_cold ss_hot ff_hot; do
    signoff sim --out "$out/switch_ron_$corner" "$config" switch_ron --corner "$corner" \
        > "$out/switch_ron_$corner.log" 2>&1
done

# MODE CHANGES WITH PIN SKEW
for corner in tt ss_cold ff_hot; do
    signoff sim --out "$out/decode_skew_$corner" "$config" decode_skew --corner "$corner" \
        > "$out/decode_skew_$corner.log" 2>&1
done

# SYSTEMATIC OFFSET
# The offset row draws mismatch; with no samples the bench gives the systematic part.
signoff sim --out "$out/offset_tt" "$config" offset --corner tt --samples 0 > "$out/offset_tt.log" 2>&1

# SETTLING AT THE SLOW HOT CORNER
signoff sim --out "$out/settle_ss_hot" "$config" settle --corner ss_hot > "$out/settle_ss_hot.log" 2>&1

# WHAT THE ZERO CARRIES
# A copy of the project with Rz cut from 3.5 um to 1 um, which moves the zero out to
# more than 10 GBW, against the same bench.
copy=$out/rz_short
mkdir -p "$copy"
git ls-files | tar -cf - -T - | tar -xf - -C "$copy"
sed -i 's/^L = 3.5$/L = 1/' "$copy/xschem/src/mf_comp.toml"
grep -q '^L = 1$' "$copy/xschem/src/mf_comp.toml" || { echo "record: Rz edit did not apply" >&2; exit 1; }
(
    cd "$copy"
    python3 scripts/make_schematics.py mf_comp
    make --no-print-directory netlists > netlists.log 2>&1
    for corner in tt ff_hot; do
        signoff sim --out build/stability_$corner "$config" stability --corner "$corner" \
            > "../rz_short_stability_$corner.log" 2>&1
    done
)
for corner in tt ff_hot; do
    signoff sim --out "$out/stability_$corner" "$config" stability --corner "$corner" \
        > "$out/stability_$corner.log" 2>&1
done

for log in "$out"/*.log; do
    grep -E '^(decode_skew|settle|stability|switch_ron|offset) ' "$log" | sed "s|^|$(basename "$log" .log): |"
done
