#!/usr/bin/env bash
# Fits the model at every corner with the model bench, then runs the SAR kick train on each
# corner's fitted model. Logs and figures are kept in build/model-records.
set -euo pipefail
config=signoff/matin_follower.toml
out=$(pwd)/build/model-records
corners=(tt ss_cold ss_hot ff_hot)
rm -rf "$out"
mkdir -p "$out"

# FIT
# signoff sim exits non-zero when the agreement row is missed; the corners whose fit
# left a model card still run, and the script fails at the end.
status=0
list=$(IFS=,; echo "${corners[*]}")
if ! signoff sim --out "$out/fit" -j 2 "$config" model --corner "$list" > "$out/fit.log" 2>&1; then
    status=1
fi
grep -E '^(model |row )' "$out/fit.log" || true

# KICK TRAIN
# The model takes the whole train. The transistors take its first three conversions
# beside it, which the train repeats, as a check on the model's load-step response.
kick() {
    local corner=$1 label=$2
    shift 2
    local name=kick_${corner}_${label%%,*}
    if python3 model/kick_train.py "$out/fit/spec/model/$corner/model_card.spice" \
        --dir "$out/$name" "$@" > "$out/$name.log" 2>&1; then
        sed "s/^/kick_train $corner ($label): /" "$out/$name.log"
    else
        echo "kick_train $corner ($label): failed, see $out/$name.log" >&2
        status=1
    fi
}
for corner in "${corners[@]}"; do
    kick "$corner" "model, 1000 conversions"
    kick "$corner" "transistors, 3 conversions" --transistors --conversions 3
done
exit $status
