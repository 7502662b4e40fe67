# Phase noise of wilo_osc under the fault halved_tail

Written by `python3 run.py --cores 3 --fault ../../tests/faults/halved_tail.patch --json ../../build/studies/pn_halved_tail.json, on the tree of commit 9529227 with seven runs on eight cores,` in studies/phase_noise; each run is one process of benches/phase_noise.py on one core.

The worst run gives -114.24 dBc/Hz at 1 MHz (ff, 0 C) against the specification's -102.0 dBc/Hz (met) and its stretch goal of -108.0 dBc/Hz (met).

## Runs

| Corner | T (C) | Code at 2.400 GHz edge | f (GHz) | L (dBc/Hz) | Code at 2.4835 GHz edge | f (GHz) | L (dBc/Hz) | Tank Gamma_rms^2 | Linearity 2q/q | Coil, bench against hand (dBc/Hz) | Tail c0, c1, c2 | Seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 174 | 2.4018 | -116.79 | 143 | 2.4816 | -116.30 | 0.521 / 0.520 | 1.963 / 1.979 | -128.6 against -128.6 / -128.3 against -128.5 | 0.306, 0.002, 0.174 / 0.324, 0.002, 0.168 | 1142 |
| tt | 85 | 174 | 2.4019 | -117.26 | 143 | 2.4815 | -116.65 | 0.506 / 0.509 | 1.969 / 1.969 | -125.2 against -125.3 / -125.1 against -125.2 | 0.207, 0.001, 0.141 / 0.226, 0.001, 0.142 | 1120 |
| ss | 0 | 143 | 2.4015 | -119.62 | 115 | 2.4810 | -118.94 | 0.505 / 0.506 | 1.970 / 2.002 | -128.5 against -128.5 / -128.0 against -128.4 | 0.171, 0.001, 0.139 / 0.192, 0.005, 0.138 | 1123 |
| ss | 85 | 142 | 2.4009 | -118.86 | 113 | 2.4835 | -118.47 | 0.501 / 0.500 | 1.975 / 1.970 | -125.0 against -125.0 / -125.0 against -125.1 | 0.088, 0.001, 0.109 / 0.103, 0.004, 0.115 | 1028 |
| ff | 0 | 213 | 2.4003 | -114.87 | 176 | 2.4825 | -114.24 | 0.531 / 0.545 | 1.995 / 1.968 | -128.3 against -128.5 / -128.1 against -128.4 | 0.473, 0.003, 0.207 / 0.489, 0.001, 0.209 | 1088 |
| ff | 85 | 214 | 2.4015 | -115.48 | 178 | 2.4815 | -114.83 | 0.517 / 0.520 | 1.982 / 2.021 | -125.2 against -125.3 / -125.0 against -125.2 | 0.338, 0.001, 0.175 / 0.360, 0.001, 0.174 | 1061 |

## Sources at ff, 0 C, code 176 (2.4825 GHz, -114.24 dBc/Hz)

q_max is 0.754 pC, the differential amplitude of 0.953 V on the tank's capacitance 1/(w^2 L). Gamma_rms and c0 are each source's ISF on that q_max, after the Fourier fit of its injections; the densities are the means over the period; the contributions are equation (1) for the white part and c0 for the flicker part, with every element of the source counted.

