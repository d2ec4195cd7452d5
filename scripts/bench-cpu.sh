# scripts/bench-cpu.sh: sourced by a command bench. bench_cpu NAME DIR: the CPU time of the bench's shell and
# every child it has waited for (bash's `times`, which must run in the bench's own shell: a function of it, not
# a subshell), written as one line "NAME: CPU U s user + S s system (children)" to DIR/bench_cpu.txt and to
# stderr. .ci/run lists these lines by bench and corner after the sign-off run; no figure is judged from it.
bench_cpu() {
  local tf line cu cs
  tf=$(mktemp)
  times > "$tf"
  # times prints two lines, "UmS.SSSs SmS.SSSs": the shell's own, then its children's
  line=$(sed -n 2p "$tf" | sed 's/m/ /g; s/s//g' | awk 'NF == 4 { printf "%.1f %.1f\n", $1 * 60 + $2, $3 * 60 + $4 }')
  rm -f "$tf"
  read -r cu cs <<< "$line" || true
  [ -n "${cu:-}" ] || { echo "$1: bench_cpu could not read bash's times" >&2; return 1; }
  echo "$1: CPU ${cu} s user + ${cs} s system (children)" | tee "$2/bench_cpu.txt" >&2
}

# children_cpu: CC = the CPU seconds (user + system) of every child waited for so far (bash's times, in the
# calling shell: a function of it, not a subshell), for a bench's or a script's CPU by part (the model bench's
# fit and kcsim parts, make spurs' runs). Returns 1 with a message on stderr when the times cannot be read.
children_cpu() {
  local tf
  tf=$(mktemp)
  times > "$tf"
  CC=$(sed -n 2p "$tf" | sed 's/m/ /g; s/s//g' | awk 'NF == 4 { printf "%.1f", $1 * 60 + $2 + $3 * 60 + $4 }')
  rm -f "$tf"
  [ -n "$CC" ] || { echo "children_cpu: could not read bash's times" >&2; return 1; }
}
