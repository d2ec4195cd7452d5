* near spellings that are not 20 nm, and values the check cannot evaluate: each refused
.subckt gl_spell_bad a b vdd vss
Nb1 a b vss vss nmos_rvt l=20 nfin=1
Nb2 a b vss vss nmos_rvt l=20m nfin=1
Nb3 a b vss vss nmos_rvt l=2e-9 nfin=1
Nb4 a b vss vss nmos_rvt l=21n nfin=1
Nb5 a b vss vss nmos_rvt l={lg} nfin=1
Nb6 a b vss vss nmos_rvt l={2*10n} nfin=1
.ends gl_spell_bad
