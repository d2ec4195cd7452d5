* differential sine, 0.7 V peak to peak on each side, centred at vdd/2
Vckp ckp 0 sin({vdd/2} 0.35 {fin} 0 0 -90)
Vckn ckn 0 sin({vdd/2} 0.35 {fin} 0 0 90)
