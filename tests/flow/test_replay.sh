#!/usr/bin/env bash
# tests/flow/test_replay.sh: tests of the flow's replay testbench (flow/replay_tb.v) on a stub kc_logic
# (dout = {din[7:0], din, din[25:0]}, 61 bits as kc_logic's, so dout[33] and dout[34], the lock and cal_done the window waits for, are
# din[7] and din[8]): a good trace replays with 0 mismatches and a window of the periods asked for; a
# wrong dout, a garbled line and a trace that ends before the window each fail. Last line
# "N passed, M failed" (make flow-replay-test).
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
dir=$root/build/flow-test/replay
mkdir -p "$dir"
passed=0 failed=0
ok() { if [ "$2" = 0 ]; then passed=$((passed + 1)); echo "PASS $1"; else failed=$((failed + 1)); echo "FAIL $1"; fi; }
cat > "$dir/stub.v" <<'V'
module kc_logic (input [26:0] din, output [60:0] dout);
    assign dout = {din[7:0], din, din[25:0]};
endmodule
V
if ! iverilog -g2005 -o "$dir/tb.vvp" -s kc_replay_tb "$root/flow/replay_tb.v" "$dir/stub.v" > "$dir/iverilog.log" 2>&1; then
  cat "$dir/iverilog.log"; echo "0 passed, 1 failed"; exit 1
fi
# trace FILE [BAD_LINE [GARBLE]]: rst_n high, low, high with din[7], din[8] set, then ref (din[1]) at 250 MHz for
# 8 periods; BAD_LINE gets a wrong dout, GARBLE replaces it with text
trace() {
  local f=$1 bad=${2:-0} garble=${3:-0} t=0 d n=0
  : > "$f"
  emit() {
    n=$((n + 1))
    local o=$(( ((d & 0xFF) << 53) | (d << 26) | (d & 0x3FFFFFF) ))
    [ "$n" = "$bad" ] && o=$((o ^ 1))
    if [ "$n" = "$bad" ] && [ "$garble" = 1 ]; then echo "garbled line" >> "$f"; else printf '%d.000 %x %x\n' "$t" "$d" "$o" >> "$f"; fi
  }
  d=4; emit; d=0; emit; d=$((4 | 0x180)); emit
  for i in $(seq 1 16); do t=$((t + 2000)); d=$((d ^ 2)); emit; done
}
run() {  # run NAME TRACE: the replay's stdout and exit status in $dir/NAME.log / $rc
  vvp -n "$dir/tb.vvp" +trace="$2" +vcd="$dir/$1.vcd" +settle=1 +periods=2 > "$dir/$1.log" 2>&1
  rc=$?
  grep -qi fatal "$dir/$1.log" && rc=1
  return 0
}
trace "$dir/good.txt"; run good "$dir/good.txt"
ok "replay: a good trace passes" "$rc"
grep -qx 'replay: dout_mismatches = 0' "$dir/good.log"; ok "replay: 0 mismatches printed" $?
grep -qx 'replay: window_ref_periods = 2' "$dir/good.log"; ok "replay: the window's periods" $?
grep -qx 'replay: window_ps = 8000.000' "$dir/good.log"; ok "replay: the window spans 2 ref periods (8000 ps)" $?
grep -qx 'replay: dout_checked = 8' "$dir/good.log"; ok "replay: checks from the reset on (vectors 3 to 10 check the one before)" $?
[ -s "$dir/good.vcd" ]; ok "replay: a VCD written" $?
trace "$dir/bad.txt" 6; run bad "$dir/bad.txt"
[ "$rc" != 0 ] && grep -q '1 dout mismatches' "$dir/bad.log"; ok "replay: a wrong dout fails" $?
trace "$dir/garbled.txt" 5 1; run garbled "$dir/garbled.txt"
[ "$rc" != 0 ] && grep -q 'garbled trace line 5' "$dir/garbled.log"; ok "replay: a garbled line fails" $?
head -n 8 "$dir/good.txt" > "$dir/short.txt"; run short "$dir/short.txt"
[ "$rc" != 0 ] && grep -q 'ended .* before the window' "$dir/short.log"; ok "replay: a trace that ends before the window fails" $?
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
