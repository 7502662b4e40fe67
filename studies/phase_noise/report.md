# Phase noise of wilo_osc

Written by `python3 run.py --cores 3 --json ../../build/studies/pn_schematic.json, on the tree of commit 9529227 with seven runs on eight cores,` in studies/phase_noise; each run is one process of benches/phase_noise.py on one core.

The worst run gives -115.39 dBc/Hz at 1 MHz (ff, 85 C) against the specification's -102.0 dBc/Hz (met) and its stretch goal of -108.0 dBc/Hz (met).

## Runs

| Corner | T (C) | Code at 2.400 GHz edge | f (GHz) | L (dBc/Hz) | Code at 2.4835 GHz edge | f (GHz) | L (dBc/Hz) | Tank Gamma_rms^2 | Linearity 2q/q | Coil, bench against hand (dBc/Hz) | Tail c0, c1, c2 | Seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 168 | 2.4005 | -118.30 | 136 | 2.4834 | -117.79 | 0.531 / 0.539 | 2.004 / 1.951 | -129.8 against -130.0 / -129.5 against -129.8 | 0.187, 0.002, 0.189 / 0.181, 0.007, 0.182 | 1135 |
| tt | 85 | 168 | 2.4012 | -117.32 | 137 | 2.4813 | -116.62 | 0.525 / 0.522 | 1.975 / 1.995 | -127.0 against -127.2 / -126.8 against -127.0 | 0.176, 0.000, 0.166 / 0.182, 0.001, 0.166 | 1114 |
| ss | 0 | 139 | 2.4022 | -119.80 | 112 | 2.4791 | -119.24 | 0.519 / 0.519 | 1.955 / 2.015 | -129.6 against -129.8 / -129.4 against -129.7 | 0.132, 0.001, 0.156 / 0.136, 0.003, 0.146 | 1121 |
| ss | 85 | 139 | 2.4009 | -118.78 | 111 | 2.4825 | -118.14 | 0.513 / 0.511 | 1.967 / 1.995 | -126.9 against -126.9 / -126.8 against -126.8 | 0.116, 0.001, 0.135 / 0.121, 0.000, 0.135 | 1046 |
| ff | 0 | 202 | 2.4015 | -117.02 | 167 | 2.4816 | -116.44 | 0.549 / 0.545 | 1.975 / 1.998 | -129.9 against -130.1 / -129.4 against -129.9 | 0.246, 0.001, 0.217 / 0.248, 0.002, 0.217 | 1060 |
| ff | 85 | 204 | 2.4008 | -115.96 | 168 | 2.4815 | -115.39 | 0.538 / 0.544 | 2.001 / 1.981 | -127.0 against -127.3 / -126.8 against -127.1 | 0.240, 0.001, 0.203 / 0.244, 0.003, 0.200 | 1043 |

## Sources at ff, 85 C, code 168 (2.4815 GHz, -115.39 dBc/Hz)

q_max is 0.825 pC, the differential amplitude of 1.042 V on the tank's capacitance 1/(w^2 L). Gamma_rms and c0 are each source's ISF on that q_max, after the Fourier fit of its injections; the densities are the means over the period; the contributions are equation (1) for the white part and c0 for the flicker part, with every element of the source counted.

