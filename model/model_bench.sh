#!/usr/bin/env bash
# PESCAL_MODEL_FALLBACK=nominal runs it on nominal values where the array has no simulation yet.
set -euo pipefail
root=$(pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$out"

# BLOCK DECKS
python3 -m pescal.model_bench decks "$out" > "$out/decks.txt"

# One ngspice run at a time, since signoff counts this bench as one core
while read -r deck; do
  (cd "$out" && ngspice -b "$deck.sp" -o "$deck.log" > /dev/null 2>&1) || { echo "model: ngspice failed on $deck.sp" >&2; exit 1; }
done < "$out/decks.txt"

# PARAMETERS
python3 -m pescal.model_bench params "$out"

# LOOP MODEL
iverilog -g2012 -Wall -I "$out" -o "$out/model.vvp" "$root/rtl/pescal_seq.sv" "$root/model/pescal_model.sv"
(cd "$out" && vvp -n model.vvp > model.log)

# FIGURES
python3 -m pescal.model_bench figures "$out"
