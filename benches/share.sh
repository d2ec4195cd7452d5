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

# ---- the memo: an ngspice deck of the model's fit run once a sign-off run
# The planted comparator fault (tests/faults/circuit_cmp_inputs_swapped.patch) reruns the model bench at three
# corners in a copy of the project; of the fit's decks only the comparator's read kc_cmp, and the others are
# then the very decks the spec group ran at the same corner (the same text, the same header, the same
# subcircuits). The memo lets such a deck take the spec group's run. The deck's key is its text with every
# .include expanded (recursively), comments and the deck's own folder left out, the netlist cut to the
# subcircuits the deck instantiates (transitively) plus every line outside a subcircuit, the .spiceinit files
# ngspice reads (the project's folder in them written @ROOT@), the compiled models they load (by content)
# and ngspice's version line. The record is the deck as run (the solver retries' changes in it), its log and
# every file its wrdata and write lines name. A deck that reads any other file (.lib, file=, simulation=, a
# relative .include), has an instance of a subcircuit it does not define, writes by redirection or runs a
# control command that loads something is never memoised: it runs.
# Only under the sign-off command and only for the fit (MEMO_FIT=on, set by benches/model/fit.sh for itself
# and the two scripts it calls): the record lives in RUN/spec/shared/memo of the sign-off run (for a planted
# fault's run, RUN/faults/NAME/run/spec/BENCH/CORNER, that of the main run when its spec folder is there),
# which the command empties at the start of every run. A missing or unreadable record means the deck runs;
# the memo never fails a bench. By hand nothing is memoised; make wire2x runs the benches as the sign-off
# command does (SIGNOFF_DIR set), so its fits memoise too, in its own run folders (RUN/xSCALE/shared/memo).
#   memo_run DECK COMMAND...  memo_take DECK, else COMMAND (which runs DECK) and, when it succeeds, memo_put
#   memo_take DECK   0 when DECK's key has a record: its files restored beside DECK, DECK's .memo says whence;
#                    else 1 (the key kept for memo_put)
#   memo_put DECK    records DECK's run under the key memo_take found (after a successful run only)
#   memo_scan DECK   the key's text on stdout ("#OUT FILE" for each output, "#BAD why" when it cannot be kept)
declare -A memo_key_of=() memo_outs_of=()

memo_root() {
  local sd=${SIGNOFF_DIR:-}
  [ "${MEMO_FIT:-}" = on ] && [ -n "$sd" ] || return 1
  if [[ $sd =~ ^(.*)/faults/[^/]+/run/spec/[^/]+/[^/]+/?$ ]] && [ -d "${BASH_REMATCH[1]}/spec" ]; then
    echo "${BASH_REMATCH[1]}/spec/shared/memo"
  else
    echo "$(cd "$sd/../.." && pwd)/shared/memo"
  fi
}

