#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

# Old logs and status files would pass for this run's, so the folder starts empty
out=build/cross
rm -rf "$out"
mkdir -p "$out"

benches="dll cellratio inbuf cp cpbuf pfd divider vcobuf pll_lf"
conditions="tt ss_cold ff_hot_low ss_bcs ff_wcs"

# One line a run: name, then the signoff sim arguments
for bench in $benches; do
  extra=""
  [ "$bench" = dll ] && extra="--at dll_start=0"
  for condition in $conditions; do
    case $condition in
      tt)         args="signoff/pescal.toml $bench --corner tt" ;;
      ss_cold)    args="signoff/pescal.toml $bench --corner ss_cold" ;;
      ff_hot_low) args="signoff/pescal.toml $bench --corner ff_cold --at vdd=1.08 --at temp=105" ;;
      ss_bcs|ff_wcs)
        args="crossings/crossings.toml $bench --corner $condition"
        # No specification row carries the input buffer's two starts here
        [ "$bench" = inbuf ] && args="$args --at inbuf_init=0,1" ;;
    esac
    echo "$bench.$condition $args${extra:+ $extra}"
  done
done > "$out/runs.txt"

run_one() {
  name=$1
  shift
  start=$(date +%s)
  signoff sim "$@" --samples 0 -j 1 --out "build/cross/$name" > "build/cross/$name.log" 2>&1
  status=$?
  echo "$status $(( $(date +%s) - start ))" > "build/cross/$name.status"
  echo "$name: exit $status"
}
export -f run_one

xargs -P "${JOBS:-2}" -L 1 bash -c 'run_one "$@"' _ < "$out/runs.txt"

python3 crossings/table.py "$out"
