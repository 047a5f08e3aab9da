#!/usr/bin/env bash
# Azorq logic bench: builds the self-checking Verilator bench (rtl/tb/azorq_tb.sv around the logic)
# from source into build/logic/tb and runs it. Prints each case and, as its last lines,
# `failures = N` and `cases = N`. Exits non-zero if the build or the run fails, or if those lines
# are missing. No analog corner: the bench carries its own corner lines.
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/logic/tb"
log_dir="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$out" "$log_dir"
rtl=(azorq_bbf azorq_fcnt azorq_est azorq_lock azorq_seq azorq_logic)
srcs=()
for m in "${rtl[@]}"; do srcs+=("$root/rtl/$m.sv"); done
srcs+=("$root/rtl/tb/azorq_tb.sv")

rm -rf "$out/obj"
if ! verilator --binary --timing -j 2 --timescale 1ps/1fs -Wno-fatal -Wno-lint -Wno-style \
      --top-module azorq_tb --Mdir "$out/obj" "${srcs[@]}" > "$log_dir/logic_build.log" 2>&1; then
  tail -40 "$log_dir/logic_build.log" >&2
  echo "logic bench: build failed" >&2
  exit 2
fi
set +e
"$out/obj/Vazorq_tb" > "$log_dir/logic_run.log" 2>&1
rc=$?
set -e
grep -v '^- ' "$log_dir/logic_run.log" | grep -v -E '^(failures|cases) = ' || true
if [ $rc -ne 0 ]; then
  echo "logic bench: the run crashed (exit $rc)" >&2
  exit 3
fi
fl=$(grep -E '^failures = [0-9]+$' "$log_dir/logic_run.log" || true)
cs=$(grep -E '^cases = [0-9]+$' "$log_dir/logic_run.log" || true)
if [ -z "$fl" ] || [ -z "$cs" ]; then
  echo "logic bench: the run ended without its figures" >&2
  exit 4
fi
echo "$fl"
echo "$cs"