memo_scan() {
  local d
  [ -f "$1" ] || { echo "#BAD no deck $1"; return 0; }
  d=$(cd "$(dirname "$1")" && pwd) || return 1
  ( cd "$d" && awk -v D="$d" '
    function repl(s, from, to,   i, o) {
      o = ""
      while ((i = index(s, from)) > 0) { o = o substr(s, 1, i - 1) to; s = substr(s, i + length(from)) }
      return o s
    }
    function xname(l,   n, a, i) {   # the subcircuit an instance line names: its last token without "="
      n = split(l, a, /[ \t]+/)
      for (i = n; i > 1; i--) if (a[i] !~ /=/ && a[i] != "params:") return a[i]
      return ""
    }
    function handle(line, depth,   l, a, p, name) {
      sub(/^[ \t]+/, "", line); sub(/[ \t]+$/, "", line)
      l = tolower(line)
      if (l ~ /^\.inc(lude)?[ \t]/) {
        split(line, a, /[ \t]+/); p = a[2]; gsub(/["\047]/, "", p)
        if (p !~ /^\//) { bad = bad " a relative .include (ngspice may find it on its sourcepath): " line ";"; return }
        readf(p, depth + 1); return
      }
      if (l ~ /^\.lib[ \t]/ || l ~ /(^|[ \t(])(file|input_file|simulation)[ \t]*=/) bad = bad " reads a file: " line ";"
      if (l ~ /^\.control/) ctl = 1
      if (ctl) {
        if (l ~ /^(wrdata|write)[ \t]/) { split(line, a, /[ \t]+/); out[++nout] = a[2] }
        else if (l ~ /^(print|echo|listing|show|showmod|display|rusage|meas|measure)[ \t]/ && l ~ />/) bad = bad " writes by redirection: " line ";"
        else if (l ~ /^(source|load|codemodel|osdi|pre_osdi|cd|shell|exec|include)([ \t]|$)/) bad = bad " control command: " line ";"
      }
      if (l ~ /^\.endc/) ctl = 0
      if (l ~ /^\.subckt[ \t]/) {
        if (cur != "") bad = bad " nested .subckt in " cur ";"
        split(l, a, /[ \t]+/); cur = a[2]; sub_[cur] = ""
      }
      if (substr(l, 1, 1) == "x") {
        name = xname(l)
        if (name == "") bad = bad " an instance without a subcircuit: " line ";"
        else if (cur != "") deps[cur] = deps[cur] " " name; else roots = roots " " name
      }
      line = repl(line, D, "@D@")
      if (cur != "") sub_[cur] = sub_[cur] line "\n"
      else if (depth == 0) top = top line "\n"
      else glob = glob line "\n"
      if (l ~ /^\.ends/) cur = ""
    }
    function readf(f, depth,   r, line, logical, have) {
      if (depth > 8) { bad = bad " includes nested over 8 deep at " f ";"; return }
      if (f in open_) { bad = bad " " f " includes itself;"; return }
      open_[f] = 1; have = 0
      while ((r = (getline line < f)) > 0) {
        sub(/\r$/, "", line)
        if (line ~ /^[ \t]*\*/ || line ~ /^[ \t]*$/) continue
        if (line ~ /^[ \t]*\+/) {
          if (!have) { bad = bad " a continuation line opens " f ";"; continue }
          sub(/^[ \t]*\+/, " ", line); logical = logical line; continue
        }
        if (have) handle(logical, depth)
        logical = line; have = 1
      }
      if (r < 0) bad = bad " cannot read " f ";"
      if (have) handle(logical, depth)
      close(f); delete open_[f]
    }
    BEGIN {
      readf(ARGV[1], 0); ARGV[1] = ""
      n = split(roots, q, " "); qn = 0
      for (i = 1; i <= n; i++) if (!(q[i] in seen)) { seen[q[i]] = 1; order[++qn] = q[i] }
      for (j = 1; j <= qn; j++) {
        if (!(order[j] in sub_)) { miss = miss " " order[j]; continue }
        m = split(deps[order[j]], dd, " ")
        for (i = 1; i <= m; i++) if (!(dd[i] in seen)) { seen[dd[i]] = 1; order[++qn] = dd[i] }
      }
      printf "#TOP\n%s#GLOBAL\n%s", top, glob
      for (j = 1; j <= qn; j++) if (order[j] in sub_) printf "#SUBCKT %s\n%s", order[j], sub_[order[j]]
      if (miss != "") bad = bad " instances of subcircuits it does not define:" miss ";"
      for (i = 1; i <= nout; i++) {
        o = out[i]
        if (index(o, D "/") == 1) o = substr(o, length(D) + 2)
        if (o ~ /^\// || o ~ /(^|\/)\.\.(\/|$)/ || o == "") bad = bad " an output outside the deck folder: " out[i] ";"
        else print "#OUT " o
      }
      if (bad != "") print "#BAD" bad
      exit
    }' "$(basename "$1")" )
}

# the text of the .spiceinit files ngspice may read for a deck in folder $1, the project's folder in them
# written @ROOT@: the sign-off command's .spiceinit adds the project (for a planted fault, its copy) to
# ngspice's sourcepath, which serves only relative paths, and a deck with one is never memoised (memo_scan)
memo_proj=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
memo_init_text() {
  local f real t
  real=$(cd "$memo_proj" && pwd -P)
  for f in "$1/.spiceinit" "${SPICE_USERINIT_DIR:-/nonexistent}/.spiceinit" "${HOME:-/nonexistent}/.spiceinit"; do
    [ -f "$f" ] || continue
    echo "#SPICEINIT"
    t=$(cat "$f"); t=${t//"$memo_proj"/@ROOT@}; printf '%s\n' "${t//"$real"/@ROOT@}"
    # the compiled models it loads, by content
    awk 'tolower($1) == "osdi" || tolower($1) == "pre_osdi" { print $2 }' "$f" | tr -d "\"'" | while read -r m; do
      [ -f "$m" ] && echo "#OSDI $(sha256sum < "$m")" || echo "#OSDI missing $m"
    done
  done
  # the simulator itself (its first version line; once a process)
  [ -n "${memo_ngspice:-}" ] || memo_ngspice=$(ngspice -v 2>&1 | grep -m 1 -i 'ngspice-' || echo "no ngspice")
  echo "#NGSPICE $memo_ngspice"
  return 0
}

memo_run() {
  local deck=$1; shift
  memo_take "$deck" && return 0
  "$@" || return 1
  memo_put "$deck"
}

memo_take() {
  local deck=$1 root scan key e d name f
  unset "memo_key_of[$deck]"
  root=$(memo_root) || return 1
  scan=$(memo_scan "$deck") || return 1
  grep -q '^#BAD' <<< "$scan" && return 1
  d=$(cd "$(dirname "$deck")" && pwd) || return 1
  key=$({ printf '%s\n' "$scan"; memo_init_text "$d"; } | sha256sum | cut -d' ' -f1)
  memo_key_of[$deck]=$key
  memo_outs_of[$deck]=$(sed -n 's/^#OUT //p' <<< "$scan")
  e=$root/$key
  [ -f "$e/done" ] || return 1
  name=$(basename "$deck" .sp)
  while IFS= read -r f; do
    [ -n "$f" ] || continue
    mkdir -p "$d/$(dirname "$f")" && cp "$e/out/$f" "$d/$f.memo-part" || { rm -f "$d"/*.memo-part; return 1; }
  done <<< "${memo_outs_of[$deck]}"
  cp "$e/deck.log" "$d/$name.log.memo-part" && cp "$e/deck.sp" "$d/$name.sp.memo-part" || { rm -f "$d"/*.memo-part; return 1; }
  while IFS= read -r f; do [ -z "$f" ] || mv "$d/$f.memo-part" "$d/$f"; done <<< "${memo_outs_of[$deck]}"
  mv "$d/$name.log.memo-part" "$d/$name.log"; mv "$d/$name.sp.memo-part" "$d/$name.sp"
  echo "$name: not run here; the same deck (key $key) was run in $(cat "$e/source" 2>/dev/null) in this sign-off run, whose deck, log and outputs these are (benches/share.sh, the memo)" > "$d/$name.memo"
  return 0
}

memo_put() {
  local deck=$1 key=${memo_key_of[$1]:-} root e tmp d name f
  [ -n "$key" ] || return 0
  root=$(memo_root) || return 0
  e=$root/$key
  [ -f "$e/done" ] && return 0
  d=$(cd "$(dirname "$deck")" && pwd) || return 0
  name=$(basename "$deck" .sp)
  [ -f "$d/$name.log" ] || return 0
  mkdir -p "$root" && tmp=$(mktemp -d "$root/.part.XXXXXX") || return 0
  mkdir "$tmp/out"
  while IFS= read -r f; do
    [ -n "$f" ] || continue
    [ -f "$d/$f" ] && mkdir -p "$tmp/out/$(dirname "$f")" && cp "$d/$f" "$tmp/out/$f" || { rm -rf "$tmp"; return 0; }
  done <<< "${memo_outs_of[$deck]}"
  cp "$deck" "$tmp/deck.sp" && cp "$d/$name.log" "$tmp/deck.log" && echo "$d" > "$tmp/source" && touch "$tmp/done" \
    || { rm -rf "$tmp"; return 0; }
  mv -T "$tmp" "$e" 2> /dev/null || rm -rf "$tmp"
  return 0
}
