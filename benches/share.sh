# benches/share.sh: work that two command benches of one sign-off run need at the same corner, made once.
#
# Sourced by benches that define fail(). Two pieces of work are shared so (docs/loop.md, "CI's CPU: work made
# once a corner"):
#   loop-CORNER  the whole loop on transistors (preset runs, open-loop twin, closed loop): the loop bench's
#                figures come from it, and the comparison bench's transistor series is its first cycles from
#                R3 (the same deck code, benches/loop/deck.sh, the same start and step, the same length)
#   fit-CORNER   the model's full fit (benches/model/fit.sh): the model bench's, and the comparison bench's
#                start (its step mode reads a subset of the same keys, from the same decks)
# Only under the sign-off command (SIGNOFF_DIR set, RUN/spec/BENCH/CORNER): the record lives in
# RUN/spec/shared/, which the command empties with the rest of RUN at the start of every run, so nothing
# outlives a sign-off run (a planted fault's run has its own RUN). By hand every bench makes its own.
#
# share_take NAME KEY: takes the lock RUN/spec/shared/NAME.lock (flock; it waits while another bench makes it).
#   Returns 0 with share_src set to the run folder that made NAME when that was done with the same KEY (the
#   lock is then released). Returns 1 when this bench must make it: by hand; or when nothing is recorded yet
#   (the lock is then held until share_record NAME, or until the bench exits, when NAME is recorded as failed
#   and every bench waiting for it fails at once with a pointer to the log); or when NAME was made from other
#   inputs (a different KEY: then this bench makes its own, unrecorded, and says so on stderr).
# share_record NAME [FOLDER]: records FOLDER (the bench's own, $dir, unless given) as where NAME was made, and
#   releases the lock.
# share_fit_key HEADER NETLIST CORNER: the key of the model's full fit (below).
# share_key FILE... : a key over the files' contents (lines starting with * dropped: SPICE comments, such as
#   the sign-off command's "* The cells of bench NAME" line, which differs from bench to bench), the files named
#   with ! in front read whole (binaries), and every KC_* variable of the environment (development settings).
declare -A share_fd=() share_pending=() share_key_of=()

share_root() { echo "$(cd "$SIGNOFF_DIR/../.." && pwd)/shared"; }

share_key() {
  local f
  for f in "$@"; do [ -f "${f#!}" ] || fail "share: no ${f#!}"; done   # here, not inside the pipe's subshell
  {
    for f in "$@"; do
      case $f in
        !*) sha256sum < "${f#!}" ;;
        *) sed '/^\*/d' "$f" ;;
      esac
    done
    env | grep '^KC_' | LC_ALL=C sort || true
  } | sha256sum | cut -d' ' -f1
}

# share_fit_key HEADER NETLIST CORNER: the key of the model's full fit at CORNER, the one the model and
# compare benches both take it by
share_fit_key() {
  local k
  k=$(share_key "$1" "$2") || return 1
  printf '%s full fit corner %s\n' "$k" "$3" | sha256sum | cut -d' ' -f1
}

share_exit() {
  local rc=$? name sd
  for name in "${!share_pending[@]}"; do
    sd=$(share_root)
    echo "$dir" > "$sd/$name.failed"
  done
  return $rc
}

share_take() {
  local name=$1 key=$2 sd fd src k
  share_src=""
  [ -n "${SIGNOFF_DIR:-}" ] || return 1
  command -v flock > /dev/null || fail "share: flock is not on PATH"
  sd=$(share_root)
  mkdir -p "$sd"
  exec {fd}> "$sd/$name.lock"
  flock "$fd" || fail "share: cannot lock $sd/$name.lock"
  if [ -f "$sd/$name.failed" ]; then
    fail "the shared $name of this sign-off run failed in $(cat "$sd/$name.failed") (its logs there)"
  fi
  if [ -f "$sd/$name.done" ]; then
    read -r src k < "$sd/$name.done" || fail "share: $sd/$name.done is unreadable"
    [ -n "$src" ] && [ -d "$src" ] || fail "share: $sd/$name.done names no folder"
    exec {fd}>&-
    if [ "$k" = "$key" ]; then
      share_src=$src
      return 0
    fi
    echo "share: $name was made in $src from other inputs (key $k, here $key): this bench makes its own" >&2
    return 1
  fi
  share_fd[$name]=$fd
  share_key_of[$name]=$key
  share_pending[$name]=1
  trap share_exit EXIT
  return 1
}

share_record() {
  local name=$1 sd fd
  [ -n "${share_pending[$name]:-}" ] || return 0
  sd=$(share_root)
  echo "${2:-$dir} ${share_key_of[$name]:?share: no key for $name}" > "$sd/$name.done.part"
  mv "$sd/$name.done.part" "$sd/$name.done"
  unset "share_pending[$name]"
  fd=${share_fd[$name]}
  exec {fd}>&-
  unset "share_fd[$name]"
}
