# Noise densities of the operating point against .noise

The phase-noise bench takes each MOS device's drain-current noise from the PSP103 operating-point
outputs of the transient: sid, the white density in A^2/Hz, and sfl, the flicker density at 1 Hz,
so that the density at f is sfl/f. This study holds one NMOS (XMN1) and one PMOS (XMP1) of the
cross-coupled pairs of wilo_osc at the bias they see at the zero crossing of the tank's differential
voltage and compares those outputs with ngspice's small-signal noise analysis of the same device.

Written by `python3 densities.py --report densities.md`, run in studies/noise_densities on cores 6, 7, one ngspice thread each.
Every row passes.

## Bias

A transient of the schematic of wilo_osc at tt (code 128, the platform's 1.525 mA reference into its IBIAS mirror, a kick at enable, 95 ns at a largest step of 5 ps) gives OUTP, OUTN and TAIL over its last 10 ns. At each crossing of OUTP - OUTN through zero both nets sit at the common mode. The common mode and TAIL are interpolated at every crossing, averaged over each sense and then over the two senses.

| T (C) | Common mode at the crossings (V) | TAIL at the crossings (V) | Rising less falling common mode (mV) | Crossings, rising and falling |
|---|---|---|---|---|
| 27 | 0.6910 | 0.1268 | +2.7 | 25, 25 |
| 0 | 0.6842 | 0.1155 | +2.7 | 25, 25 |
| 85 | 0.7091 | 0.1535 | +2.7 | 25, 25 |

The NMOS then has its gate and drain at the common mode, its source at TAIL and its bulk at 0 V.
The PMOS has its gate and drain at the common mode and its source and bulk at 1.2 V. Every terminal
is held by an ideal source, so the noise output is the short-circuit drain current. The current of the
drain source is sensed by a CCVS of 1 ohm, and the output density at its node in V^2/Hz is the drain
current density in A^2/Hz. Vgs and Vds are the model's own, magnitudes for the PMOS.

## Densities

The pass bound is 1 dB either way, on the white density at 1 GHz and on
the flicker density at 100 kHz. The .noise figure is the whole output density of the
device, every generator included. The largest differences are 0.129 dB and
0.049 dB.

| Device | T (C) | Vgs (V) | Vds (V) | Id (uA) | sid (A^2/Hz) | .noise at 1 GHz (A^2/Hz) | dB | sfl/f at 100 kHz (A^2/Hz) | .noise at 100 kHz (A^2/Hz) | dB | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| XMN1 | 27 | 0.5642 | 0.5642 | 234.4 | 3.8014e-23 | 3.9067e-23 | +0.119 | 3.6494e-21 | 3.6881e-21 | +0.046 | pass |
| XMP1 | 27 | 0.5090 | 0.5090 | 251.2 | 7.4430e-23 | 7.5437e-23 | +0.058 | 9.8700e-21 | 9.9444e-21 | +0.033 | pass |
| XMN1 | 0 | 0.5687 | 0.5687 | 209.5 | 3.2774e-23 | 3.3638e-23 | +0.113 | 2.9532e-21 | 2.9865e-21 | +0.049 | pass |
| XMP1 | 0 | 0.5158 | 0.5158 | 222.8 | 6.5274e-23 | 6.6106e-23 | +0.055 | 8.1449e-21 | 8.2102e-21 | +0.035 | pass |
| XMN1 | 85 | 0.5556 | 0.5556 | 293.0 | 4.9884e-23 | 5.1387e-23 | +0.129 | 5.3791e-21 | 5.4300e-21 | +0.041 | pass |
| XMP1 | 85 | 0.4909 | 0.4909 | 316.3 | 9.5757e-23 | 9.7202e-23 | +0.065 | 1.4176e-20 | 1.4272e-20 | +0.029 | pass |

fknee lies from 9.0 to 14.8 MHz, so at 1 GHz the flicker noise
raises the .noise figure by at most 0.064 dB, and at 100 kHz the white
channel noise raises it by at most 0.048 dB. 1 GHz is
8.2 times below the lowest fug (XMP1 at 0 C).
The table below gives, in dB, how far each other part raises the .noise figure. The gate
resistance rg, small because the cards' RF gate resistance is off, adds at most 0.082 dB,
and junction and gate-current shot noise at most 2.2e-06 dB. The channel part is the sum
of PSP's generators idid and igig (the part correlated with the induced gate noise), and it differs
from sid by at most 0.0002 dB. The white part of the .noise figure moves by at most
0.018 dB from 1 to 10 GHz, so the induced gate noise
that reaches the drain is small there, and any frequency from a few hundred MHz to a few GHz would
serve as well.

| Device | T (C) | fknee (MHz) | rg (ohm) | Flicker at 1 GHz (dB) | Gate resistance at 1 GHz (dB) | Shot and other at 1 GHz (dB) | Channel part less sid at 1 GHz (dB) | White channel at 100 kHz (dB) | Non-flicker part, 10 GHz less 1 GHz (dB) |
|---|---|---|---|---|---|---|---|---|---|
| XMN1 | 27 | 9.60 | 5.42 | 0.041 | 0.077 | 4.4e-08 | +0.0000 | 0.045 | +0.006 |
| XMP1 | 27 | 13.26 | 0.0895 | 0.057 | 0.001 | 9.1e-08 | +0.0002 | 0.033 | +0.017 |
| XMN1 | 0 | 9.01 | 5.42 | 0.038 | 0.074 | 5.0e-08 | +0.0000 | 0.048 | +0.006 |
| XMP1 | 0 | 12.48 | 0.0895 | 0.054 | 0.001 | 8.6e-08 | +0.0002 | 0.035 | +0.018 |
| XMN1 | 85 | 10.78 | 5.42 | 0.046 | 0.082 | 5.5e-08 | +0.0000 | 0.040 | +0.005 |
| XMP1 | 85 | 14.80 | 0.0895 | 0.064 | 0.001 | 2.2e-06 | +0.0002 | 0.029 | +0.016 |

## Hand check

Design Issues in CMOS Differential LC Oscillators, Section III.A, equation (4), gives the drain
noise as 4kT gamma mu Cox (W/L)(Vgs - Vt), a long-channel form. Here sid is divided by 4kT gm with
the device's own gm to give its gamma. To catch a factor of 2 either way, a twin of each device with
its drain at its source potential gives sid against 4kT gds. For a channel at rest that ratio is 1
by the fluctuation-dissipation theorem, times the thermal noise factor FNT of the card
(1 for sg13_lv_nmos, 1.85 for sg13_lv_pmos). A doubled gamma of XMN1 would still lie in the band of 0.7 to 2, while the check at Vds = 0 would read 2.

| Device | T (C) | gm (mS) | fug (GHz) | gamma = sid / (4kT gm) | In 0.7 to 2 | FNT of the card | gamma / FNT | sid / (4kT FNT gds) at Vds = 0 | Within 10 % of 1 |
|---|---|---|---|---|---|---|---|---|---|
| XMN1 | 27 | 2.768 | 19.5 | 0.828 | pass | 1 | 0.828 | 1.036 | pass |
| XMP1 | 27 | 3.402 | 8.5 | 1.320 | pass | 1.85 | 0.714 | 1.026 | pass |
| XMN1 | 0 | 2.637 | 18.4 | 0.824 | pass | 1 | 0.824 | 1.033 | pass |
| XMP1 | 0 | 3.298 | 8.2 | 1.312 | pass | 1.85 | 0.709 | 1.023 | pass |
| XMN1 | 85 | 3.000 | 21.3 | 0.841 | pass | 1 | 0.841 | 1.042 | pass |
| XMP1 | 85 | 3.614 | 9.1 | 1.340 | pass | 1.85 | 0.724 | 1.031 | pass |

At Vds = 0 the ratio lies from 1.023 to 1.042. Its departure from 1 was not traced
further, as it lies well inside the tolerance of 10%.
Divided by FNT, gamma lies from 0.71 to 0.84, so the higher gamma of the PMOS
comes from its card's thermal noise factor.
