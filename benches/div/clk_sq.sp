* rail-to-rail differential square clock, 20 ps edges
Vckp ckp 0 pulse(0 {vdd} {tp/2} 20p 20p {tp/2-20p} {tp})
Vckn ckn 0 pulse({vdd} 0 {tp/2} 20p 20p {tp/2-20p} {tp})
