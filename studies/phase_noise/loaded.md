# Phase noise of wilo_osc with 50 fF on each tank node

Written by `python3 run.py --cores 1 --load --corners tt --temps 85 --json ../../build/studies/pn_loaded.json and python3 run.py --cores 2 --load --corners ff --json ../../build/studies/pn_loaded_ff.json, on the tree of commit 9529227,` in studies/phase_noise; each run is one process of benches/phase_noise.py on one core.

The worst run gives -115.26 dBc/Hz at 1 MHz (ff, 85 C) against the specification's -102.0 dBc/Hz (met) and its stretch goal of -108.0 dBc/Hz (met).

## Runs

| Corner | T (C) | Code at 2.400 GHz edge | f (GHz) | L (dBc/Hz) | Code at 2.4835 GHz edge | f (GHz) | L (dBc/Hz) | Tank Gamma_rms^2 | Linearity 2q/q | Coil, bench against hand (dBc/Hz) | Tail c0, c1, c2 | Seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 85 | 153 | 2.4019 | -117.25 | 122 | 2.4815 | -116.61 | 0.521 / 0.522 | 1.993 / 2.003 | -127.0 against -127.2 / -126.9 against -127.0 | 0.173, 0.000, 0.167 / 0.176, 0.001, 0.166 | 1106 |
| ff | 0 | 185 | 2.4020 | -116.87 | 150 | 2.4818 | -116.32 | 0.540 / 0.547 | 2.012 / 1.981 | -129.8 against -130.1 / -129.7 against -129.9 | 0.244, 0.000, 0.218 / 0.248, 0.001, 0.216 | 1105 |
| ff | 85 | 187 | 2.4011 | -115.93 | 151 | 2.4825 | -115.26 | 0.543 / 0.544 | 1.982 / 1.993 | -127.0 against -127.3 / -126.9 against -127.1 | 0.239, 0.001, 0.200 / 0.242, 0.000, 0.198 | 1089 |

## Sources at ff, 85 C, code 151 (2.4825 GHz, -115.26 dBc/Hz)

q_max is 0.824 pC, the differential amplitude of 1.042 V on the tank's capacitance 1/(w^2 L). Gamma_rms and c0 are each source's ISF on that q_max, after the Fourier fit of its injections; the densities are the means over the period; the contributions are equation (1) for the white part and c0 for the flicker part, with every element of the source counted.

