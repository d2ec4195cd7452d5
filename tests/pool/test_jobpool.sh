#!/usr/bin/env bash
# tests/pool/test_jobpool.sh: tests of scripts/jobpool.sh, the token pool and the job runner of the model's
# fit (make pool-test). Known answers: N slots let exactly N commands run at once (2 and 3 reached, never more;
# 1 runs them one after the other), a command's exit status and output pass through the pool and its token
# comes back after a failure, a shim runs the command it names with its arguments, a failing job fails the
# wait and is named (first, middle and last job), bad input fails. Last line "N passed, M failed"; exit status
# non-zero on any failure.
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
source "$root/scripts/jobpool.sh"
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
pass=0 failn=0
ok() { if [ "$1" = 0 ]; then pass=$((pass + 1)); else failn=$((failn + 1)); echo "FAIL: $2"; fi; }

# a job that marks itself running, records how many are running, and stays DT seconds
mark() {  # mark DIR ID DT
  local d=$1 n
  mkdir "$d/run.$2"
  n=$(find "$d" -maxdepth 1 -name 'run.*' | wc -l)
  echo "$n" >> "$d/counts"
  echo "start $2" >> "$d/order"
  sleep "$3"
  echo "end $2" >> "$d/order"
  rmdir "$d/run.$2"
}
export -f mark
peak() {  # peak N JOBS: the largest number of jobs seen running at once with a pool of N
  local d=$t/peak$1_$2 i
  mkdir -p "$d"
  ( pool_init "$d/pool" "$1" || exit 1
    for ((i = 0; i < $2; i++)); do pool_exec mark "$d" "$i" 0.4 & done
    wait )
  sort -n "$d/counts" | tail -n 1
}

# 1. concurrency: exactly N at once
p=$(peak 2 6); [ "$p" = 2 ]; ok $? "2 slots, 6 jobs: the peak must be 2 (got $p)"
p=$(peak 3 7); [ "$p" = 3 ]; ok $? "3 slots, 7 jobs: the peak must be 3 (got $p)"
p=$(peak 1 4); [ "$p" = 1 ]; ok $? "1 slot, 4 jobs: the peak must be 1 (got $p)"
# one slot: strictly one after the other (start, end, start, end ...)
d=$t/peak1_4
awk 'NR % 2 == 1 && $1 != "start" { bad = 1 } NR % 2 == 0 && $1 != "end" { bad = 1 } NR % 2 == 0 && $2 != id { bad = 1 } { id = $2 }
  END { exit !(NR == 8 && !bad) }' "$d/order"; ok $? "1 slot: the jobs must not overlap ($(tr '\n' ' ' < "$d/order"))"
# every job ran once
[ "$(grep -c '^end' "$t/peak2_6/order")" = 6 ]; ok $? "2 slots: every one of 6 jobs must have run"

# 2. exit status and output through the pool; the token comes back after a failure (one slot, so a lost
# token would hang the next command: each is given 20 s)
( pool_init "$t/p1" 1 || exit 1
  pool_exec bash -c 'exit 3'; echo "rc $?" > "$t/rc3"
  timeout 20 bash -c 'source "$1"; pool_exec echo after' _ "$root/scripts/jobpool.sh" > "$t/after"; echo "rc $?" >> "$t/after"
  pool_exec false; echo "rc $?" > "$t/rc1"
  pool_exec printf '%s|%s\n' 'a b' c > "$t/args" )
[ "$(cat "$t/rc3")" = "rc 3" ]; ok $? "exit 3 through the pool (got $(cat "$t/rc3"))"
[ "$(cat "$t/rc1")" = "rc 1" ]; ok $? "false through the pool gives 1"
[ "$(tr '\n' ' ' < "$t/after")" = "after rc 0 " ]; ok $? "the token must come back after a failing command ($(tr '\n' ' ' < "$t/after"))"
[ "$(cat "$t/args")" = "a b|c" ]; ok $? "arguments with spaces must pass unchanged (got $(cat "$t/args"))"

# 3. the shim: a command found by name through the pool, arguments, status and output unchanged
mkdir -p "$t/bin"
printf '#!/usr/bin/env bash\necho "tool $# [$1] [$2]"\nexit ${KC_TOOL_RC:-0}\n' > "$t/bin/kctool"; chmod +x "$t/bin/kctool"
( export PATH=$t/bin:$PATH
  pool_init "$t/ps" 2 || exit 1
  pool_shim "$t/shim" kctool || exit 1
  export PATH=$t/shim:$PATH
  [ "$(type -P kctool)" = "$t/shim/kctool" ] || exit 5
  kctool 'x y' z > "$t/shim.out"; echo "rc $?" >> "$t/shim.out"
  KC_TOOL_RC=4 kctool q >> "$t/shim.out"; echo "rc $?" >> "$t/shim.out" ); rc=$?
[ $rc = 0 ]; ok $? "the shim must come first on PATH (exit $rc)"
[ "$(tr '\n' ' ' < "$t/shim.out")" = "tool 2 [x y] [z] rc 0 tool 1 [q] [] rc 4 " ]; ok $? "the shim's output and status ($(tr '\n' ' ' < "$t/shim.out"))"
# the shim without a pool fails (never runs the command outside the pool)
out=$(env -u KC_POOL_DIR "$t/shim/kctool" a 2>&1); rc=$?
[ $rc != 0 ] && [[ "$out" == *"no pool"* ]] && [[ "$out" != *"tool 1"* ]]; ok $? "the shim without a pool must fail and not run (rc $rc, '$out')"

