# scripts/bench-cpu.sh: sourced by a command bench. bench_cpu NAME DIR: the CPU time of the bench's shell and
# every child it has waited for (bash's `times`, which must run in the bench's own shell: a function of it, not
# a subshell), written as one line "NAME: CPU U s user + S s system (children)" to DIR/bench_cpu.txt and to
# stderr. .ci/run lists these lines by bench and corner after the sign-off run; no figure is judged from it.

# children_times: TU and TS = the user and system CPU seconds (3 decimals, as `times` prints them) of every child
# waited for so far, in the calling shell (through a file: a $( ) subshell has no finished children of its own);
# returns 1 when the times cannot be read. `times` prints two lines, "UmS.SSSs SmS.SSSs": the shell's own, then
# its children's.
children_times() {
  local tf line
  tf=$(mktemp)
  times > "$tf"
  line=$(sed -n 2p "$tf" | sed 's/m/ /g; s/s//g' | awk 'NF == 4 { printf "%.3f %.3f\n", $1 * 60 + $2, $3 * 60 + $4 }')
  rm -f "$tf"
  TU="" TS=""
  read -r TU TS <<< "$line" || true
  [ -n "$TU" ] && [ -n "$TS" ]
}

bench_cpu() {
  local cu cs
  children_times || { echo "$1: bench_cpu could not read bash's times" >&2; return 1; }
  cu=$(awk -v t="$TU" 'BEGIN { printf "%.1f", t }')
  cs=$(awk -v t="$TS" 'BEGIN { printf "%.1f", t }')
  echo "$1: CPU ${cu} s user + ${cs} s system (children)" | tee "$2/bench_cpu.txt" >&2
}

# children_cpu: CC = the CPU seconds (user + system) of every child waited for so far (in the calling shell), for a
# bench's or a script's CPU by part (the model bench's fit and kcsim parts, make spurs' runs). Returns 1 with a
# message on stderr when the times cannot be read.
children_cpu() {
  children_times || { echo "children_cpu: could not read bash's times" >&2; return 1; }
  CC=$(awk -v u="$TU" -v s="$TS" 'BEGIN { printf "%.1f", u + s }')
}
