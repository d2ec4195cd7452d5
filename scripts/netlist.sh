# scripts/netlist.sh: sourced by the benches that write a subcircuit's instance line from its port list in a
# netlist (benches/model/fit.sh, benches/pump/run.sh, benches/pump/sat_deck.sh). The caller defines fail.
#
# netlist_ports SUBCKT NETLIST: the subcircuit's ports in order (continuation lines included), case as written.
netlist_ports() {
  awk -v s="$1" 'BEGIN { IGNORECASE = 1 }
    /^\.subckt/ { on = (tolower($2) == tolower(s)); if (on) { for (i = 3; i <= NF; i++) printf "%s ", $i; } next }
    on && /^\+/ { for (i = 2; i <= NF; i++) printf "%s ", $i; next }
    { on = 0 }' "$2"
}
# netlist_inst NAME SUBCKT "port=net ..." NETLIST WHAT: the instance line "NAME net ... SUBCKT". A port the map
# does not name is an error, "... its ports changed, WHAT" (a changed port list must be looked at, not
# guessed); map entries for ports the subcircuit does not have are ignored, so a deck serves before and after
# a port change.
netlist_inst() {
  local name=$1 sub=$2 map=" $3 " net_file=$4 what=$5 line=$1 p net
  for p in $(netlist_ports "$sub" "$net_file"); do
    net=$(sed -n "s/.* $p=\([^ ]*\) .*/\1/p" <<< "$map")
    [ -n "$net" ] || fail "no net for port $p of $sub (instance $name): its ports changed, $what"
    line="$line $net"
  done
  echo "$line $sub"
}