| Source | Nets | Elements | Gamma_rms | c0 | White density (A^2/Hz) | Flicker density at 1 MHz (A^2/Hz) | White (dBc/Hz) | Flicker (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|
| xosc.xmp1 | 0 to outp | 1 | 0.382 | 0.15 | 3.46e-22 | 4.22e-21 | -123.3 | -124.8 |
| xosc.xmp2 | 0 to outn | 1 | 0.381 | 0.149 | 3.46e-22 | 4.23e-21 | -123.3 | -124.9 |
| xosc.xmn1 | outp to xosc.tail | 1 | 0.384 | 0.111 | 1.4e-22 | 8.37e-22 | -127.4 | -131.1 |
| xosc.xmn2 | outn to xosc.tail | 1 | 0.382 | 0.113 | 1.4e-22 | 8.37e-22 | -127.5 | -131.3 |
| xosc.xmgp | ibias to xosc.bias | 1 | 1.02 | -2.02 | 1.03e-23 | 1.41e-24 | -127.0 | -137.0 |
| xosc.xl.xl1.r1 | outn to xosc.xl.xl1.mid | 1 | 0.0631 | -0.00059 | 2.85e-21 | 0 | -126.8 | below -300 |
| xosc.xmt | xosc.foot to xosc.tail | 1 | 0.187 | 0.244 | 1.55e-22 | 2.52e-22 | -130.0 | -132.5 |
| xosc.xmg | ibias to xosc.bias | 1 | 1.02 | -2.02 | 2.96e-24 | 2.13e-25 | -132.5 | -145.3 |
| xosc.xmb | ibias to xosc.bsrc | 1 | 0.0578 | 0.115 | 1.2e-22 | 7.99e-22 | -141.3 | -133.1 |
| xosc.xb.xs7_1.xm | xosc.xb.xs7_1.a to xosc.xb.xs7_1.b | 4 | 0.011 | 0.000688 | 5.25e-21 | 1.65e-22 | -139.3 | -183.8 |
| xosc.xl.xl1.rsubm | 0 to xosc.xl.xl1.xm | 1 | 0.318 | -0.0136 | 5.41e-24 | 0 | -139.9 | below -300 |
| xosc.xl.xl1.rsubp | 0 to xosc.xl.xl1.xp | 1 | 0.292 | -0.0142 | 5.41e-24 | 0 | -140.7 | below -300 |
| xosc.xmf | 0 to xosc.foot | 1 | 0.0135 | 0.0193 | 2.32e-21 | 6.37e-23 | -141.1 | -160.4 |
| xosc.xmtb | xosc.bst to xosc.tail | 1 | 0.0555 | -0.000289 | 1.03e-22 | 5.99e-25 | -142.3 | -180.9 |
| xosc.xb.xs7_1.xmnb | 0 to xosc.xb.xs7_1.b | 4 | 0.0492 | 0.00231 | 1.26e-22 | 3.03e-25 | -142.5 | -185.7 |
| xosc.xms | 0 to xosc.bsrc | 1 | 0.0178 | -0.0352 | 5.67e-22 | 3.93e-22 | -144.8 | -146.5 |
| xosc.xb.xs7_1.xmna | 0 to xosc.xb.xs7_1.a | 4 | 0.0468 | 0.00128 | 1.26e-22 | 3.14e-25 | -142.9 | -186.0 |
| xosc.xb.xs6_1.xmpa | xosc.vddb to xosc.xb.xs6_1.a | 2 | 0.292 | -0.12 | 2.95e-24 | 1.4e-24 | -143.4 | -167.2 |
| xosc.xb.xs6_1.xmpb | xosc.vddb to xosc.xb.xs6_1.b | 2 | 0.284 | -0.0934 | 2.95e-24 | 1.38e-24 | -143.7 | -173.3 |
| xosc.xb.xs5_1.xm | xosc.xb.xs5_1.a to xosc.xb.xs5_1.b | 1 | 0.0122 | -0.000291 | 1.31e-21 | 4.13e-23 | -144.4 | -223.0 |
| xosc.xmh | 0 to xosc.vddb | 1 | 0.0185 | 0.0215 | 2.2e-22 | 9.33e-24 | -148.5 | -165.6 |
| xosc.xb.xs5_1.xmnb | 0 to xosc.xb.xs5_1.b | 1 | 0.0473 | 0.00465 | 3.16e-23 | 7.31e-26 | -148.8 | -192.2 |
| xosc.xb.xs5_1.xmna | 0 to xosc.xb.xs5_1.a | 1 | 0.0471 | 0.000288 | 3.16e-23 | 7.56e-26 | -148.9 | -193.3 |
| xosc.xb.xc4.xmpa | xosc.vddb to xosc.xb.xc4.a | 1 | 0.296 | -0.116 | 7.52e-25 | 3.64e-25 | -149.2 | -173.3 |
| xosc.xb.xc4.xmpb | xosc.vddb to xosc.xb.xc4.b | 1 | 0.277 | -0.0819 | 7.53e-25 | 3.57e-25 | -149.8 | -182.0 |
| xosc.xxh7p | 0 to xosc.dg7 | 1 | 0.0331 | -0.0106 | 4.51e-23 | 8.63e-24 | -150.4 | -186.7 |
| xosc.xb.xc3.xm | xosc.xb.xc3.a to xosc.xb.xc3.b | 1 | 0.0121 | -0.000345 | 3.28e-22 | 1.1e-23 | -150.5 | -194.5 |
| xosc.xxh3p | 0 to xosc.dg3 | 1 | 0.03 | -0.0111 | 4.51e-23 | 4.36e-24 | -151.2 | -191.4 |
| xosc.xxh5p | 0 to xosc.dg5 | 1 | 0.0288 | 0.00485 | 4.51e-23 | 7.82e-24 | -151.6 | -173.2 |
| xosc.xxh6n | 0 to xosc.dg6 | 1 | 0.0303 | 0.0116 | 2.66e-23 | 1.25e-25 | -153.4 | -192.9 |
| xosc.xxh2n | 0 to xosc.dg2 | 1 | 0.0267 | -0.0167 | 2.66e-23 | 2.52e-26 | -154.5 | -194.5 |
| xosc.xxh4n | 0 to xosc.dg4 | 1 | 0.0261 | 0.00472 | 2.66e-23 | 9.14e-26 | -154.7 | -205.2 |
| xosc.xxh1n | 0 to xosc.dg1 | 1 | 0.0261 | -0.0183 | 2.66e-23 | 8.45e-27 | -154.7 | -199.6 |
| xosc.xb.xc3.xmnb | 0 to xosc.xb.xc3.b | 1 | 0.0476 | -0.00329 | 7.7e-24 | 1.49e-26 | -154.9 | -199.7 |
| xosc.xb.xc3.xmna | 0 to xosc.xb.xc3.a | 1 | 0.0442 | 0.0031 | 7.7e-24 | 1.56e-26 | -155.5 | -200.3 |
| xosc.xb.xc2.xmpb | xosc.vddb to xosc.xb.xc2.b | 1 | 0.262 | -0.0352 | 2.03e-25 | 9.68e-26 | -156.0 | -188.3 |
| xosc.xb.xc2.xmpa | xosc.vddb to xosc.xb.xc2.a | 1 | 0.26 | -0.0463 | 2.03e-25 | 9.69e-26 | -156.1 | -195.8 |
| xosc.xxh0n | 0 to xosc.dg0 | 1 | 0.0185 | 0.00547 | 2.66e-23 | 4.35e-27 | -157.7 | -210.1 |
| xosc.xb.xc1.xmpb | xosc.vddb to xosc.xb.xc1.b | 1 | 0.259 | -0.0147 | 1.11e-25 | 5.63e-26 | -158.8 | -184.4 |
| xosc.xb.xc1.xmpa | xosc.vddb to xosc.xb.xc1.a | 1 | 0.258 | -0.0173 | 1.11e-25 | 5.64e-26 | -158.8 | -185.4 |
| xosc.xb.xc0.xmpa | xosc.vddb to xosc.xb.xc0.a | 1 | 0.233 | -0.0732 | 1.11e-25 | 4.86e-26 | -159.6 | -188.9 |
| xosc.xb.xc0.xmpb | xosc.vddb to xosc.xb.xc0.b | 1 | 0.223 | -0.0631 | 1.11e-25 | 4.85e-26 | -160.0 | -193.2 |
| xosc.xb.xs6_1.xmna | 0 to xosc.xb.xs6_1.a | 2 | 0.296 | -0.0931 | 4.71e-26 | 2.06e-28 | -161.4 | -200.0 |
| xosc.xb.xs6_1.xmnb | 0 to xosc.xb.xs6_1.b | 2 | 0.282 | -0.0717 | 4.7e-26 | 2.05e-28 | -161.8 | -201.3 |
| xosc.xb.xc4.xmna | 0 to xosc.xb.xc4.a | 1 | 0.293 | -0.097 | 9.42e-27 | 3.23e-29 | -168.3 | -207.8 |
| xosc.xb.xc4.xmnb | 0 to xosc.xb.xc4.b | 1 | 0.282 | -0.0669 | 9.42e-27 | 3.22e-29 | -168.6 | -209.3 |
| xosc.xmpd | 0 to xosc.bias | 1 | 1.09 | -2.17 | 3.12e-28 | 2.82e-31 | -171.6 | -202.1 |
| xosc.xb.xc2.xmna | 0 to xosc.xb.xc2.a | 1 | 0.286 | -0.044 | 2.43e-27 | 9.1e-30 | -174.2 | -219.5 |
| xosc.xb.xc2.xmnb | 0 to xosc.xb.xc2.b | 1 | 0.258 | -0.025 | 2.43e-27 | 9.1e-30 | -175.1 | -222.6 |
| xosc.xb.xc1.xmna | 0 to xosc.xb.xc1.a | 1 | 0.269 | -0.0744 | 1.72e-27 | 1.04e-29 | -176.3 | -214.8 |
| xosc.xb.xc0.xmnb | 0 to xosc.xb.xc0.b | 1 | 0.257 | -0.134 | 1.74e-27 | 1.05e-29 | -176.7 | -210.4 |
| xosc.xb.xc1.xmnb | 0 to xosc.xb.xc1.b | 1 | 0.247 | -0.0484 | 1.72e-27 | 1.04e-29 | -177.1 | -218.5 |
| xosc.xmbs | xosc.bst to xosc.foot | 1 | 0.164 | -0.248 | 3.73e-27 | 3.17e-30 | -177.5 | -210.8 |
| xosc.xb.xc0.xmna | 0 to xosc.xb.xc0.a | 1 | 0.23 | -0.144 | 1.74e-27 | 1.05e-29 | -177.6 | -209.7 |
| xosc.xxh6p | 0 to xosc.dg6 | 1 | 0.0303 | 0.0116 | 3.39e-27 | 5.92e-29 | -192.4 | -224.1 |
| xosc.xxh2p | 0 to xosc.dg2 | 1 | 0.0267 | -0.0167 | 3.39e-27 | 5.92e-29 | -193.5 | -221.1 |
| xosc.xxh1p | 0 to xosc.dg1 | 1 | 0.0261 | -0.0183 | 3.39e-27 | 5.92e-29 | -193.7 | -220.4 |
| xosc.xxh4p | 0 to xosc.dg4 | 1 | 0.0261 | 0.00472 | 3.39e-27 | 5.92e-29 | -193.7 | -232.0 |
| xosc.xxh0p | 0 to xosc.dg0 | 1 | 0.0185 | 0.00547 | 3.39e-27 | 5.92e-29 | -196.7 | -230.8 |
| xosc.xxh7n | 0 to xosc.dg7 | 1 | 0.0331 | -0.0106 | 4.78e-28 | 4.74e-31 | -200.1 | -246.4 |
| xosc.xxh3n | 0 to xosc.dg3 | 1 | 0.03 | -0.0111 | 4.78e-28 | 4.73e-31 | -201.0 | -246.3 |
| xosc.xxh5n | 0 to xosc.dg5 | 1 | 0.0288 | 0.00485 | 4.78e-28 | 4.74e-31 | -201.3 | -251.8 |
| xosc.xb.xs7_1.xmpa | xosc.vddb to xosc.xb.xs7_1.a | 4 | 0.0384 | -0.0158 | 7.85e-30 | 3.54e-36 | -216.9 | -302.8 |
| xosc.xb.xs7_1.xmpb | xosc.vddb to xosc.xb.xs7_1.b | 4 | 0.0363 | -0.0176 | 7.85e-30 | 3.54e-36 | -217.4 | -299.4 |
| xosc.xb.xs5_1.xmpa | xosc.vddb to xosc.xb.xs5_1.a | 1 | 0.0363 | -0.0151 | 1.96e-30 | 8.74e-37 | -223.4 | -306.5 |
| xosc.xb.xs5_1.xmpb | xosc.vddb to xosc.xb.xs5_1.b | 1 | 0.0354 | -0.0173 | 1.96e-30 | 8.74e-37 | -223.6 | -304.0 |
| xosc.xb.xc3.xmpa | xosc.vddb to xosc.xb.xc3.a | 1 | 0.0318 | -0.017 | 5.59e-31 | 2.8e-37 | -229.9 | -305.5 |
| xosc.xb.xc3.xmpb | xosc.vddb to xosc.xb.xc3.b | 1 | 0.0309 | -0.0185 | 5.59e-31 | 2.8e-37 | -230.1 | -304.5 |
| xosc.xb.xs6_1.xm | xosc.xb.xs6_1.a to xosc.xb.xs6_1.b | 2 | 0.564 | 0.0529 | 1.52e-34 | 2.06e-45 | -248.2 | -382.7 |
| xosc.xb.xc4.xm | xosc.xb.xc4.a to xosc.xb.xc4.b | 1 | 0.566 | 0.0598 | 3.43e-35 | 4.2e-46 | -254.6 | -390.9 |
| xosc.xb.xc2.xm | xosc.xb.xc2.a to xosc.xb.xc2.b | 1 | 0.534 | 0.0538 | 2.89e-36 | 1.17e-47 | -265.0 | -401.5 |
| xosc.xb.xc1.xm | xosc.xb.xc1.a to xosc.xb.xc1.b | 1 | 0.516 | 0.0715 | 1.06e-36 | 3.14e-48 | -269.7 | -406.3 |
| xosc.xb.xc0.xm | xosc.xb.xc0.a to xosc.xb.xc0.b | 1 | 0.466 | 0.133 | 1.04e-37 | 6.23e-50 | -280.9 | -418.5 |
