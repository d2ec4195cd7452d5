* kc_cmp, BEHAVIOURAL: an unclocked ideal comparator with the offset trim of the contract (0.15 mV a code;
* oss = 1 acts as a positive input offset). Not signed off. Unclocked, so ls (the transistor kc_cmp's choice of
* deciding edge) changes nothing here.
.subckt kc_cmp clk inp inn q ib os0 os1 os2 os3 os4 oss ls vdd vss
Rib ib vdd 1meg
Bq q vss V = v(vdd,vss)*(0.5 + 0.5*tanh(1e4*(v(inp,vss) - v(inn,vss) + (2*u(v(oss,vss) - v(vdd,vss)/2) - 1)*0.15m*(u(v(os0,vss) - v(vdd,vss)/2) + 2*u(v(os1,vss) - v(vdd,vss)/2) + 4*u(v(os2,vss) - v(vdd,vss)/2) + 8*u(v(os3,vss) - v(vdd,vss)/2) + 16*u(v(os4,vss) - v(vdd,vss)/2)))))
.ends kc_cmp
