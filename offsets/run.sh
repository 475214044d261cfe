#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

# Old logs and status files would pass for this run's, so the folder starts empty
out=build/offsets
rm -rf "$out"
mkdir -p "$out"
git describe --always --dirty > "$out/commit.txt"

# Widths in um of the lock testbench's offset device for +8% and -8% (pretune testbench)
declare -A faster=([tt]=0.72 [ss_hot]=0.72)
declare -A slower=([tt]=-0.65 [ss_hot]=-0.54)

# One line a run: name, then the signoff sim arguments
for corner in tt ss_hot; do
  for phase in 0 1 2 3; do
    echo "$corner.phase$phase --corner $corner --at div_phase=$phase"
  done
  echo "$corner.faster --corner $corner --at ring_offset=${faster[$corner]}"
  echo "$corner.slower --corner $corner --at ring_offset=${slower[$corner]}"
done > "$out/runs.txt"

run_one() {
  name=$1
  shift
  /usr/bin/time -f "%e %U %S" -o "build/offsets/$name.time" \
    signoff sim signoff/pescal.toml lock "$@" --samples 0 -j 1 --out "build/offsets/$name" \
    > "build/offsets/$name.log" 2>&1
  status=$?
  echo "$status" > "build/offsets/$name.status"
  echo "$name: exit $status"
}
export -f run_one

xargs -P "${JOBS:-3}" -L 1 bash -c 'run_one "$@"' _ < "$out/runs.txt"

python3 offsets/table.py "$out" --doc doc/offsets.md
