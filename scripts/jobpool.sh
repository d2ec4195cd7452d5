# scripts/jobpool.sh: a pool of N tokens that bounds how many commands of one bench run at once, and a way to
# run a bench's independent jobs side by side and fail when any one of them fails, naming it. Sourced (bash).
#
#   pool_init DIR N        makes the pool of N tokens in DIR (created; its state file and two FIFOs, kept open
#                          by the calling shell) and exports KC_POOL_DIR and KC_POOL_SLOTS for the commands it
#                          starts. N must be a whole number of at least 1.
#   pool_exec CMD [ARG...] runs CMD holding one token (waits, without using the processor, until one is free)
#                          and gives the token back when CMD ends, whatever its exit status, which it returns.
#                          KC_POOL_PRIO=high (low unless set): a freed token goes to a waiting high command
#                          before any low one (the model's fit: its two longest chains, the ring and the DAC code table)
#   pool_shim DIR NAME     writes DIR/NAME, an executable that runs the NAME found on PATH now (its absolute
#                          path, resolved once) through pool_exec: put DIR first on PATH and every child that
#                          runs NAME by name (a bench's own scripts included) waits for a token
#   job_start NAME CMD...  runs CMD (a command or a shell function) in the background as job NAME, its stderr
#                          in NAME.joberr in the current folder
#   job_wait               waits for every job job_start started; prints "job NAME failed (exit S): LAST LINE"
#                          on stderr for each that failed and returns 1 if any did, 0 otherwise
#
# The tokens only order the runs: every command sees the same arguments, folder, environment and input as
# without the pool, so its output is the same whatever N is (benches/model/fit.sh runs its ngspice decks
# through it: KC_FIT_JOBS). A command killed with its shim (SIGKILL) takes its token with it; the fit is then
# failing anyway. Tests: tests/pool/test_jobpool.sh, and the fit through its pool tests/pool/test_fit_pool.sh
# (make pool-test).

pool_init() {
  local dir=${1:-} n=${2:-}
  [ -n "$dir" ] || { echo "pool_init: no folder given" >&2; return 1; }
  [[ "$n" =~ ^[1-9][0-9]*$ ]] || { echo "pool_init: the number of slots must be a whole number of at least 1, got '$n'" >&2; return 1; }
  local tool
  for tool in flock mkfifo; do
    command -v "$tool" > /dev/null || { echo "pool_init: $tool (util-linux, coreutils) is not on PATH" >&2; return 1; }
  done
  mkdir -p "$dir" || return 1
  dir=$(cd "$dir" && pwd)
  rm -f "$dir/high" "$dir/low" "$dir/state" "$dir/lock"
  mkfifo "$dir/high" "$dir/low" || { echo "pool_init: cannot make the FIFOs in $dir" >&2; return 1; }
  echo "$n 0 0" > "$dir/state"; : > "$dir/lock"
  # the FIFOs stay open (read and write: the open does not wait for a second party) as long as this shell
  # lives, so that a token handed to a waiter is never lost between its count and its read
  exec {KC_POOL_FD_HIGH}<>"$dir/high" {KC_POOL_FD_LOW}<>"$dir/low"
  export KC_POOL_DIR=$dir KC_POOL_SLOTS=$n
}

# The pool's state (DIR/state, under DIR/lock): free tokens, waiting high, waiting low. A command takes a free
# token at once (a low one only when no high one waits), or counts itself as waiting and reads its FIFO; a
# token given back goes to a waiting high command first, then to a waiting low one, else back to the free ones.
pool_exec() {
  [ $# -ge 1 ] || { echo "pool_exec: no command given" >&2; return 2; }
  local dir=${KC_POOL_DIR:-} prio=${KC_POOL_PRIO:-low} hi lo lk tok free hw lw got=0 rc=0
  [ -n "$dir" ] && [ -p "$dir/high" ] && [ -p "$dir/low" ] && [ -f "$dir/state" ] \
    || { echo "pool_exec: no pool (KC_POOL_DIR '$dir' holds no FIFOs and state): pool_init first" >&2; return 2; }
  case $prio in high|low) ;; *) echo "pool_exec: KC_POOL_PRIO must be high or low, got '$prio'" >&2; return 2 ;; esac
  exec {hi}<>"$dir/high" {lo}<>"$dir/low" {lk}>>"$dir/lock"
  flock -x "$lk"
  read -r free hw lw < "$dir/state"
  if [ "$free" -gt 0 ] && { [ "$prio" = high ] || [ "$hw" = 0 ]; }; then free=$((free - 1)); got=1
  elif [ "$prio" = high ]; then hw=$((hw + 1))
  else lw=$((lw + 1)); fi
  echo "$free $hw $lw" > "$dir/state"
  flock -u "$lk"
  if [ "$got" = 0 ]; then
    if [ "$prio" = high ]; then IFS= read -r -n 1 -u "$hi" tok; else IFS= read -r -n 1 -u "$lo" tok; fi \
      || { exec {hi}>&- {lo}>&- {lk}>&-; echo "pool_exec: cannot take a token in $dir" >&2; return 2; }
  fi
  # the command inherits neither FIFO nor the lock (a child left running must hold none of them)
  "$@" {hi}>&- {lo}>&- {lk}>&- || rc=$?
  flock -x "$lk"
  read -r free hw lw < "$dir/state"
  if [ "$hw" -gt 0 ]; then hw=$((hw - 1)); printf t >&"$hi"
  elif [ "$lw" -gt 0 ]; then lw=$((lw - 1)); printf t >&"$lo"
  else free=$((free + 1)); fi
  echo "$free $hw $lw" > "$dir/state"
  flock -u "$lk"
  exec {hi}>&- {lo}>&- {lk}>&-
  return $rc
}

pool_shim() {
  local dir=$1 name=${2:-} real self
  [ -n "$dir" ] && [ -n "$name" ] || { echo "pool_shim: usage pool_shim DIR NAME" >&2; return 1; }
  real=$(type -P "$name") || { echo "pool_shim: $name is not on PATH" >&2; return 1; }
  self=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)/jobpool.sh
  mkdir -p "$dir" || return 1
  {
    echo '#!/usr/bin/env bash'
    echo "# $name through the pool of scripts/jobpool.sh (written by pool_shim)"
    printf 'source %q\n' "$self"
    printf 'pool_exec %q "$@"\n' "$real"
  } > "$dir/$name.part" && chmod +x "$dir/$name.part" && mv "$dir/$name.part" "$dir/$name"
}

declare -gA job_pid_of=()
job_start() {
  local name=$1; shift
  [ -n "$name" ] && [ $# -ge 1 ] || { echo "job_start: usage job_start NAME CMD..." >&2; return 1; }
  ( "$@" ) 2> "$name.joberr" &
  job_pid_of[$name]=$!
}
job_wait() {
  local name rc bad=0 s
  for name in "${!job_pid_of[@]}"; do
    rc=0; wait "${job_pid_of[$name]}" || rc=$?
    unset "job_pid_of[$name]"
    if [ "$rc" != 0 ]; then
      s=$(tail -n 1 "$name.joberr" 2>/dev/null)
      echo "job $name failed (exit $rc)${s:+: $s}" >&2
      bad=1
    fi
  done
  return $bad
}
