#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/logic/reset"
log_dir="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$out" "$log_dir"
rtl=(azorq_bbf azorq_fcnt azorq_est azorq_lock azorq_dsar azorq_seq azorq_logic)
srcs=()
for m in "${rtl[@]}"; do srcs+=("$root/rtl/$m.sv"); done
srcs+=("$root/rtl/tb/azorq_reset_tb.sv")
start=$(date +%s)

if ! iverilog -g2012 -o "$out/reset.vvp" -s azorq_reset_tb "${srcs[@]}" > "$log_dir/reset_build.log" 2>&1; then
  grep -v 'sorry:' "$log_dir/reset_build.log" >&2 || true
  echo "reset test: build failed" >&2
  exit 2
fi
set +e
vvp -n "$out/reset.vvp" > "$log_dir/reset_run.log" 2>&1
rc=$?
set -e
grep -v -E '^(unknown_outputs|wrong_reset_values|calibration_locked) = |\$finish' "$log_dir/reset_run.log" || true
if [ $rc -ne 0 ]; then
  echo "reset test: the run failed (exit $rc)" >&2
  exit 3
fi
un=$(grep -E '^unknown_outputs = [0-9]+$' "$log_dir/reset_run.log" | awk '{print $3}')
wr=$(grep -E '^wrong_reset_values = [0-9]+$' "$log_dir/reset_run.log" | awk '{print $3}')
lk=$(grep -E '^calibration_locked = [0-9]+$' "$log_dir/reset_run.log" | awk '{print $3}')
if [ -z "$un" ] || [ -z "$wr" ] || [ -z "$lk" ]; then
  echo "reset test: the run ended without its figures" >&2
  exit 4
fi
awk -v s="$start" -v e="$(date +%s)" 'BEGIN { printf "minutes = %.2f\n", (e - s) / 60 }'
# processor minutes of the shell and its children, from the shell's own times
# (times runs in this shell: in a pipeline it would report a fresh subshell)
times > "$log_dir/times.txt"
awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] } }
             END { printf "cpu_minutes = %.2f\n", total / 60 }' "$log_dir/times.txt"
echo "wrong_reset_values = $wr"
echo "calibration_locked = $lk"
echo "unknown_outputs = $un"
if [ "$un" -ne 0 ] || [ "$wr" -ne 0 ] || [ "$lk" -ne 1 ]; then
  exit 1
fi