| Source | Nets | Elements | Gamma_rms | c0 | White density (A^2/Hz) | Flicker density at 1 MHz (A^2/Hz) | White (dBc/Hz) | Flicker (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|
| xosc.xmgp | ibias to xosc.bias | 1 | 3.09 | -6.18 | 5.3e-24 | 2.25e-25 | -119.5 | -133.8 |
| xosc.xmt | xosc.foot to xosc.tail | 1 | 0.286 | 0.489 | 6.48e-23 | 3.56e-22 | -129.3 | -123.3 |
| xosc.xmg | ibias to xosc.bias | 1 | 3.09 | -6.18 | 2.15e-24 | 4.76e-26 | -123.4 | -140.6 |
| xosc.xmp2 | 0 to outn | 1 | 0.41 | 0.288 | 2.24e-22 | 1.97e-21 | -124.8 | -134.1 |
| xosc.xmp1 | 0 to outp | 1 | 0.409 | 0.288 | 2.23e-22 | 1.96e-21 | -124.9 | -133.9 |
| xosc.xmb | ibias to xosc.bsrc | 1 | 0.113 | 0.221 | 1.12e-22 | 8.99e-22 | -134.9 | -126.1 |
| xosc.xl.xl1.r1 | outn to xosc.xl.xl1.mid | 1 | 0.0513 | 0.00046 | 2.66e-21 | 0 | -128.1 | below -300 |
| xosc.xmn1 | outp to xosc.tail | 1 | 0.408 | 0.217 | 8.94e-23 | 4.35e-22 | -129.2 | -136.5 |
| xosc.xmn2 | outn to xosc.tail | 1 | 0.408 | 0.22 | 8.93e-23 | 4.36e-22 | -129.2 | -136.7 |
| xosc.xms | 0 to xosc.bsrc | 1 | 0.0353 | -0.0705 | 5.08e-22 | 3.13e-22 | -138.5 | -140.6 |
| xosc.xl.xl1.rsubm | 0 to xosc.xl.xl1.xm | 1 | 0.304 | -0.0288 | 4.12e-24 | 0 | -140.7 | below -300 |
| xosc.xb.xs7_1.xm | xosc.xb.xs7_1.a to xosc.xb.xs7_1.b | 4 | 0.00895 | 0.00216 | 4.71e-21 | 1.08e-22 | -140.7 | -178.0 |
| xosc.xl.xl1.rsubp | 0 to xosc.xl.xl1.xp | 1 | 0.3 | -0.0471 | 4.12e-24 | 0 | -140.8 | below -300 |
| xosc.xmtb | xosc.bst to xosc.tail | 1 | 0.101 | -0.000361 | 3.5e-23 | 5.23e-25 | -140.9 | -182.5 |
| xosc.xmf | 0 to xosc.foot | 1 | 0.0123 | 0.0225 | 2.08e-21 | 2.36e-23 | -141.6 | -161.9 |
| xosc.xb.xs6_1.xmpa | xosc.vddb to xosc.xb.xs6_1.a | 2 | 0.293 | -0.0773 | 2.61e-24 | 1.32e-24 | -143.2 | -173.5 |
| xosc.xb.xs6_1.xmpb | xosc.vddb to xosc.xb.xs6_1.b | 2 | 0.28 | -0.047 | 2.61e-24 | 1.31e-24 | -143.6 | -185.8 |
| xosc.xb.xs7_1.xmnb | 0 to xosc.xb.xs7_1.b | 4 | 0.0371 | 0.0036 | 1.41e-22 | 2.15e-25 | -143.6 | -184.8 |
| xosc.xb.xs7_1.xmna | 0 to xosc.xb.xs7_1.a | 4 | 0.0365 | 0.00778 | 1.41e-22 | 2.26e-25 | -143.8 | -184.0 |
| xosc.xb.xs5_1.xm | xosc.xb.xs5_1.a to xosc.xb.xs5_1.b | 1 | 0.0098 | -0.000491 | 1.18e-21 | 2.69e-23 | -146.0 | -192.9 |
| xosc.xb.xc4.xm | xosc.xb.xc4.a to xosc.xb.xc4.b | 1 | 0.0102 | -0.00256 | 5.88e-22 | 1.43e-23 | -148.6 | -183.6 |
| xosc.xb.xs5_1.xmna | 0 to xosc.xb.xs5_1.a | 1 | 0.0362 | 0.011 | 3.52e-23 | 5.46e-26 | -149.9 | -188.2 |
| xosc.xb.xs5_1.xmnb | 0 to xosc.xb.xs5_1.b | 1 | 0.0352 | 0.0121 | 3.52e-23 | 5.2e-26 | -150.1 | -189.1 |
| xosc.xmh | 0 to xosc.vddb | 1 | 0.0138 | 0.0179 | 1.81e-22 | 4.31e-24 | -151.2 | -170.5 |
| xosc.xb.xc3.xmpa | xosc.vddb to xosc.xb.xc3.a | 1 | 0.285 | -0.0637 | 3.48e-25 | 1.85e-25 | -152.2 | -186.8 |
| xosc.xb.xc4.xmna | 0 to xosc.xb.xc4.a | 1 | 0.0379 | -5.61e-07 | 1.73e-23 | 2.6e-26 | -152.6 | -199.4 |
| xosc.xb.xc3.xmpb | xosc.vddb to xosc.xb.xc3.b | 1 | 0.27 | -0.0259 | 3.49e-25 | 1.79e-25 | -152.7 | -182.8 |
| xosc.xb.xc4.xmnb | 0 to xosc.xb.xc4.b | 1 | 0.0359 | 0.00998 | 1.73e-23 | 2.46e-26 | -153.0 | -192.9 |
| xosc.xxh4p | 0 to xosc.dg4 | 1 | 0.0245 | -0.0246 | 3.71e-23 | 2.22e-24 | -153.1 | -178.5 |
| xosc.xxh5p | 0 to xosc.dg5 | 1 | 0.0244 | -0.0091 | 3.71e-23 | 2.62e-24 | -153.1 | -187.3 |
| xosc.xxh7p | 0 to xosc.dg7 | 1 | 0.0236 | -0.00508 | 3.71e-23 | 2.91e-24 | -153.4 | -182.4 |
| xosc.xxh6n | 0 to xosc.dg6 | 1 | 0.0238 | 0.0115 | 2.36e-23 | 1.69e-25 | -155.3 | -204.7 |
| xosc.xb.xc2.xmpa | xosc.vddb to xosc.xb.xc2.a | 1 | 0.266 | 0.00207 | 1.87e-25 | 9.96e-26 | -155.5 | -179.8 |
| xosc.xb.xc2.xmpb | xosc.vddb to xosc.xb.xc2.b | 1 | 0.259 | 0.0141 | 1.87e-25 | 9.95e-26 | -155.8 | -177.4 |
| xosc.xxh0n | 0 to xosc.dg0 | 1 | 0.0223 | 0.0418 | 2.36e-23 | 2.77e-27 | -155.8 | -197.6 |
| xosc.xxh3n | 0 to xosc.dg3 | 1 | 0.0198 | -0.0321 | 2.36e-23 | 4.75e-26 | -156.9 | -184.9 |
| xosc.xb.xc1.xmpa | xosc.vddb to xosc.xb.xc1.a | 1 | 0.261 | 0.0258 | 1.07e-25 | 6.38e-26 | -158.1 | -178.2 |
| xosc.xb.xc1.xmpb | xosc.vddb to xosc.xb.xc1.b | 1 | 0.255 | 0.0415 | 1.07e-25 | 6.37e-26 | -158.4 | -176.3 |
| xosc.xxh2n | 0 to xosc.dg2 | 1 | 0.0157 | -0.0264 | 2.36e-23 | 1.53e-26 | -158.9 | -192.4 |
| xosc.xb.xc0.xmpa | xosc.vddb to xosc.xb.xc0.a | 1 | 0.23 | -0.0467 | 1.07e-25 | 5.53e-26 | -159.1 | -200.6 |
| xosc.xb.xc0.xmpb | xosc.vddb to xosc.xb.xc0.b | 1 | 0.225 | -0.0276 | 1.07e-25 | 5.52e-26 | -159.3 | -192.0 |
| xosc.xxh1n | 0 to xosc.dg1 | 1 | 0.00737 | 0.0054 | 2.36e-23 | 4.87e-27 | -165.4 | -214.3 |
| xosc.xb.xs6_1.xmna | 0 to xosc.xb.xs6_1.a | 2 | 0.292 | -0.0603 | 1.5e-27 | 2.71e-31 | -176.1 | -232.6 |
| xosc.xb.xs6_1.xmnb | 0 to xosc.xb.xs6_1.b | 2 | 0.28 | -0.0283 | 1.5e-27 | 2.69e-31 | -176.4 | -237.1 |
| xosc.xmpd | 0 to xosc.bias | 1 | 3.24 | -6.47 | 7.35e-30 | 1.98e-34 | -177.7 | -223.4 |
| xosc.xb.xc3.xmna | 0 to xosc.xb.xc3.a | 1 | 0.287 | -0.0932 | 1.25e-28 | 1.46e-32 | -186.6 | -241.2 |
| xosc.xb.xc3.xmnb | 0 to xosc.xb.xc3.b | 1 | 0.276 | -0.041 | 1.25e-28 | 1.46e-32 | -186.9 | -245.2 |
| xosc.xmbs | xosc.bst to xosc.foot | 1 | 0.248 | -0.479 | 1.12e-28 | 3.54e-33 | -188.2 | -233.5 |
| xosc.xb.xc2.xmnb | 0 to xosc.xb.xc2.b | 1 | 0.273 | -0.0586 | 6.91e-29 | 9.38e-33 | -189.4 | -246.2 |
| xosc.xb.xc2.xmna | 0 to xosc.xb.xc2.a | 1 | 0.264 | -0.0506 | 6.91e-29 | 9.38e-33 | -189.7 | -247.3 |
| xosc.xb.xc1.xmna | 0 to xosc.xb.xc1.a | 1 | 0.275 | 0.039 | 5.08e-29 | 1.17e-32 | -190.7 | -251.6 |
| xosc.xb.xc1.xmnb | 0 to xosc.xb.xc1.b | 1 | 0.26 | 0.0197 | 5.08e-29 | 1.17e-32 | -191.2 | -259.9 |
| xosc.xb.xc0.xmna | 0 to xosc.xb.xc0.a | 1 | 0.248 | -0.0333 | 5.11e-29 | 1.18e-32 | -191.5 | -250.6 |
| xosc.xb.xc0.xmnb | 0 to xosc.xb.xc0.b | 1 | 0.214 | 0.00364 | 5.11e-29 | 1.18e-32 | -192.8 | -281.1 |
| xosc.xxh6p | 0 to xosc.dg6 | 1 | 0.0238 | 0.0115 | 1.04e-28 | 7.45e-32 | -208.8 | -252.5 |
| xosc.xxh0p | 0 to xosc.dg0 | 1 | 0.0223 | 0.0418 | 1.04e-28 | 7.45e-32 | -209.4 | -241.4 |
| xosc.xxh3p | 0 to xosc.dg3 | 1 | 0.0198 | -0.0321 | 1.04e-28 | 7.45e-32 | -210.4 | -243.7 |
| xosc.xxh2p | 0 to xosc.dg2 | 1 | 0.0157 | -0.0264 | 1.04e-28 | 7.45e-32 | -212.4 | -245.4 |
| xosc.xxh5n | 0 to xosc.dg5 | 1 | 0.0244 | -0.0091 | 1.2e-29 | 3.59e-34 | -218.0 | -278.3 |
| xosc.xxh4n | 0 to xosc.dg4 | 1 | 0.0245 | -0.0246 | 1.2e-29 | 3.59e-34 | -218.0 | -269.3 |
| xosc.xxh7n | 0 to xosc.dg7 | 1 | 0.0236 | -0.00508 | 1.2e-29 | 3.59e-34 | -218.3 | -283.5 |
| xosc.xxh1p | 0 to xosc.dg1 | 1 | 0.00737 | 0.0054 | 1.04e-28 | 7.45e-32 | -219.0 | -259.2 |
| xosc.xb.xs7_1.xmpb | xosc.vddb to xosc.xb.xs7_1.b | 4 | 0.0289 | -0.00675 | 9.94e-33 | 7.67e-42 | -247.4 | -383.6 |
| xosc.xb.xs7_1.xmpa | xosc.vddb to xosc.xb.xs7_1.a | 4 | 0.028 | -0.00497 | 9.94e-33 | 7.67e-42 | -247.6 | -367.9 |
| xosc.xb.xs5_1.xmpa | xosc.vddb to xosc.xb.xs5_1.a | 1 | 0.0294 | -0.0162 | 2.48e-33 | 1.9e-42 | -253.4 | -359.3 |
| xosc.xb.xs5_1.xmpb | xosc.vddb to xosc.xb.xs5_1.b | 1 | 0.0289 | -0.0117 | 2.48e-33 | 1.9e-42 | -253.5 | -364.2 |
| xosc.xb.xc4.xmpb | xosc.vddb to xosc.xb.xc4.b | 1 | 0.0297 | -0.0243 | 1.32e-33 | 1.07e-42 | -256.1 | -356.2 |
| xosc.xb.xc4.xmpa | xosc.vddb to xosc.xb.xc4.a | 1 | 0.0279 | -0.0212 | 1.32e-33 | 1.07e-42 | -256.6 | -357.6 |
| xosc.xb.xs6_1.xm | xosc.xb.xs6_1.a to xosc.xb.xs6_1.b | 2 | 0.566 | 0.0538 | 1.24e-38 | 1.56e-53 | -287.5 | -473.1 |
| xosc.xb.xc3.xm | xosc.xb.xc3.a to xosc.xb.xc3.b | 1 | 0.553 | 0.0428 | 8.7e-40 | 5.9e-55 | -299.1 | -475.1 |
| xosc.xb.xc2.xm | xosc.xb.xc2.a to xosc.xb.xc2.b | 1 | 0.532 | 0.011 | 1.83e-40 | 2.94e-57 | -305.9 | -506.4 |
| xosc.xb.xc1.xm | xosc.xb.xc1.a to xosc.xb.xc1.b | 1 | 0.531 | 0.0566 | 6.07e-41 | 6.44e-58 | -310.7 | -502.8 |
| xosc.xb.xc0.xm | xosc.xb.xc0.a to xosc.xb.xc0.b | 1 | 0.486 | 0.162 | 4.75e-42 | 8.29e-60 | -322.7 | -513.8 |