| Source | Nets | Elements | Gamma_rms | c0 | White density (A^2/Hz) | Flicker density at 1 MHz (A^2/Hz) | White (dBc/Hz) | Flicker (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|
| xosc.xmp1 | 0 to outp | 1 | 0.383 | 0.15 | 3.46e-22 | 4.27e-21 | -123.1 | -124.5 |
| xosc.xmp2 | 0 to outn | 1 | 0.384 | 0.15 | 3.46e-22 | 4.28e-21 | -123.1 | -124.6 |
| xosc.xmn1 | outp to xosc.tail | 1 | 0.385 | 0.11 | 1.4e-22 | 8.35e-22 | -127.4 | -130.9 |
| xosc.xmn2 | outn to xosc.tail | 1 | 0.386 | 0.111 | 1.4e-22 | 8.37e-22 | -127.4 | -131.1 |
| xosc.xmgp | ibias to xosc.bias | 1 | 1.02 | -2.03 | 1.03e-23 | 1.36e-24 | -127.0 | -137.1 |
| xosc.xl.xl1.r1 | outn to xosc.xl.xl1.mid | 1 | 0.0622 | 0.00081 | 2.85e-21 | 0 | -126.9 | below -300 |
| xosc.xmt | xosc.foot to xosc.tail | 1 | 0.185 | 0.242 | 1.55e-22 | 2.52e-22 | -130.1 | -132.5 |
| xosc.xmg | ibias to xosc.bias | 1 | 1.02 | -2.03 | 2.96e-24 | 2.06e-25 | -132.5 | -145.5 |
| xosc.xmb | ibias to xosc.bsrc | 1 | 0.0574 | 0.112 | 1.2e-22 | 7.99e-22 | -141.3 | -133.3 |
| xosc.xb.xs7_1.xm | xosc.xb.xs7_1.a to xosc.xb.xs7_1.b | 4 | 0.0115 | 0.00211 | 5.25e-21 | 1.65e-22 | -138.9 | -175.5 |
| xosc.xl.xl1.rsubp | 0 to xosc.xl.xl1.xp | 1 | 0.302 | 0.0413 | 5.41e-24 | 0 | -140.4 | below -300 |
| xosc.xl.xl1.rsubm | 0 to xosc.xl.xl1.xm | 1 | 0.302 | 0.0158 | 5.41e-24 | 0 | -140.4 | below -300 |
| xosc.xmf | 0 to xosc.foot | 1 | 0.0144 | 0.0206 | 2.32e-21 | 6.38e-23 | -140.5 | -159.8 |
| xosc.xms | 0 to xosc.bsrc | 1 | 0.0183 | -0.0364 | 5.67e-22 | 3.93e-22 | -144.5 | -146.2 |
| xosc.xmtb | xosc.bst to xosc.tail | 1 | 0.0544 | -0.00192 | 1.03e-22 | 5.84e-25 | -142.4 | -182.3 |
| xosc.xb.xs7_1.xmnb | 0 to xosc.xb.xs7_1.b | 4 | 0.0484 | 0.00138 | 1.26e-22 | 2.96e-25 | -142.6 | -187.3 |
| xosc.xb.xs7_1.xmna | 0 to xosc.xb.xs7_1.a | 4 | 0.0483 | -0.00304 | 1.26e-22 | 3.1e-25 | -142.6 | -191.0 |
| xosc.xb.xs6_1.xmpa | xosc.vddb to xosc.xb.xs6_1.a | 2 | 0.294 | -0.122 | 2.95e-24 | 1.4e-24 | -143.3 | -167.3 |
| xosc.xb.xs6_1.xmpb | xosc.vddb to xosc.xb.xs6_1.b | 2 | 0.283 | -0.0966 | 2.95e-24 | 1.38e-24 | -143.7 | -172.6 |
| xosc.xb.xs5_1.xmpa | xosc.vddb to xosc.xb.xs5_1.a | 1 | 0.297 | -0.118 | 1.48e-24 | 6.99e-25 | -146.3 | -170.6 |
| xosc.xb.xs5_1.xmpb | xosc.vddb to xosc.xb.xs5_1.b | 1 | 0.283 | -0.0957 | 1.48e-24 | 6.91e-25 | -146.7 | -175.6 |
| xosc.xb.xc4.xm | xosc.xb.xc4.a to xosc.xb.xc4.b | 1 | 0.012 | -0.00196 | 6.57e-22 | 2.19e-23 | -147.5 | -184.7 |
| xosc.xmh | 0 to xosc.vddb | 1 | 0.0189 | 0.0235 | 2.2e-22 | 7e-24 | -148.4 | -166.2 |
| xosc.xxh7p | 0 to xosc.dg7 | 1 | 0.0319 | -0.011 | 4.51e-23 | 8.33e-24 | -150.7 | -184.1 |
| xosc.xxh4p | 0 to xosc.dg4 | 1 | 0.0284 | 0.0154 | 4.51e-23 | 6.4e-24 | -151.7 | -168.5 |
| xosc.xb.xc4.xmnb | 0 to xosc.xb.xc4.b | 1 | 0.0462 | -0.00381 | 1.55e-23 | 3.37e-26 | -152.1 | -200.8 |
| xosc.xb.xc4.xmna | 0 to xosc.xb.xc4.a | 1 | 0.046 | -0.000589 | 1.55e-23 | 3.55e-26 | -152.1 | -198.3 |
| xosc.xb.xc3.xmpa | xosc.vddb to xosc.xb.xc3.a | 1 | 0.288 | -0.105 | 3.87e-25 | 1.89e-25 | -152.3 | -177.7 |
| xosc.xb.xc3.xmpb | xosc.vddb to xosc.xb.xc3.b | 1 | 0.273 | -0.0683 | 3.88e-25 | 1.82e-25 | -152.8 | -192.8 |
| xosc.xxh6n | 0 to xosc.dg6 | 1 | 0.0302 | 0.0107 | 2.66e-23 | 1.47e-25 | -153.5 | -191.9 |
| xosc.xb.xc2.xm | xosc.xb.xc2.a to xosc.xb.xc2.b | 1 | 0.0115 | 0.000708 | 1.64e-22 | 5.5e-24 | -153.9 | -194.7 |
| xosc.xxh0p | 0 to xosc.dg0 | 1 | 0.022 | -0.0421 | 4.51e-23 | 2.68e-25 | -153.9 | -178.1 |
| xosc.xxh5n | 0 to xosc.dg5 | 1 | 0.0285 | 0.0133 | 2.66e-23 | 1.31e-25 | -153.9 | -192.2 |
| xosc.xb.xc0.xm | xosc.xb.xc0.a to xosc.xb.xc0.b | 1 | 0.0216 | 0.0382 | 3.81e-23 | 1.38e-24 | -154.8 | -171.1 |
| xosc.xxh1p | 0 to xosc.dg1 | 1 | 0.0191 | -0.0312 | 4.51e-23 | 6.78e-25 | -155.1 | -177.1 |
| xosc.xb.xc1.xm | xosc.xb.xc1.a to xosc.xb.xc1.b | 1 | 0.013 | 0.0133 | 7.93e-23 | 2.83e-24 | -156.0 | -176.4 |
| xosc.xxh2p | 0 to xosc.dg2 | 1 | 0.0156 | -0.00314 | 4.51e-23 | 1.98e-24 | -156.9 | -197.1 |
| xosc.xxh3n | 0 to xosc.dg3 | 1 | 0.0201 | 0.0168 | 2.66e-23 | 6.14e-26 | -157.0 | -195.4 |
| xosc.xb.xc2.xmna | 0 to xosc.xb.xc2.a | 1 | 0.0428 | 0.0231 | 3.83e-24 | 6.44e-27 | -158.8 | -195.7 |
| xosc.xb.xc2.xmnb | 0 to xosc.xb.xc2.b | 1 | 0.0424 | 0.0336 | 3.83e-24 | 6.12e-27 | -158.9 | -194.4 |
| xosc.xb.xs6_1.xmna | 0 to xosc.xb.xs6_1.a | 2 | 0.294 | -0.101 | 4.71e-26 | 2.07e-28 | -161.5 | -199.5 |
| xosc.xb.xs6_1.xmnb | 0 to xosc.xb.xs6_1.b | 2 | 0.284 | -0.0748 | 4.7e-26 | 2.06e-28 | -161.7 | -201.0 |
| xosc.xb.xc1.xmna | 0 to xosc.xb.xc1.a | 1 | 0.0407 | -0.0272 | 1.92e-24 | 2.96e-27 | -162.3 | -205.0 |
| xosc.xb.xc1.xmnb | 0 to xosc.xb.xc1.b | 1 | 0.0397 | 0.00195 | 1.92e-24 | 2.8e-27 | -162.5 | -207.2 |
| xosc.xb.xc0.xmnb | 0 to xosc.xb.xc0.b | 1 | 0.0395 | -0.0395 | 1.92e-24 | 2.25e-27 | -162.5 | -201.9 |
| xosc.xb.xc0.xmna | 0 to xosc.xb.xc0.a | 1 | 0.0383 | -0.032 | 1.92e-24 | 2.37e-27 | -162.8 | -201.0 |
| xosc.xb.xs5_1.xmna | 0 to xosc.xb.xs5_1.a | 1 | 0.297 | -0.0965 | 2.35e-26 | 1.03e-28 | -164.3 | -202.8 |
| xosc.xb.xs5_1.xmnb | 0 to xosc.xb.xs5_1.b | 1 | 0.284 | -0.0733 | 2.35e-26 | 1.03e-28 | -164.7 | -203.9 |
| xosc.xb.xc3.xmna | 0 to xosc.xb.xc3.a | 1 | 0.292 | -0.0749 | 4.38e-27 | 1.41e-29 | -171.6 | -214.0 |
| xosc.xmpd | 0 to xosc.bias | 1 | 1.09 | -2.16 | 3.12e-28 | 2.82e-31 | -171.6 | -202.1 |
| xosc.xb.xc3.xmnb | 0 to xosc.xb.xc3.b | 1 | 0.27 | -0.0388 | 4.39e-27 | 1.41e-29 | -172.2 | -216.2 |
| xosc.xmbs | xosc.bst to xosc.foot | 1 | 0.161 | -0.245 | 3.73e-27 | 3.17e-30 | -177.7 | -210.9 |
| xosc.xxh6p | 0 to xosc.dg6 | 1 | 0.0302 | 0.0107 | 3.39e-27 | 5.92e-29 | -192.4 | -224.7 |
| xosc.xxh5p | 0 to xosc.dg5 | 1 | 0.0285 | 0.0133 | 3.39e-27 | 5.92e-29 | -192.9 | -223.0 |
| xosc.xxh3p | 0 to xosc.dg3 | 1 | 0.0201 | 0.0168 | 3.39e-27 | 5.92e-29 | -196.0 | -221.1 |
| xosc.xxh7n | 0 to xosc.dg7 | 1 | 0.0319 | -0.011 | 4.78e-28 | 4.74e-31 | -200.4 | -246.0 |
| xosc.xxh4n | 0 to xosc.dg4 | 1 | 0.0284 | 0.0154 | 4.78e-28 | 4.74e-31 | -201.4 | -242.4 |
| xosc.xxh0n | 0 to xosc.dg0 | 1 | 0.022 | -0.0421 | 4.78e-28 | 4.73e-31 | -203.7 | -234.1 |
| xosc.xxh1n | 0 to xosc.dg1 | 1 | 0.0191 | -0.0312 | 4.78e-28 | 4.73e-31 | -204.9 | -236.7 |
| xosc.xxh2n | 0 to xosc.dg2 | 1 | 0.0156 | -0.00314 | 4.78e-28 | 4.73e-31 | -206.7 | -257.3 |
| xosc.xb.xs7_1.xmpa | xosc.vddb to xosc.xb.xs7_1.a | 4 | 0.037 | -0.0246 | 7.86e-30 | 3.55e-36 | -217.3 | -294.4 |
| xosc.xb.xs7_1.xmpb | xosc.vddb to xosc.xb.xs7_1.b | 4 | 0.036 | -0.0178 | 7.86e-30 | 3.55e-36 | -217.5 | -299.5 |
| xosc.xb.xc4.xmpa | xosc.vddb to xosc.xb.xc4.a | 1 | 0.0366 | -0.032 | 1.02e-30 | 4.72e-37 | -226.2 | -298.2 |
| xosc.xb.xc4.xmpb | xosc.vddb to xosc.xb.xc4.b | 1 | 0.0351 | -0.0272 | 1.02e-30 | 4.72e-37 | -226.6 | -299.8 |
| xosc.xb.xc2.xmpb | xosc.vddb to xosc.xb.xc2.b | 1 | 0.0266 | -0.0175 | 3.48e-31 | 2.14e-37 | -233.4 | -305.5 |
| xosc.xb.xc2.xmpa | xosc.vddb to xosc.xb.xc2.a | 1 | 0.0262 | -0.0118 | 3.48e-31 | 2.14e-37 | -233.6 | -309.1 |
| xosc.xb.xc1.xmpa | xosc.vddb to xosc.xb.xc1.a | 1 | 0.0265 | -0.0143 | 2.84e-31 | 2.83e-37 | -234.4 | -305.8 |
| xosc.xb.xc1.xmpb | xosc.vddb to xosc.xb.xc1.b | 1 | 0.0252 | -0.0104 | 2.84e-31 | 2.83e-37 | -234.8 | -308.6 |
| xosc.xb.xc0.xmpa | xosc.vddb to xosc.xb.xc0.a | 1 | 0.024 | -0.0298 | 2.85e-31 | 2.84e-37 | -235.2 | -299.4 |
| xosc.xb.xc0.xmpb | xosc.vddb to xosc.xb.xc0.b | 1 | 0.0233 | -0.023 | 2.85e-31 | 2.84e-37 | -235.5 | -301.6 |
| xosc.xb.xs6_1.xm | xosc.xb.xs6_1.a to xosc.xb.xs6_1.b | 2 | 0.566 | 0.0555 | 1.49e-34 | 1.96e-45 | -248.3 | -381.5 |
| xosc.xb.xs5_1.xm | xosc.xb.xs5_1.a to xosc.xb.xs5_1.b | 1 | 0.567 | 0.0544 | 7.32e-35 | 9.46e-46 | -251.3 | -384.7 |
| xosc.xb.xc3.xm | xosc.xb.xc3.a to xosc.xb.xc3.b | 1 | 0.554 | 0.0624 | 1.16e-35 | 9.98e-47 | -259.2 | -407.7 |
