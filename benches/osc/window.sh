# benches/osc/window.sh: the oscillator's design constants, written once and sourced by every script that
# needs them (benches/osc/run.sh, benches/osc/table.sh, scripts/plot_tuning.sh, the model's fit bench).
#
# The control window: 0.28 to 0.42 V, the project's design constant from the issue "Analog margins" on:
# the loop filter's voltage range inside which the loop locks at every corner and word, and inside which
# pump up/down and DAC source/sink must match (it replaced 0.20 .. 0.50 V, the cascoded pump's whole
# compliance). The band rows (fmin at band 0 and the window's low end, fmax at band 15 and its high end, the
# worst adjacent overlap) are judged over this window only.
OSC_VLO=0.28
OSC_VHI=0.42
# The control voltages of the full mode (tuning curves and Kvco) and of the model's fit (ring table, pump
# and DAC voltages): the window's ends, its centre and the two quarter points. Kvco is printed at the centre.
OSC_VFULL="0.28 0.315 0.35 0.385 0.42"
OSC_VMID=0.35
# The band sweep inside one transient (benches/osc/table.sh): each band holds for OSC_SLOT rising edges of
# the buffer's output; after a band change the first OSC_SETTLE periods are dropped and the next
# OSC_CYCLES periods are counted (OSC_SETTLE + OSC_CYCLES + 1 edges must fit in a slot).
# (Each may be set from the environment: the model's fit bench runs a shorter sweep, benches/model/fit.sh.)
# 6 periods a band, the first dropped, 4 counted, and the split sweep OSC_SPLIT (bands 12..15, 6..11 and 0..5
# each in its own transient, as the model's fit runs it: table.sh); before: 13 periods, 3 dropped, 8 counted,
# one transient of all 16 bands at band 15's step. Re-measured on the 13-period waves (tt, 2026-12-20), 1
# dropped and 4 counted moved every band by -107 to +89 ppm against 3 and 8 (2 and 4: -149 to +98 ppm; 2 and
# 6: -95 to +59 ppm). The bench, before -> after: time points (rows of the wave files, probes included)
# 42918 -> 16406 at tt, 41233 -> 16235 at ss, 16859 after at ff; CPU side by side at ss (one ngspice each)
# 153.7 -> 55.3 s. fmin_ghz 2.19998 -> 2.19885 (tt), 1.79102 -> 1.79028 (ss), 2.59746 -> 2.59612 (ff), the
# split's fewer points a cycle on the slow bands (-0.04 to -0.05%); fmax_ghz 7.76501 -> 7.76510, 5.64922 ->
# 5.64905, 10.35062 -> 10.34939 (band 15 at the probe's step as before); overlap_min_pct 10.426 -> 10.443,
# 9.993 -> 10.005, 9.907 -> 9.935; points_per_cycle_min 55.0 at every corner; settle_ppm_max 269 -> 585, 153
# -> 493, 266 -> 907: 4 counted periods average the edges' interpolation noise less (ff 0.42 V band 5's
# periods 197.35, 197.49, 197.60, 197.24, 197.49 ps, no trend), not a slower settling. The planted fault
# layout_ring_band_array_routes still gives fmax 4.6375 GHz at ss (range_high, 4.8)
OSC_SLOT=${OSC_SLOT:-6}
OSC_SETTLE=${OSC_SETTLE:-1}
OSC_CYCLES=${OSC_CYCLES:-4}
OSC_SPLIT=${OSC_SPLIT-12:15 6:11 0:5}
# the probe of band 15 (its start-up slot, OSC_SLOT periods at OSC_TMAX_PS): periods dropped and counted
OSC_PROBE_SKIP=${OSC_PROBE_SKIP:-1}
OSC_PROBE_CYCLES=${OSC_PROBE_CYCLES:-4}
# Time step: each sweep's maximum step gives its fastest band (band 15) OSC_STEP_POINTS points a cycle, from a
# probe of band 15 run at OSC_TMAX_PS (ps); at least OSC_MIN_POINTS are checked on the written time axis.
OSC_TMAX_PS=${OSC_TMAX_PS:-2}
OSC_STEP_POINTS=${OSC_STEP_POINTS:-55}
OSC_MIN_POINTS=50
