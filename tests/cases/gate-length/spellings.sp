* the same 20 nm in other SPICE spellings: accepted (ngspice reads each as 20e-9)
.subckt gl_spell a b vdd vss
Ns1 a b vss vss nmos_rvt l=20e-9 nfin=1
Ns2 a b vss vss nmos_rvt l=0.02u nfin=1
Ns3 a b vss vss nmos_rvt l=2e-8 nfin=1
Ns4 a b vss vss nmos_rvt l=20nm nfin=1
Ns5 a b vss vss nmos_rvt l=0.00002m nfin=1
.ends gl_spell
