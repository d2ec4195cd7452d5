* kc_cp, BEHAVIOURAL: ideal pump, 100 uA up and down, steered by csel. Not signed off.
.subckt kc_cp up upb dn dnb csel cselb lfa lfb ibias vdd vss params: icp=100u
Rib ibias vdd 1meg
Ba vss lfa I = {icp}*((v(up,vss)>0.35?1:0) - (v(dn,vss)>0.35?1:0))*(v(csel,vss)>0.35?1:0)
Bb vss lfb I = {icp}*((v(up,vss)>0.35?1:0) - (v(dn,vss)>0.35?1:0))*(v(csel,vss)>0.35?0:1)
.ends kc_cp
