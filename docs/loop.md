# The loop's design numbers

Schematic figures from the block benches, pre-layout, noiseless ngspice transients; the run that gave each
is named. The loop was sized from these measured figures, not from hand estimates.

## Measured block figures at the typical corner (tt, 0.70 V, 25 C)

| quantity | value | run |
|---|---|---|
| reference | 250 MHz | the specification |
| divide value | N = 16 + 26214/65536 = 16.39999 (4.0999985 GHz) | the specification's fractional word 16.4, 16-bit fraction |
| ring band for 4.1 GHz | band 11: 4.100 GHz at vca = vcb = 0.35 V | `make osc CORNER=tt` |
| ring gain Kvco, both inputs together | 6.9 GHz/V at band 11, 0.35 V (3.45 GHz/V per half input) | `make osc CORNER=tt` (central difference 0.275/0.425 V) |
| ring gain across the bands at 0.35 V | 3.7 (band 0) to 9.8 GHz/V (band 15) | `make osc CORNER=tt` |
| pump current Icp | up 100.2 uA, down 100.4 uA at 0.35 V | `make pump CORNER=tt` |
| pump charge gain | 0.0997 fC/ps (ideal Icp x 1 ps = 0.100) | `make pump CORNER=tt` |
| pump + PFD static phase offset | -0.33 ps | `make pump CORNER=tt` |
| PFD reset overlap | 91 ps | `make pump CORNER=tt` |
| DAC LSB charge, a pulse of 2 VCO periods (488 ps) | 0.382 fC sourced, 0.391 fC sunk (ideal 0.387) | `make dac CORNER=tt` |
| DAC full scale (code 63) | 24.1 fC sourced, 24.6 fC sunk | `make dac CORNER=tt` |
| DAC trim | 85.1% (t = 0) to 113.8% (t = 31) of t = 16, 0.92% a step | `make dac CORNER=tt` |
| divider | every N of 11..21 exact at 4.1 GHz; up to 10 GHz at N = 11 and 21 | `make div CORNER=tt` (benches/div, run by hand) |

## The loop filter

A type-II, third-order charge-pump loop. Open-loop gain, with the split filter seen as one filter
(the ring follows the mean of its two halves):

    L(s) = Icp * Kvco * Z(s) / (N * s),   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),   Cs = C1 C2 / (C1 + C2)

With C2 << C1 the unity-gain frequency is wc = Icp R Kvco / N (Kvco in Hz/V). Chosen: fc = 5 MHz (a fiftieth
of the reference), the zero a quarter of it, the pole four times it:

    R  = 2 pi fc N / (Icp * 2 pi Kvco) = (2 pi 5e6)(16.4) / (100e-6 * 2 pi 6.9e9)  = 750 Ohm   (each half: 1.5 kOhm)
    C1 = 1 / (2 pi (fc / 4) R)                                                  = 170 pF   (each half: 85 pF)
    C2 = C1 / 16                                                                = 10.6 pF  (each half: 5.3 pF)

which gives

| | value |
|---|---|
| unity-gain frequency fc | 5.0 MHz |
| zero fz = 1 / (2 pi R C1) | 1.25 MHz |
| pole fp = 1 / (2 pi R Cs) | 21.3 MHz |
| phase margin atan(fc/fz) - atan(fc/fp) | 63 degrees; about 59 with the PFD's sampling delay (half a reference period at fc: 3.6 degrees) |

The split halves (circuits/kc_lf.sp): each takes the whole pump and DAC current in its reference period,
so each has twice the resistance and half the capacitance: Rz = 1.5 kOhm, C1h = 85 pF, C2h = 5.3 pF; the
comparator taps are 20 kOhm and 1 pF from the integrating node of each half.

Pulse ripple: an up pulse of one VCO period (244 ps, 24 fC) lands on C2h and lifts that half by 4.6 mV, the
ring's mean input by 2.3 mV (16 MHz, 0.4%), relaxing into C1h with R C2h = 8 ns; the DAC takes the same
charge out of the same half within the next two VCO periods, so little of it reaches the ring.

Across corners the filter stays as it is; Kvco at the band chosen for 4.1 GHz moves the bandwidth with it
(the oscillator bench's figures for ss and ff are in its run folders; the loop at ss and ff is run, not yet
designed for).

## Cancellation scale

The pump charge of a divider edge E VCO periods late is Icp * E * Tvco (|E| < 1 for the MASH 1-1). The DAC,
pulsed for 2 Tvco, delivers code * I_lsb * 2 Tvco with code = 63 E: I_lsb = Icp / (2 * 63) = 0.794 uA, full
scale Icp / 2 = 50 uA. Both sides scale with Tvco, so the match holds at every output frequency. Measured
LSB charge 0.382/0.391 fC against the ideal 0.387 fC: a gain error of -1.3%/+0.9% before any trim.

## The whole loop

Runs: `make loop CORNER=tt|ss|ff` (benches/loop/run.sh, 40 reference cycles from the first reference edge,
figures over the last 20), all blocks as transistors, the logic co-simulated. Schematic, noiseless.

| | tt | ss | ff |
|---|---|---|---|
| band, preset V0 (half a lowered for the reset cycles) | 11, 0.35109 V (0.35038) | 14, 0.35836 V (0.35776) | 4, 0.35113 V (0.35024) |
| locked | 1 | 0 | 1 |
| mean phase error over the last 20 cycles | +8.2 ps | -12.7 ps | +17.4 ps |
| drift between the halves of the window (limit 5 ps) | 0.5 ps | 5.6 ps | -4.2 ps |
| mean divider frequency error over 20 periods (limit 200 ppm) | 18 ppm | 137 ppm | -93 ppm |
| largest phase error (the modulator's pattern, +-1 VCO period) | 155 ps | 164 ps | 166 ps |
| five-cycle means of the phase error, cycles 0-39 | 111, -5, 0, 5, 7, 8, 8, 8 | 121, -8, -19, -20, -18, -15, -12, -9 | 105, 3, 15, 20, 21, 19, 17, 15 |
| power: ring / divider / buffer / pump, DAC, bias / PFD, comparator (mW) | 0.224 / 0.024 / 0.031 / 0.130 / 0.017 | 0.144 / 0.022 / 0.028 / 0.125 / 0.016 | 0.364 / 0.027 / 0.036 / 0.137 / 0.018 |

The first five-cycle mean holds the three reset cycles (313, 215, 117 ps late by design, see the bench). At tt the
loop has settled by cycle 25. At ss and ff a slow tail of the loop's zero (R C1 = 127 ns) is still running at
the end of the 40 cycles, 20 ps at its largest; at ss it keeps the drift just over the lock criterion's 5 ps, so
lock at every corner stays open. Wall time: 28 to 30 minutes a corner on one thread each, three corners at
once on this machine.

The behavioural loop (`make loop-behavioural`: ideal ring, PFD, pump, DAC, bias, comparator and buffer from
circuits/behavioural/, the transistor divider and the filter; a development aid, never signed off) locks at tt:
mean phase error -2.3 ps, drift 2.4 ps, 58 ppm, over the same window (run at the end of this issue, 11 minutes).

Figures confirmed by the CI run of the final commit (`signoff run signoff/kiloclock.toml`, on a clean clone):
SIGNOFF OPEN with lock_typical, spe_loop and power_analog met; worst spe_loop 17.4 ps (ff), power at ff
0.582 mW, lock_corners 0 at ss; the same figures as the runs above, to the last digit. CI took 1914 s.

