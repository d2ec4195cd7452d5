* kc_cmp, BEHAVIOURAL: an unclocked ideal comparator. Not signed off.
.subckt kc_cmp clk inp inn q ib vdd vss
Rib ib vdd 1meg
Bq q vss V = v(vdd,vss)*(0.5 + 0.5*tanh(1e4*(v(inp,vss) - v(inn,vss))))
.ends kc_cmp
