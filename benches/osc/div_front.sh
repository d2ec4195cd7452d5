#!/usr/bin/env bash
# benches/osc/div_front.sh NETLIST: prints a subcircuit kc_div_front (ckp ckn vdd vss), the input stage of
# NETLIST's own kc_div, the ring's real load from the divider: every element with a terminal on ckp or ckn,
# then every element on the nets those reach (two levels: the 3-fin inverters on ckp and ckn, the 8-fin
# inverter behind the ckp one), and the capacitors whose terminals are all on nets kept or on the rails
# (their wire loads). The divider's counter behind its internal clock ck is left out (the oscillator bench's
# README, The loads, gives the measured difference). Used by benches/osc/table.sh and benches/model/ring_noise.sh.
set -euo pipefail
netlist=${1:?usage: div_front.sh NETLIST}
[ -f "$netlist" ] || { echo "div_front: no $netlist" >&2; exit 1; }
awk '
  BEGIN { IGNORECASE = 1 }
  /^\.subckt +kc_div( |$)/ { insub = 1; found = 1; next }
  insub && /^\.ends/ { insub = 0; next }
  insub && /^\.param/ { params[++np] = $0; next }
  insub && /^[NnCcRr]/ {
    n = ++ne; line[n] = $0
    nt = ($1 ~ /^[Nn]/) ? 4 : 2          # terminals: d g s b for a device, two for C and R
    for (i = 1; i <= nt; i++) term[n, i] = tolower($(i + 1))
    nterm[n] = nt
  }
  END {
    if (!found) { print "div_front: no kc_div in the netlist" > "/dev/stderr"; exit 1 }
    rail["vdd"] = 1; rail["vss"] = 1
    net["ckp"] = 1; net["ckn"] = 1
    for (lvl = 1; lvl <= 2; lvl++) {
      delete add
      for (n = 1; n <= ne; n++) {
        if (keep[n] || line[n] ~ /^[Cc]/) continue
        on = 0
        for (i = 1; i <= nterm[n]; i++) if (term[n, i] in net) on = 1
        if (!on) continue
        keep[n] = 1
        for (i = 1; i <= nterm[n]; i++) if (!(term[n, i] in rail)) add[term[n, i]] = 1
      }
      for (k in add) net[k] = 1
    }
    for (n = 1; n <= ne; n++) if (line[n] ~ /^[Cc]/) {
      ok = 1
      for (i = 1; i <= nterm[n]; i++) if (!(term[n, i] in net) && !(term[n, i] in rail)) ok = 0
      if (ok) keep[n] = 1
    }
    print "* kc_div input stage, extracted from the netlist by benches/osc/div_front.sh"
    print ".subckt kc_div_front ckp ckn vdd vss"
    for (i = 1; i <= np; i++) print params[i]
    for (n = 1; n <= ne; n++) if (keep[n]) { print line[n]; nd += (line[n] ~ /^[Nn]/) }
    print ".ends kc_div_front"
    if (nd < 4) { print "div_front: only " nd " devices in kc_div'"'"'s input stage" > "/dev/stderr"; exit 1 }
  }' "$netlist"
