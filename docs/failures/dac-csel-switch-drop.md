# kc_dac: csel switch too small, transfer curve bent by 1 LSB

Seen: first cut of kc_dac, DAC bench at tt, filter at 0.35 V: inl_lsb_max = 1.08 LSB, with the charge
per unit falling steadily with code (0.419 fC a unit at code 1, 0.398 fC at code 63), at both signs.

Cause: the csel steering switches were 8-fin lvt devices. At full scale (about 52 uA) the pmos one,
whose source is the bus at about 0.45 V, has little gate drive and dropped 0.10 V (bus at 0.45 V with
the filter at 0.35 V, seen in a probe transient). The bus voltage, and with it every selected unit's
drain voltage, then moved with the code, and the units' drain-voltage dependence turned that into a
code-dependent current: a bow of the transfer curve.

Fix: csel switches slvt, 32 fins (drop about 20 mV at full scale). Same bench afterwards:
inl_lsb_max = 0.25 LSB, dnl_lsb_max = 0.07 LSB (still with the first bias chain).
