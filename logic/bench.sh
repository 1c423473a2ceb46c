#!/bin/sh
# ----------------------------------------------------------------------------
# bench.sh   random bench of the setting latch with the stage model
# ----------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic-bench}"
mkdir -p "$out"
image="$out/tb_bg_gain_sync.vvp"
log="$out/tb_bg_gain_sync.log"

fail() {
  echo "bench.sh: $*" >&2
  exit 1
}

# Tools
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on the PATH"
done

# Compile
rm -f "$image" "$log"
iverilog -g2012 -o "$image" -s tb_bg_gain_sync \
  logic/bg_gain_sync.sv model/bg_stage.sv logic/tb_bg_gain_sync.sv \
  >"$out/compile.log" 2>&1 || { cat "$out/compile.log" >&2; fail "compile failed"; }

# Run
vvp -n "$image" >"$log" 2>&1 || { tail -n 20 "$log" >&2; fail "run failed, see $log"; }
if grep -q 'FATAL' "$log"; then
  tail -n 20 "$log" >&2
  fail "bench fault, see $log"
fi

# Figures, printed only once all are found
figures=""
for figure in samples cleared_samples failures unknown_outputs reset_failures; do
  line=$(grep -E "^$figure = [0-9]+\$" "$log" | tail -n 1)
  [ -n "$line" ] || fail "no figure $figure in $log"
  figures="$figures$line
"
done
printf '%s' "$figures"
