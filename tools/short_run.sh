#!/usr/bin/env bash
set -u
corner=$1
shift
mkdir -p build/run
status=0

# RUNS
# One signoff sim a bench, on one core each, as many at once as there are cores.
run_bench() {
  signoff sim signoff/pisvga.toml "$2" --corner "$1" -j 1 --out "build/run/$2" > "build/run/$2.log" 2>&1
  echo $? > "build/run/$2.exit"
}
export -f run_bench
rm -f build/run/*.exit
printf '%s\n' "$@" | xargs -P "$(nproc)" -I{} bash -c 'run_bench "$1" {}' _ "$corner"

# FAILED RUNS
# signoff sim exits non-zero on a missed row as well as on a failed run. A bench counts as
# failed when it printed no figures, when a row of its table is neither met nor missed, or
# when it exited non-zero without a missed row.
for bench in "$@"; do
  log=build/run/$bench.log
  table=build/run/$bench/spec/table.md
  code=$(cat "build/run/$bench.exit" 2>/dev/null || echo none)
  reason=""
  if ! grep -q "^$bench $corner: " "$log" 2>/dev/null; then
    reason="no figures"
  elif [ -f "$table" ] && tail -n +3 "$table" | grep -v -q -E '\| (met|missed)[^|]*\|$'; then
    reason="a row neither met nor missed"
  elif [ "$code" != 0 ] && ! grep -q "^row .*, missed" "$log"; then
    reason="exit $code with no missed row"
  fi
  if [ -n "$reason" ]; then
    echo "== $bench at $corner failed to run ($reason), its log $log:"
    tail -n 30 "$log" 2>/dev/null
    status=1
  fi
done

# FIGURES
echo "== figures at $corner"
for bench in "$@"; do
  grep -h "^$bench $corner: " "build/run/$bench.log" 2>/dev/null
done

# ROWS
echo "== rows at $corner"
header_done=0
for bench in "$@"; do
  table=build/run/$bench/spec/table.md
  [ -f "$table" ] || continue
  if [ "$header_done" -eq 0 ]; then
    head -n 2 "$table"
    header_done=1
  fi
  tail -n +3 "$table"
done

# MISSES
echo "== rows missed at $corner"
for bench in "$@"; do
  grep -h "^row .*, missed" "build/run/$bench.log" 2>/dev/null
done
exit $status
