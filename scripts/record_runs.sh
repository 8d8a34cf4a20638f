#!/usr/bin/env bash
# Runs the design-review records that no row gates, and keeps their logs in build/records.
set -euo pipefail
config=signoff/matin_follower.toml
out=$(pwd)/build/records
rm -rf "$out"
mkdir -p "$out"

# signoff sim exits non-zero when any printed row is missed. Every record still runs,
# and the script fails at the end so that a miss or a broken run is never passed over.
missed=()
record() {
    local name=$1
    shift
    echo "record $name"
    if ! signoff sim --out "$out/$name" -j 2 "$@" > "$out/$name.log" 2>&1; then
        missed+=("$name")
    fi
}

# SWITCH ON-RESISTANCE
record switch_ron "$config" switch_ron --corner tt,ss_cold,ss_hot,ff_hot

# MODE CHANGES WITH PIN SKEW
record decode_skew "$config" decode_skew --corner tt,ss_cold,ff_hot

# MODE 11 ENTRY AND EXIT ON A HELD OUTPUT
record pd_charge "$config" pd_charge --corner ss_cold,ff_hot --at plate=1

# WAKE-UP THROUGH MODE 01 AND THE LOOP DURING THE WAKE WINDOW
record atb_connect "$config" atb_connect --corner tt,ss_cold,ss_hot,ff_hot
record wake_stability "$config" wake_stability --corner tt,ss_cold,ss_hot,ff_hot --at cload=5p,50p

# SETTLING AT THE SLOW HOT CORNER
record settle_ss_hot "$config" settle --corner ss_hot

# LOAD RANGE
# The loop beyond the specified 50 pF, and the recovery from a SAR's charge kick.
record load_range "$config" load_range --corner tt,ss_cold,ss_hot,ff_hot --at cload=100p,200p
record kick "$config" kick --corner tt,ss_cold,ss_hot,ff_hot

# CROSSINGS
record crossings records/crossings.toml stability settle noise supply \
    --corner ff_hot_low_supply,ss_cold_high_supply,tt_cold,tt_hot,ss_cold_passives_low,ff_hot_passives_high

# MISMATCH AT THE EXTREME CORNERS
record offset_mismatch "$config" offset --corner ss_cold,ff_hot
record track_mismatch records/mismatch.toml track --corner ss_cold,ff_hot
record stability_mismatch records/mismatch.toml stability --corner ff_hot

# CHOPPED MODE OVER 30 SAMPLES
# The ripple row holds 6 seeds in CI. Here all 30 seeds of the offset row run the 32 us
# transient, each giving its ripple, start time and offset over the last 2 us.
record chop_mismatch signoff/matin_follower_chopped.toml chop_quiet --corner tt --samples 30 --at full=0

# WHAT THE ZERO CARRIES
# A copy of the project with Rz cut from 5.38 um to 1 um, which puts it near 1/gm6 and
# the zero beyond 10 GBW, against the same benches. The extraction would not see a
# schematic edit, so both sides run on the schematic.
copy=$out/rz_short_project
mkdir -p "$copy"
git ls-files | tar -cf - -T - | tar -xf - -C "$copy"
if [ "$(grep -c '^L=5.38$' "$copy/xschem/mf_comp.sch")" != 1 ]; then
    echo "record rz_short: no single RZ line L=5.38 in xschem/mf_comp.sch" >&2
    exit 1
fi
sed -i 's/^L=5.38$/L=1/' "$copy/xschem/mf_comp.sch"
(
    cd "$copy"
    make --no-print-directory netlists > netlists.log 2>&1
    grep -q 'XRZ .* L=1 ' build/netlist/mf_core.spice
)
cd "$copy"
record rz_short "$config" stability loop_op --corner tt,ff_hot --schematic
cd - > /dev/null
record rz_baseline "$config" stability loop_op --corner tt,ff_hot --schematic

# SUMMARY
for log in "$out"/*.log; do
    grep -E '^(row |[a-z_]+ [a-z_0-9]+[ :])' "$log" | sed "s|^|$(basename "$log" .log): |" || true
done
if [ ${#missed[@]} -gt 0 ]; then
    echo "records with a missed row or a failed run: ${missed[*]}" >&2
    exit 1
fi