# 3b. priority: one token held; three low commands wait, then two high ones; the highs run first, in order of
# their coming, then the lows (the token goes to a waiting high command before any low one)
( pool_init "$t/pr" 1 || exit 1
  pool_exec sleep 1 &
  sleep 0.3
  for i in 1 2 3; do KC_POOL_PRIO=low pool_exec bash -c 'echo "$0" >> "$1"; sleep 0.1' "low$i" "$t/prio.order" & sleep 0.1; done
  for i in 1 2; do KC_POOL_PRIO=high pool_exec bash -c 'echo "$0" >> "$1"; sleep 0.1' "high$i" "$t/prio.order" & sleep 0.1; done
  wait
  cat "$t/pr/state" > "$t/prio.state" )
o=$(tr '\n' ' ' < "$t/prio.order")
[ "${o%% low*}" = "high1 high2" ] || [ "${o%% low*}" = "high2 high1" ]; ok $? "the two high commands must run before the lows (order: $o)"
[ "$(wc -w <<< "$o")" = 5 ]; ok $? "all five waiting commands must run ($o)"
[ "$(cat "$t/prio.state")" = "1 0 0" ]; ok $? "after all: 1 token free, none waiting (state $(cat "$t/prio.state"))"
# the state after the concurrency runs: every token back
[ "$(cat "$t/peak2_6/pool/state")" = "2 0 0" ]; ok $? "2 slots: both tokens back at the end ($(cat "$t/peak2_6/pool/state"))"

# 4. jobs: a failing job fails the wait and is named; the others still finish
jobs_case() {  # jobs_case FAILING_INDEX(0..2 or none): three jobs a b c, one exits 7
  local d=$t/jobs_$1 i names=(a b c)
  mkdir -p "$d"; cd "$d" || return 1
  job_fn() { sleep "0.$2"; if [ "$1" = fail ]; then echo "bench $3 broke" >&2; exit 7; fi; touch "$3.ok"; }
  for i in 0 1 2; do
    if [ "$1" = "$i" ]; then job_start "${names[$i]}" job_fn fail $((3 - i)) "${names[$i]}"
    else job_start "${names[$i]}" job_fn ok $((3 - i)) "${names[$i]}"; fi
  done
  job_wait 2> "$d/wait.err"; echo $? > "$d/wait.rc"
  cd "$t" || return 1
}
for f in 0 1 2; do
  jobs_case $f
  n=(a b c); n=${n[$f]}
  [ "$(cat "$t/jobs_$f/wait.rc")" = 1 ]; ok $? "job $n failing: the wait must fail"
  grep -qx "job $n failed (exit 7): bench $n broke" "$t/jobs_$f/wait.err"; ok $? "job $n failing: it must be named with its message ($(cat "$t/jobs_$f/wait.err"))"
  [ "$(grep -c failed "$t/jobs_$f/wait.err")" = 1 ]; ok $? "job $n failing: only it is named"
  [ "$(ls "$t/jobs_$f"/*.ok | wc -l)" = 2 ]; ok $? "job $n failing: the other two still finish"
done
jobs_case none
[ "$(cat "$t/jobs_none/wait.rc")" = 0 ] && [ ! -s "$t/jobs_none/wait.err" ]; ok $? "no job failing: the wait passes, silent"
[ "$(ls "$t/jobs_none"/*.ok | wc -l)" = 3 ]; ok $? "no job failing: all three finish"

# 5. bad input
for n in 0 -1 x 2.5 ""; do
  out=$( (pool_init "$t/bad" "$n") 2>&1 ); rc=$?
  [ $rc != 0 ] && [[ "$out" == *"whole number"* ]]; ok $? "pool_init with '$n' slots must fail (rc $rc, '$out')"
done
out=$( (unset KC_POOL_DIR; pool_exec true) 2>&1 ); rc=$?
[ $rc != 0 ] && [[ "$out" == *"no pool"* ]]; ok $? "pool_exec without a pool must fail (rc $rc)"
out=$( (KC_POOL_DIR=$t/bin pool_exec true) 2>&1 ); rc=$?
[ $rc != 0 ] && [[ "$out" == *"no pool"* ]]; ok $? "pool_exec on a folder that holds no pool must fail (rc $rc)"
out=$( (pool_init "$t/pq" 1 && KC_POOL_PRIO=urgent pool_exec true) 2>&1 ); rc=$?
[ $rc != 0 ] && [[ "$out" == *"high or low"* ]]; ok $? "a priority that is neither high nor low must fail (rc $rc)"
out=$( (pool_shim "$t/shim2" kc_no_such_tool_here) 2>&1 ); rc=$?
[ $rc != 0 ] && [[ "$out" == *"not on PATH"* ]] && [ ! -e "$t/shim2/kc_no_such_tool_here" ]; ok $? "a shim for a missing command must fail, writing nothing"
out=$( (job_start onlyname) 2>&1 ); rc=$?
[ $rc != 0 ]; ok $? "job_start without a command must fail"

echo "$pass passed, $failn failed"
[ "$failn" -eq 0 ]
