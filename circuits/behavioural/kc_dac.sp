* kc_dac, BEHAVIOURAL: ideal sign-magnitude DAC, full scale 50 uA during en, trim 1% a step about 16.
* sgn = 1 sinks from the filter. Not signed off.
.subckt kc_dac d0 d1 d2 d3 d4 d5 sgn en t0 t1 t2 t3 t4 csel cselb lfa lfb iref vdd vss params: ilsb={50u/63}
Rir iref vdd 1meg
Bc code vss V = (v(d0,vss)>0.35?1:0) + 2*(v(d1,vss)>0.35?1:0) + 4*(v(d2,vss)>0.35?1:0) + 8*(v(d3,vss)>0.35?1:0) + 16*(v(d4,vss)>0.35?1:0) + 32*(v(d5,vss)>0.35?1:0)
Bt gain vss V = 1 + 0.01*((v(t0,vss)>0.35?1:0) + 2*(v(t1,vss)>0.35?1:0) + 4*(v(t2,vss)>0.35?1:0) + 8*(v(t3,vss)>0.35?1:0) + 16*(v(t4,vss)>0.35?1:0) - 16)
Bi ia vss V = {ilsb}*v(code,vss)*v(gain,vss)*(v(en,vss)>0.35?1:0)*(v(sgn,vss)>0.35?-1:1)
Ba vss lfa I = v(ia,vss)*(v(csel,vss)>0.35?1:0)
Bb vss lfb I = v(ia,vss)*(v(csel,vss)>0.35?0:1)
.ends kc_dac
