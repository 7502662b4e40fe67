# wilo_osc

wilo_osc is a complementary cross-coupled LC oscillator at 2.4 GHz. The tank is the kit's inductor2 between OUTP and OUTN with an eight-bit bank of switched cap_cmim cells, five scaled cells for D0 to D4 and seven copies of a segment cell for D5 to D7, each held by a two-way bias while it is off. An NMOS tail mirrors the reference current on IBIAS, and a tail capacitor shunts its noise near 2f0. The block exists as a schematic, on which the tuning, settling, start-up and power-down benches run in the sign-off and the phase-noise bench runs in a study outside it; each of their rows waits for the extracted oscillator. Its layout is not built yet, and this page also holds the rules that it must keep.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.2 V |
| VSS | supply | Ground and substrate |
| EN | input | High enables the oscillator |
| IBIAS | input | Reference current from the platform, nominally 1.525 mA into a diode-connected NMOS |
| D0 to D7 | input | Cap-bank code, D7 is the most significant bit, a high bit adds capacitance |
| OUTP, OUTN | output | Tank nodes, each loaded by at most 50 fF |

## Load on the tank

OUTP and OUTN each carry at most 50 fF to VSS, which includes the comparator's extracted input and the wiring to it. This load is charged to the tank's capacitance budget like the pairs, the coil and the bank. Every oscillator bench runs twice, unloaded and with 50 fF on each tank node, so that the band edges, the code step, the phase noise and the start-up time hold for both.

## Inductance tolerance

The coil's lumped model comes from closed-form expressions, and Magic extracts no inductance of the leads to the core and the bank. The model therefore carries a tolerance of plus and minus 5 percent on the inductance, which covers a few percent of model error and about 0.1 nH of leads. The band and code-step rows run at both ends of this tolerance, and the bank's range and segmentation are sized so that both ends still cover 2.400 to 2.4835 GHz at every corner.

## Phase noise

The phase-noise bench takes the impulse sensitivity function of every noise source between its own terminals over a full period, not only across the tank. The tail, the bias diode and the flicker noise of every device are among the sources, and their contributions are summed. A common-mode injection has DC and even terms that a differential injection cannot show, and these carry flicker noise and tail noise near 2f0 into phase noise.

### Bench

benches/phase_noise.py is a command bench. It reads the netlist of wilo_osc, flattens it with ngspice's names, and finds every MOS device and resistor by the nets at its terminals (benches/pnsources.py); the inductor2 model's own resistors come from the model file when the netlist calls it. A source injects between the two nets of its channel, or of the resistor, and the bench's VDD and VSS, both ideal sources, are one AC ground. The fingers of one device share all four of its nets and are one source, and an element inside a copy of a subcircuit that has the same nets and parameters as an earlier copy (the segment cells of D6 and D7) joins the source of the first copy's element, whose waveforms it shares. The schematic gives 94 sites. The 30 sites whose nets all belong to the enable and code logic, or run from such a net to ground (the code gates' outputs DN and middle nodes, ENB, the delay line's DLY and ENDEL, and BOOST and its gate's middle node), are found but not injected: each is a logic node held at a rail, from which the next gate, with one device off and the other in triode, passes almost nothing on. The other 64, the code inverters' outputs DG at the bank's switch gates and the bank's supply VDDB among them, are injected, with one more site across the tank. The bench does not bound what the 30 add.

Each run finds the in-band codes nearest the two band edges: probes of the settled oscillator at codes 0 and 255 give a line of 1/f^2 against the code, and the code that it names for each edge is probed with its neighbour until the code in band next to the edge is found. A probe runs from the EN edge to 80 ns, after the boost, and measures the last 5 ns at a largest step of 12.5 ps, with the trapezoidal rule's loss undone as in the tuning bench. It saves, along that window, sid, sfl and gds of every MOS device (PSP's white and flicker drain-current densities, the flicker one at 1 Hz) and the resistance of every resistor, and resamples them at 256 even phases of one period from a rising zero crossing of OUTP - OUTN. Those are the cyclostationary densities, so that the noise modulating function enters through them.

At each edge code an injection run takes the oscillator from EN to the same settled state and then injects each site at 8 phases a period apart plus an eighth, a Gaussian charge pulse of 10 ps standard deviation from a B source. A pulse of a PWL source set breakpoints, after which ngspice restarts its integration at first order, and that alone moved the phase by about 1e-3 rad at every site whatever its charge; the Gaussian sets none. Each site's charge puts 50 mV on its nets' larger capacitance, counted from the netlist's capacitors, MIM plates and MOS widths, plus that of the conductance across it over the pulse, within 1 to 20 fC. The phase shift is read from the rising crossings, each the root of a cubic through the four points about it: the crossings of the 1.5 ns before an impulse and of the 1.5 ns after its recovery are fitted together with one period and a jump between them, and the jump is the shift. A line through the crossings before alone, carried across a recovery of 10 ns, put its own error on the shift: it read the mean of the bias diode's ISF at 1.73 times the pushing below, where the joint fit reads 1.06. Linear interpolation of the crossings left a floor of about 3e-4 rad at the bench's step; the cubic brings it to about 3e-5 rad. The recovery is 10 ns at the sites of the pairs, the tail and the bias, whose amplitude takes several ns to settle and whose phase goes on moving through the amplitude meanwhile, and 2 ns at the bank's and the coil's. A Fourier fit of the shifts over the charge, to the third harmonic, gives each site's sensitivity along the period in rad/C, which is its ISF over q_max; each harmonic n is restored by exp((n w sigma)^2/2) for the pulse's width.

For each source, equation (1) of Design Issues in CMOS Differential LC Oscillators (Section I) takes the period's mean of its white density times the square of the sensitivity, and the flicker part is the square of the period's mean of the sensitivity times the root of its flicker density, over the offset, which is c0 of the ISF weighted by the noise modulating function, as in the general theory's c0^2/8 term. The bench sums both parts of every source at 1 MHz, for each edge code, and prints the worse as pn_1mhz_dbc and pn_sources_1mhz_dbc. It also prints each code and frequency, q_max, and the checks below; a netlist without the coil model leaves out those that need q_max. A negative density fails the run. A run that finds no oscillation in band prints 0 dBc/Hz for both figures, which fails the rows.

### Checks

- Noise densities: studies/noise_densities holds an NMOS and a PMOS of the pairs at the bias of the tank's zero crossing and compares PSP's sid and sfl with ngspice's .noise of the same device (the study Noise densities of the operating point against .noise). `make check` runs its short form through tests/test_noise_densities.py.
- Linearity: an impulse of twice the tank's charge at a rising crossing, against the fitted shift of the tank's own charge there.
- Hand check: across the tank the ISF is close to a sinusoid, and the coil's series resistance, 4kT/R_p with R_p = (w L)^2 / r_s, q_max the differential amplitude times 1/(w^2 L) and Gamma_rms^2 of 0.5, gives a figure that the bench's own figure for the coil's resistor should meet within 1 dB.
- Tail: the fit of the tail's site gives c0, c1 and c2, and c1 should lie near zero against c0 and c2, as Fig. 8 of the same paper shows for its tail.
- Pushing: a direct current through a site moves the settled frequency by that current times the mean of the site's sensitivity, which is what carries flicker noise into phase noise. studies/phase_noise/pushing.py compares the two.

### Figures

studies/phase_noise/run.py runs the bench on the schematic at tt, ss and ff, each at 0 and 85 degrees Celsius, the rows' corners and temperatures, with the platform's reference of 1.525 mA. Its report, from `python3 run.py --cores 3 --json ...` in studies/phase_noise on the tree of commit 9529227, gives every figure below (the runs at ss and ff at 85 C and at ff and 0 C started after benches/isf.py had gathered its input checks into one function, as committed in the next commit, which moves no computation); the study Frequency pushing against the mean of the ISF and the study of the noise densities stand beside it.

| Corner | T (C) | Code and f at the 2.400 GHz edge | L at 1 MHz | Code and f at the 2.4835 GHz edge | L at 1 MHz |
|---|---|---|---|---|---|
| tt | 0 | 168, 2.4005 GHz | -118.30 dBc/Hz | 136, 2.4834 GHz | -117.79 dBc/Hz |
| tt | 85 | 168, 2.4012 GHz | -117.32 dBc/Hz | 137, 2.4813 GHz | -116.62 dBc/Hz |
| ss | 0 | 139, 2.4022 GHz | -119.80 dBc/Hz | 112, 2.4791 GHz | -119.24 dBc/Hz |
| ss | 85 | 139, 2.4009 GHz | -118.78 dBc/Hz | 111, 2.4825 GHz | -118.14 dBc/Hz |
| ff | 0 | 202, 2.4015 GHz | -117.02 dBc/Hz | 167, 2.4816 GHz | -116.44 dBc/Hz |
| ff | 85 | 204, 2.4008 GHz | -115.96 dBc/Hz | 168, 2.4815 GHz | -115.39 dBc/Hz |

The worst is -115.39 dBc/Hz at ff and 85 degrees Celsius, at the code next to the top of the band, 13.4 dB inside the specification's -102 dBc/Hz and 7.4 dB inside its stretch goal of -108. Every corner is 0.4 to 4.2 dB better than the -115 dBc/Hz that design review R6 estimated by hand for the planned tank. The code next to the top edge is worse than the one next to the bottom by 0.5 to 0.7 dB everywhere, and ff is worse than ss by 2.7 to 2.9 dB, mostly in the flicker part: at 85 degrees Celsius and the top code it is -120.3 dBc/Hz at ff against -126.6 at ss, while the amplitudes differ little, 1.042 and 1.010 V. With 50 fF on each tank node (the bench's --load) it gives -115.26 dBc/Hz at ff and 85 degrees Celsius, -116.32 at ff and 0 degrees and -116.61 at tt and 85 degrees, against -115.39, -116.44 and -116.62 unloaded; the other three corners and temperatures were not run loaded (the study Phase noise of wilo_osc with 50 fF on each tank node).

At the worst point the white part is -117.1 and the flicker part -120.3 dBc/Hz (the report's source table, which lists all 73 sources at the 64 sites). The pmos of the pairs lead, -123.3 dBc/Hz white and -124.8 flicker each, then the nmos, -127.4 and -131.1 each, the coil's series resistance at -126.8, and the pmos of the transmission gate that passes IBIAS to the tail's gate at -127.0 white: no direct current flows through it, so the thermal noise of its channel resistance lands whole on the tail's gate, whose ISF is almost all c0 (-2.02 on q_max): it moves the tail current at low frequency, and the amplitude and the phase with it. The tail itself gives -130.0 white and -132.5 flicker, the bias diode -141.3 and -133.1, the largest switch of the bank -139.3 for its four copies, and every other source less.

The table below is the source table of the study's report, as studies/phase_noise/run.py wrote it, for the worst point, ff and 85 degrees Celsius at code 168: every source with its elements, its ISF's Gamma_rms and c0 on the q_max of 0.825 pC, its mean white density and its flicker density at 1 MHz, and its white and flicker parts at 1 MHz.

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

| Check | Figure | Bound |
|---|---|---|
| Noise densities, XMN1 and XMP1 at tt and 0, 27 and 85 C | sid within +0.13 dB of .noise at 1 GHz, sfl/f within +0.05 dB at 100 kHz | 1 dB |
| Linearity, 2q against q across the tank | 1.951 to 2.015 in the twelve runs | 2 within 5 % |
| Tank's Gamma_rms^2 | 0.511 to 0.549 | 0.5 within 10 % |
| Coil's resistor, bench against hand | the bench 0.04 to 0.51 dB above the hand figure in the twelve runs | 1 dB |
| Tail's c1 against c0 and c2 | c1 at most 0.0067, c0 0.116 to 0.248, c2 0.135 to 0.217 | c1 near zero |
| Mean of the ISF against pushing, tail, bias diode, pmos and nmos at tt, 0 C | 0.978, 1.060, 0.933 and 0.898 | none set |

The tank's Gamma_rms^2 lies 2 to 10 % above the sinusoid's 0.5. q_max is taken from the peak of the differential voltage, not from its fundamental, and the hand check takes the same q_max, so the coil's agreement does not rest on that choice. Each run took 1,043 to 1,142 s of one core (Run budget, Phase noise).

### Virtual damping

The virtual-damping study checks the bench by a second, independent simulation (Virtual Damping in Oscillators, Sections 2.2 and 4). studies/virtual_damping/run.py runs an ensemble of the settled oscillator with a white-noise current across the tank, enlarged so that the ensemble average decays within the run, and fits the damping rate D to the envelope. studies/virtual_damping/converter.py turns D into phase noise by L = 2D/(delta omega)^2, equation (5), and gives the linewidth narrowing ratio of equation (16). Because the transient holds no device noise, D comes from the injected current alone, and the ISF result that it meets is the bench's tank injection at the same density.

The noise samples are drawn by NumPy from fixed seeds and joined by straight lines in a B source. In this ngspice, trnoise with the same seed gave a different waveform on every run, and its source took about four times the time points of the B source on an RC load, so trnoise is not used.

| Figure | tt, 0 C | ff, 85 C |
|---|---|---|
| Code | 136 at 2.4834 GHz | 168 at 2.4815 GHz |
| D at 2.5e-18, 5e-18 and 1e-17 A^2/Hz, 16 members of 400 ns each | 4.17e5, 9.42e5 and 1.75e6 per s | 5.11e5, 1.12e6 and 2.18e6 per s |
| Error of D | 12 to 16 % | 12 to 16 % |
| Slope through zero | 1.76e23 per s for each A^2/Hz | 2.19e23 per s for each A^2/Hz |
| Residuals of the levels | -0.34, +0.45 and -0.01 sigma | -0.38, +0.27 and +0.03 sigma |
| L from D against L from the ISF at the injected densities | -0.10, +0.43 and +0.10 dB | +0.13, +0.53 and +0.41 dB |
| The coil's density through the slope, against the bench's coil | -129.35 against -129.49 dBc/Hz, +0.14 dB | -126.35 against -126.75 dBc/Hz, +0.40 dB |
| Largest move of the peak amplitude | 1.98 % rms | 2.17 % rms |

Each level's D carries an error of about 0.5 to 0.65 dB, so the two methods agree within it at every level. D reads above the ISF at five of the six levels, by 0.25 dB on average, which is within the errors but is not ruled out as a small bias of one method.

The figures are the reports Virtual damping of wilo_osc at tt, 0 C (`python3 run.py --bench-json ... --corner tt --temp 0 --cores 6` in studies/virtual_damping, on the working tree of commit 19b9bc4, against the bench at tt and 0 C on the tree of 18641cd) and at ff, 85 C (the same with --corner ff --temp 85, on the working tree of a674780, against the bench at ff and 85 C on the same tree). `make check` runs the short form of the study at tt, 0 C: its first four members of the highest level, with the same noise, for 200 ns, whose fit over those 200 ns the study records. The short form must repeat that D within 5 % and keep the peak amplitude within 5 % rms, so a change of the design or of the fit that moves D shows in CI, and the full study must then be run again.


## Coil

The coil is the kit's inductor2 PCell, an octagonal spiral on TopMetal2 with its leads brought out on TopMetal1. layout/inductor2.py draws it with `klayout -b -r` from the geometry in layout/coil.json, extends each lead by a 10 x 10 um TopMetal2 pad outside the IND marker, and places a ptap ring 5 um outside the coil and its pads. The cell is wilo_coil.

| Port | Description |
|---|---|
| LA, LB | The two ends of the spiral, on the TopMetal2 pads |
| VSS | Substrate under the coil, on the ptap ring's Metal1 |

| Parameter | Value |
|---|---|
| Width w | 10 um |
| Space s | 2.1 um |
| Inner diameter d | 160 um |
| Turns nr_r | 4 |
| Outer diameter of the spiral | 252.6 um |
| Cell, ring included | 324.24 x 335.24 um, 108,700 um2 |

signoff/oscillator.toml checks wilo_coil with the kit's DRC deck, and its LVS with the kit's KLayout deck, which recognises inductor2. Magic cannot extract an inductor, so the cell's extracted netlist (build/extracted/wilo_coil.spice) is written from the model by models/wilo_coil.tcl: the model with its oxide and substrate branches drawn out as elements, and the capacitance of the two pads. It holds 134 fF of capacitance against the 101 fF that Magic finds on the coil's metal, and the sign-off requires at least half of Magic's figure. In `signoff run signoff/oscillator.toml`, run by .ci/run on a clean clone of commit 3f644f4, the coil passes drc, lvs and pex, and the configuration ends SIGNOFF OPEN because the rest of the oscillator is not built.

## Inductor model

The kit has no inductor model, and no field solver is installed. tcl/wilo/inductor.tcl therefore writes a lumped model of inductor2 from closed-form expressions, and every figure of this section is a figure of that model, not of a measurement or a field solution. `make models` writes it to build/models/inductor2.spice as a subcircuit named inductor2, with the kit symbol's ports (p, m and the substrate) and parameters (w, s, d, nr_r). The subcircuit evaluates the same expressions from its parameters, so a bench can change the geometry. The parameter ltol moves the inductance by a fraction, and a bench sets it to -0.05 or +0.05 for the two ends of the model's stated tolerance of plus and minus 5 percent.

The model is the usual pi model: the inductance L in series with the resistance R between the ports, the underpass capacitance across them, and at each port half of the oxide capacitance in series with the substrate's resistance and capacitance in parallel.

| Element | Expression | Source |
|---|---|---|
| Inductance | L = K1 mu0 n^2 d_avg / (1 + K2 rho), with K1 = 2.25 and K2 = 3.55 for an octagon, d_avg the mean of the inner and outer diameters and rho their difference over their sum | Simple Accurate Expressions for Planar Spiral Inductances (Mohan, Hershenson, Boyd and Lee), Section II, the modified Wheeler expression and its table of coefficients |
| Second estimate of the inductance | L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2), with c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19 for an octagon | The same paper, Section III, the current-sheet expression |
| Conductor length | l = 8 tan(pi / 8) d_avg n, the perimeter of an octagon at the mean diameter | Geometry |
| Series resistance | R = rho_m l / (w delta (1 - exp(-t / delta))), with delta = sqrt(rho_m / (pi f0 mu0)), rho_m = R_sheet t (1 + TCR (T - 27 C)), R_sheet = 11 mohm per square and t = 3 um | Physical Modeling of Spiral Inductors on Silicon (Yue and Wong), Section II, for the skin effect; the kit's Magic extraction rules for TopMetal2's sheet resistance; the kit's resistor model library (subcircuit Rparasitic) for TCR = 3.53e-3 per kelvin |
| Oxide capacitance | C_ox = 3.233 aF/um2 times l w, plus 31.175 aF/um along the outer edge of the outer turn and the inner edge of the inner turn, half at each port | Yue and Wong, Section II; the kit's Magic extraction rules for TopMetal2's area and perimeter capacitance to substrate |
| Underpass capacitance | C_s = (n - 1) w^2 times 12.965 aF/um2 | Yue and Wong, Section II; the kit's Magic extraction rules for TopMetal2 over TopMetal1 |
| Substrate | C_sub = eps_si l w / h and R_sub = rho_sub h / (l w), halved and doubled at each port, with rho_sub = 50 ohm cm and h = 100 um | Yue and Wong, Section II. The resistivity and depth are assumptions of this model and were not checked against the kit |

The temperature enters through the resistance alone. The subcircuit gives R1 its value at 27 degrees Celsius and a linear temperature coefficient fitted through 27 and 85 degrees Celsius, so it is exact at both and 0.16 percent above the closed form at 0 degrees Celsius.

### Figures of the chosen coil

The figures are those of the model at 2.44 GHz, with the substrate grounded and the ports driven differentially. L and R are the reactance over omega and the resistance of that impedance, so the oxide and substrate branches are included.

| Temperature | ltol | L (nH) | R (ohm) | Q | Self-resonance (GHz) |
|---|---|---|---|---|---|
| 0 C | -0.05 | 4.993 | 6.327 | 12.10 | 22.88 |
| 0 C | 0 | 5.259 | 6.391 | 12.62 | 22.30 |
| 0 C | +0.05 | 5.526 | 6.458 | 13.12 | 21.76 |
| 27 C | -0.05 | 4.993 | 6.746 | 11.35 | 22.88 |
| 27 C | 0 | 5.259 | 6.810 | 11.84 | 22.29 |
| 27 C | +0.05 | 5.526 | 6.878 | 12.32 | 21.76 |
| 85 C | -0.05 | 4.992 | 7.625 | 10.04 | 22.87 |
| 85 C | 0 | 5.258 | 7.691 | 10.48 | 22.29 |
| 85 C | +0.05 | 5.525 | 7.760 | 10.91 | 21.76 |

The coil alone gives a parallel resistance Q omega L of 845 ohms at 85 degrees Celsius and 955 ohms at 27 degrees Celsius, before the bank's losses and the core's load are added. The series inductance is 5.194 nH by the modified Wheeler expression and 5.176 nH by the current-sheet expression, 0.35 percent apart. The series resistance is 6.077 ohm at 2.44 GHz and 3.008 ohm at DC (27 degrees Celsius). These figures come from `make models`, which prints them, at commit 3f644f4 on 2026-12-25.

Three comparisons check the model:

- tests/test_inductor_model.py works out the modified Wheeler expression by hand for this coil (d_out = 252.6 um, 5.1943 nH) and requires the model within 1 percent, and the current-sheet estimate within 5 percent.
- The same test runs ngspice on the written subcircuit at 2.44 GHz and over 1 to 100 GHz, at 27 and 85 degrees Celsius, and requires L within 1 percent, Q within 2 percent and the self-resonance within 2 percent of the closed form. At 27 degrees Celsius ngspice gives 5.2590 nH, Q = 11.839 and 22.26 GHz against 5.2590 nH, 11.839 and 22.29 GHz (`pytest -s tests/test_inductor_model.py`, 2026-12-25), so a factor of 2 or a resistance in the wrong branch shows. A second run checks that ltol = 0.05 moves the inductance by 5 percent.
- For the PCell's smallest geometry (w = 2 um, s = 2.1 um, d = 15.48 um, one turn) the kit's PCell states an estimate of 33.3 pH, and the model gives 35 pH.

The tolerance of plus and minus 5 percent covers the difference between the two expressions, a few percent of error that Mohan and others give for the modified Wheeler expression, and about 0.1 nH of leads to the core and the bank that no extraction gives. The substrate branch is the weakest part of the model, because the kit gives no substrate parameters, and it sets much of the loss at 85 degrees Celsius.

The model's tests refuse a width below 2.0 um, a space below 2.1 um, an inner diameter below the PCell's own minimum for the width, space and turns, a turn count that is not a whole number of at least 1, a garbled number and the made-up kit name nokit, each with a message that names the rule.

## Bank cells

The bank is built from six cells of one generator, wilo::bankcell::draw in tcl/wilo/bankcell.tcl, which takes the weight as its parameter. Each cell is a pair of cap_cmim plates, P to A and N to B, in series through an sg13_lv_nmos switch between the switch nodes A and B, whose gate is G. While G is high a small nmos pulls each switch node to VSS. While G is low a thick-oxide pmos in triode holds each node at VDD, a path that conducts both ways, so the node's mean follows the tank's swing and settles within a few time constants (section Bank bias). Both bias devices are off in the other state, so the bank draws no current from VDD in either state but leakage.

| Port | Description |
|---|---|
| P, N | Top plates of C1 and C2, on TopMetal1 |
| G | High turns the cell on and adds its capacitance, on Metal4 |
| VDD | Sources and wells of the bias pmos, on Metal4 |
| VSS | Substrate tie and the pull-down sources, on Metal1 |

| Cell | Bits | Plate side (um) | Switch W/L (um) | Fingers | Bias pmos W/L (um) | Pull-down W/L (um) | MOS devices |
|---|---|---|---|---|---|---|---|
| wilo_bank_w1 | D0 | 1.76 | 1.4/0.13 | 1 | 0.3/1.5 | 0.3/0.8 | 5 |
| wilo_bank_w2 | D1 | 2.50 | 2.8/0.13 | 1 | 0.3/1.5 | 0.3/0.8 | 5 |
| wilo_bank_w4 | D2 | 3.51 | 5.6/0.13 | 1 | 0.6/1.5 | 0.6/0.8 | 5 |
| wilo_bank_w8 | D3 | 4.88 | 11.2/0.13 | 2 | 1.2/1.5 | 1.2/0.8 | 6 |
| wilo_bank_w16 | D4 | 6.89 | 22.4/0.13 | 4 | 2.4/1.5 | 2.4/0.8 | 8 |
| wilo_bank_w32 | D5, D6, D7 | 9.72 | 44.8/0.13 | 8 | 4.8/1.5 | 4.8/0.8 | 12 |

The plate side s of weight w solves 1.5 s^2 + 0.16 s = w (1.5 x 1.7^2 + 0.16 x 1.7) in fF, from the area and edge capacitance of the kit's cmim_core model, so that each plate scales with its weight, edges included, and then takes its weight's trim (below). The switch is 1.4 um wide for each unit of weight, folded into fingers of 5.6 um from weight 4 up. The bias devices are 0.15 um wide for each unit of weight and never narrower than 0.3 um, because the kit's Magic generator draws a narrower device, or an lv nmos shorter than about 0.8 um at 0.3 um, with its gate contact too close to its drain and source pads, which the kit's deck refuses (M1.b). The thick-oxide pmos loads the switch node about four times less than a thin-oxide one of the same resistance: on the cell's schematic with 0.15 um bias devices, a thick-oxide pmos 1.5 um long gives a ratio of 3.36 and an off-state Q of 10.5 at tt, and a thin-oxide pmos 5 um long 2.03 and 45.5 (the Bank unit study, from `python3 studies/bank_unit/explore.py --report studies/bank_unit/report.md` at commit fcf9a80).

A cell's switch junctions, bias devices and wiring do not scale with its plates, so plates that scale alone leave the bits off their binary weights. The segment's plate was trimmed first: on the first extraction one segment stepped by more than 32/31 of the five smaller cells together, and the step from code 127 to 128 read 1.83 mean steps (signoff sim of the bank bench on the working tree before commit b95ba42), so the generator trims its side by 0.14 um, from 9.86 to 9.72 um. The smaller cells then read light at weights 1 and 2, whose bias devices are held at 0.3 um, and heavy at 8 and 16: by AC runs at 2.44 GHz the carries into D3 and D4 were 1.49 and 1.75 mean steps on the schematic and 1.62 and 1.89 on the extraction, and the settled tuning bench gave a largest step of 4.03 to 5.31 MHz at the carry into D4 (design review R24). The generator now trims every cell's side (wilo::bankcell::plate_trim):

| Weight | 1 | 2 | 4 | 8 | 16 | 32 |
|---|---|---|---|---|---|---|
| Trim (um) | +0.06 | +0.07 | +0.06 | -0.02 | -0.07 | -0.14 |

The trims were found from the study Weights and carries of the bank (studies/bank_unit/weights.py), which gives each bit's capacitance step and each carry on both views at tt, ss and ff. Two runs of the study on working trees (not kept), the cells as they were and every cell of weight 1 to 16 with a side 0.1 um larger, gave each bit's change with its plate side, 2.37, 3.49, 4.93, 7.07 and 10.0 fF/um for D0 to D4 on the schematic at tt and 1.98, 3.09, 4.43, 6.41 and 9.18 fF/um on the extraction. A search on the 0.01 um grid then took the trims whose largest carry, over both views and the three corners, is least, with the trim of weight 1 held to +0.06 um: a larger plate on the unit's 1.4 um switch takes its on-state Q below the row's 40 (37.9 at ss and 85 degrees Celsius in a sign-off run of a trial with +0.13 um, not kept, which brought D0 to 1.04 mean steps on the schematic). With these trims D0 is 0.93 to 0.94 mean steps on the schematic and 0.89 on the extraction, and every carry into D1 to D7 lies within 0.88 to 1.13 mean steps on the schematic and 0.81 to 1.14 on the extraction, the largest being the carry into D1 on the schematic and into D2 to D4 on the extraction (`python3 weights.py --report weights.md` in studies/bank_unit on the tree of the commit that sets the trims).

The plates stand side by side above the devices. Each switch strip reaches its node's bus on Metal3 through a column of vias as tall as the bus, and each bus is lifted to its plate's bottom on Metal5 through 1.6 x 1.2 um arrays of Via3 and Via4. With single vias the extracted segment's on-state Q was 14.6 at tt, because each via of 9 ohm sat in series with a switch of about 15 ohm; with the arrays it is 40.9 (ngspice on the extracted cells at tt, 2.48 GHz, on the working tree before and after commit b95ba42). The A side's bias devices sit left of the switch and the B side's right of it, G runs on Metal4 above the devices, VDD on Metal4 below them, and a ptap strip carries VSS at the bottom. Every cell is DRC and LVS clean and extracted with wiring resistance in the sign-off.

benches/bank_unit.sp drives one cell of weight 1 on and one off with 0.5 V in antiphase around 0.6 V and takes C and Q of the current into P at 2.48 GHz. The rows bank_unit_q_on (at least 40) and bank_unit_ratio (at least 3) hold it at every corner and at 0 and 85 degrees Celsius:

| Corner | C on (fF) | C off (fF) | Ratio | Q on | Q off |
|---|---|---|---|---|---|
| tt, 0 C | 2.709 | 1.455 | 1.86 | 54.8 | 26.2 |
| tt, 85 C | 2.709 | 1.457 | 1.86 | 47.1 | 31.7 |
| ff, 0 C | 2.477 | 1.391 | 1.78 | 61.8 | 24.5 |
| ff, 85 C | 2.478 | 1.393 | 1.78 | 52.8 | 30.2 |
| ss, 0 C | 2.941 | 1.513 | 1.94 | 47.6 | 28.6 |
| ss, 85 C | 2.941 | 1.516 | 1.94 | 40.9 | 33.8 |

The on-state Q meets its target with 0.9 to spare at ss and 85 degrees Celsius, where the untrimmed 1.70 um plate left 3.8. The ratio misses 3 at every corner (design review R14). The cell's schematic reaches 2.71 to 3.08 (`signoff sim signoff/oscillator.toml bank_unit --schematic`), because the conducting channel of the bias pmos adds to the switch node, and the extraction adds about 0.6 fF of wiring to each node. The row stays pending with 1.78 as its least figure and carries the records of three attempts on this cell, made on its untrimmed 1.70 um plates (the bank unit's attempts, in the folder attempts beside that study), as out of reach. tests/test_bank_unit_hand.py checks the on-state capacitance of the cell's schematic against the kit's 1.5 fF/um2 and 0.04 fF/um.

## Bank

wilo_bank is the oscillator's eight-bit bank, drawn by wilo::bankcell::bank_draw from layout/wilo_bank.tcl. D0 to D4 each drive one scaled cell, and D5, D6 and D7 drive one, two and four copies of the segment cell of weight 32, with no decoder, so that each carry of D5 to D7 compares one segment with the 31 weights below it (design review R19).

| Port | Description |
|---|---|
| D0 to D7 | Code, D7 is the most significant bit, a high bit adds capacitance, on Metal3 at the left end of each bit's track |
| P, N | The two terminals of the bank, on TopMetal2 at the middle of the P rail above the row and the N rail below it |
| VDD | Bias pmos of every cell, on Metal4 |
| VSS | Tap strip, on Metal1 |

The twelve cells stand in one row on one tap line, in the order D7, D6, D7, D0, D1, D2, D3, D4, D5, D7, D6, D7, so that D6 and D7 take both halves of the row. The VDD rail and the tap strip run through the row. Each cell's G line drops in the gap to its left to its bit's code track below the row, and TopMetal2 straps join the P plates to the P rail above the row and the N plates to the N rail below the tracks. The bank is 10,916 um2. It holds 113 MOS devices in its extraction, one for each gate finger (at most 128), where the bank of 311 copied units held 1,555. Its wiring outside its cells is 4.8 fF between P and N and 24.3 and 36.8 fF from P and N to VSS (models/bank_view.py on the sign-off's extraction), where the buses of the copied units put 131, 200 and 225 fF there.

benches/bank.sp drives the bank at codes 0, 127, 128 and 255 with 0.5 V in antiphase around 0.6 V and takes C and Q of the current into P at 2.48 GHz, on the extraction with wiring resistance. The row bank_carry holds the step from code 127 to code 128 to between 0.5 and 1.5 times the mean step:

| Corner | Code 0 (fF) | All-ones (fF) | Swing (fF) | Mean step (fF) | Step 127 to 128 (steps) | Q, code 0 | Q, all-ones |
|---|---|---|---|---|---|---|---|
| tt, 0 C | 232.2 | 601.8 | 369.6 | 1.450 | 1.064 | 22.9 | 37.5 |
| tt, 85 C | 232.6 | 601.9 | 369.2 | 1.448 | 1.069 | 25.5 | 34.1 |
| ff, 0 C | 224.3 | 545.4 | 321.0 | 1.259 | 1.039 | 21.3 | 41.9 |
| ff, 85 C | 224.7 | 545.4 | 320.7 | 1.258 | 1.044 | 24.2 | 38.0 |
| ss, 0 C | 239.2 | 658.2 | 419.0 | 1.643 | 1.078 | 25.0 | 33.3 |
| ss, 85 C | 239.8 | 658.2 | 418.5 | 1.641 | 1.082 | 27.3 | 30.3 |

The bank's all-ones capacitance is 2.4 to 2.8 times its code-0 capacitance, where the copied units' bank with its buses reached 1.6 to 1.7 times. The mean step is at most 1.64 fF (ss). For transient studies, models/bank_view.py writes build/models/wilo_bank_lumped.spice from the sign-off's extractions: the twelve extracted cells as they are, and the bank's wiring outside them as three capacitors. tests/test_bank_view.py holds the view to the extracted bank within 2 percent at codes 0 and 255 at tt (230.7 against 232.3 fF and 600.7 against 601.8 fF); the view's Q at the all-ones code reads 43.4 against 36.5, because the wiring resistance outside the cells is left out.

## Bank bias

benches/bank_bias.sp drives the extracted bank's P and N with the tank's swing, 0.5 V in antiphase at 2.44 GHz around 0.6 V, holds D1 to D4, D6 and D7 low and turns D0 and D5 off at 5 ns, and follows the switch nodes of D0 (XC0) and of the segment XS5_1 to 100 ns. benches/bank_bias_post.py averages each node over whole periods from the off edge and takes the time at which the mean's distance from its final value falls to 1/e of its first value and stays below it (tau_d0_ns and tau_seg_ns, the worse of the cell's two nodes), and the exponential fitted from 1/e to 1/e^3 (tail_d0_ns and tail_seg_ns). The row bank_bias_settle holds the worse of the two time constants (settle_ns) to at most 20 ns. A node whose mean still moves more than 1 mV over the last ten periods, or never reaches 1/e, has not settled, and its time constant is printed as 1e6 ns. The deck also runs an AC analysis of one extracted cell of weight 1 and one segment with G low and prints their off-state capacitance and Q.

| Corner | tau, D0 (ns) | tau, segment (ns) | Tail, D0 (ns) | Tail, segment (ns) | Q off, D0 | Q off, segment |
|---|---|---|---|---|---|---|
| tt, 0 C | 6.39 | 10.24 | 2.49 | 4.43 | 25.9 | 20.9 |
| tt, 85 C | 6.76 | 9.93 | 2.88 | 4.65 | 31.4 | 23.3 |
| ff, 0 C | 4.66 | 7.51 | 1.94 | 3.38 | 24.2 | 19.3 |
| ff, 85 C | 5.09 | 7.64 | 2.34 | 3.73 | 29.8 | 22.0 |
| ss, 0 C | 8.86 | 14.28 | 3.20 | 5.78 | 28.2 | 22.9 |
| ss, 85 C | 9.13 | 13.26 | 3.64 | 5.87 | 33.4 | 25.1 |

The row is met with 5.7 ns to spare at ss and 0 degrees Celsius. The node rises from about 0 V to near VDD, so the first part of the rise is a large signal in which the pmos leaves triode, and the time constant to 1/e is about twice the tail's. The segment settles about 1.6 times more slowly than D0: its pmos is 16 times as wide, not 32, because D0's is held at 0.3 um, and a narrow pmos conducts more for each micrometre of width than a wide one. The off-state Q of 19 to 35 is that of the node's conductance across its junctions, about omega R C_j (1 + C_j/C_p) for a plate C_p, a channel resistance R and a node capacitance C_j.

tests/test_bank_bias.py runs the measurement on synthetic nodes: time constants of 19.5 and 20.5 ns on either side of the row, unequal nodes and cells in both orders, a node that never settles, and missing, garbled and short files. On the schematic of the cell of weight 1 at tt and 27 degrees Celsius it compares the tail with R times the node's capacitance, R taken from the shift of the settled mean under a 10 nA step with the swing applied, and the off-state Q from an AC run with omega R C_j (1 + C_j/C_p) at the quiet operating point, each within a factor of 1.5, so that a factor of 2 fails.

The tables of the bank cells, the bank and the bank bias come from `signoff run signoff/oscillator.toml -j 8 --out build/signoff/t3` on the working tree of the commit that trims the bank's cells, and every CI run prints them again. The bank bias bench runs to 100 ns at a time step of 20 ps, about 20 points a period. On the cells before their trims, `signoff sim signoff/oscillator.toml bank_bias -j 6 --out build/signoff/bb20` on the working tree of the commit that sets that step gave the same table as a run to 120 ns at 5 ps (`signoff run signoff/oscillator.toml` in `make check` on commit f26cce1) to the digits shown but two, D0's tau at ss and 0 C (8.59 against 8.58 ns) and the segment's tail at ff and 85 C (3.73 against 3.74 ns), with each node's mean moving at most 0.071 mV over the last ten periods, at 39 s of one core a run against about 180 s at 5 ps and 61 s at 10 ps (run budget).

## Tank budget

The tank must reach 2.4835 GHz with code 0 at every corner, with the inductance at the high end of its tolerance and 50 fF on each tank node, and 2.400 GHz with the all-ones code at every corner, with the inductance at its low end and no load, at 0 and 85 degrees Celsius. The tank is the coil, the bank and a fixed capacitor, which is two cap_cmim of 9.95 x 9.95 um (150 fF each) in antiparallel across OUTP and OUTN (CF1 and CF2 of the schematic), so that each tank node sees one top and one bottom plate. benches/tank.sp runs the coil's model with the extracted bank and the fixed capacitor at both ends of the code range, finds each resonance and the resistance across the tank there, and takes the tank's inductance and capacitance at resonance from a twin tank with 100 fF more across it. It prints the capacitance that the core may still add at code 0 (room_ff) and the capacitance that the core must add at the all-ones code (need_ff) to reach the two band edges. A negative need_ff means that the tank reaches 2.400 GHz without the core, which passes the row. The sweep runs from 1.8 to 4.5 GHz in 2.5 MHz steps.

| Corner | f, code 0 (GHz) | f, all-ones (GHz) | R_eq, code 0 (ohm) | R_eq, all-ones (ohm) | room_ff | need_ff |
|---|---|---|---|---|---|---|
| tt, 0 C | 2.8410 | 2.3598 | 1169 | 730 | 175.9 | -30.2 |
| tt, 85 C | 2.8372 | 2.3561 | 1028 | 615 | 173.7 | -32.8 |
| ff, 0 C | 2.9401 | 2.4802 | 1215 | 801 | 213.8 | 55.9 |
| ff, 85 C | 2.9365 | 2.4766 | 1077 | 676 | 211.7 | 53.3 |
| ss, 0 C | 2.7532 | 2.2554 | 1131 | 668 | 138.9 | -116.1 |
| ss, 85 C | 2.7492 | 2.2515 | 987 | 563 | 136.6 | -118.7 |

| Row | Limit | Worst | Margin |
|---|---|---|---|
| tank_room | at least 104 fF | 136.6 fF (ss, 85 C) | 32.6 fF |
| tank_need | at most 78.9 fF | 55.9 fF (ff, 0 C) | 23.0 fF |
| tank_req, all-ones code | at least 500 ohm | 563 ohm (ss, 85 C) | 63 ohm |
| tank_req_code0 | at least 500 ohm | 987 ohm (ss, 85 C) | 487 ohm |

The scaled bank holds no fixed capacitance in its wiring, where the buses of the copied units held about 210 fF. Without the fixed capacitor the same bench gave a room of 467.8 fF and a need of 211 to 327 fF (`signoff run signoff/oscillator.toml` in `make check` on commit f26cce1), so a fixed capacitor of 248 to 364 fF meets both rows, and the kept 300 fF sits near the middle of that window. The coil stays (design review R21). The bank is extracted with its wiring resistance, so R_eq needs no hand correction, and the code-0 figure holds the loss of the bank's off-state bias. The fixed capacitor is not yet drawn in a layout of wilo_osc; its cap_cmim model holds the plates but not their wiring.

tests/test_tank_bench.py runs the bank and tank benches on an ideal coil and an ideal bank of known capacitances with the deck's fixed capacitor, and requires the frequencies, resistances, inductances, capacitances, room and need to match their hand figures within 0.5 percent or 2 fF, the step from code 127 to code 128 of a bank whose D7 is 10 percent heavy to match 13.14 mean steps, the tank bench to fail on a tank that does not resonate within its sweep, and the bench's fixed capacitors to be those of the schematic.

The core's sizing (section Core sizing) was made on the copied units' bank, with 0.939 pF and a Q of 48.8 at the all-ones code at ss and 85 degrees Celsius, and is not yet redone for the scaled bank and its fixed capacitor.

The tank table comes from `signoff run signoff/oscillator.toml -j 8 --out build/signoff/t3` on the working tree of the commit that trims the bank's cells, and every CI run prints it again.

## Core sizing

tcl/wilo/sizing.tcl sizes the core from the tank, and `make models` runs it through models/sizing.tcl, which writes build/models/core_sizing.txt and prints the sizes. It reads the coil's model and the bank's capacitance and Q with every bit on (0.939 pF and 48.8 at ss and 85 degrees Celsius, the copied units' bank with its wiring resistance added by hand), and forms R_eq at 2.400 GHz, 85 degrees Celsius and the inductance 5 percent low, where it is least. The tail current puts the amplitude, about I_tail R_eq, at 90 percent of the largest swing, the 1.2 V supply less 0.15 V for the tail. It refuses a tank that would need more than 1.8 mA, and names the R_eq that it found.

The pairs come from a table of the complementary pair per micrometre of NMOS width, with a PMOS pair three times as wide, which models/pair_table.py writes with the kit's models at tt, ss and ff and at 0, 27 and 85 degrees Celsius: the conductance and capacitance across the tank and the tail node at the balanced point for each current density, and the current of the tail transistor against its drain voltage. The NMOS pair is the narrowest on a 0.5 um grid whose loop gain at ss, at both temperatures, is at least 2.5 at the tail current and at least 1.5 at start-up. At start-up the core sits at its balanced point, where the pairs' own gate voltages leave the tail little drain voltage, so the current that flows is the root of I = I_T(V_tail(I/W)) and not the tail's reference. The pairs' capacitance is then charged to the tank, which left them 125 fF (the 145.0 fF of room of the copied units' bank less 20 fF of wiring) and needed 19 fF of them. The tail capacitor has an impedance of a tenth of R_eq at twice the band's centre.

| Figure | Value |
|---|---|
| R_eq (coil 755.6 ohm, bank 3446.4 ohm) | 619.7 ohm |
| Tail current, for an amplitude of 0.945 V | 1.525 mA |
| NMOS pair | 18.5/0.13 um in 7 fingers |
| PMOS pair | 55.5/0.13 um in 22 fingers |
| Loop gain at ss at the tail current, 0 and 85 C | 3.91 and 3.47 |
| Current at start-up, tt 27 C, ss 0 C and ss 85 C | 0.668, 0.340 and 0.503 mA |
| Loop gain at ss at start-up, 0 and 85 C | 1.51 and 1.71 |
| Pairs across the tank | 99.5 to 106.3 fF |
| Tail capacitor | 0.526 pF, a cap_cmim of 18.7 um a side |

These are the figures that `make models` printed at commit a1d1155, and every CI run prints them again.

A first version sized the pairs for the loop gain at the tail current alone, which gave 9.5/28.5 um pairs. The core runs below then did not start at ss and 85 degrees Celsius with every bit on, because at start-up only 0.31 mA flows and the loop gain is 0.99, so the start-up gain was added. A loop gain of 2.5 at start-up would need an NMOS pair of about 35 um and 198 fF, above the room that the tank leaves (design review R2). tests/test_sizing.py works R_eq, the tail current, both loop gains at the chosen width and at one grid step narrower, the start-up current and the tail capacitor out by hand from the same tables, refuses the 2.5 nH tank of design review R1 (w 10 um, s 2.1 um, d 260 um, two turns), passes a tank just inside the 1.8 mA limit and refuses one just past it, refuses a garbled, unknown or missing option and a missing or garbled table, and checks that the core schematic holds the printed sizes.

## Core

xschem/wilo_osc_core.sch is the core: the cross-coupled NMOS and PMOS pairs and the tail capacitor at the sizes above, a tail transistor of 40/0.5 um in 8 fingers whose gate is VBIAS, the coil wilo_coil and the bank wilo_bank. It holds no fixed capacitor, because the tank budget needs none, and no ideal element.

| Port | Description |
|---|---|
| VDD, VSS | Supply and ground |
| VBIAS | Gate of the tail transistor |
| D0 to D7 | Bank code |
| OUTP, OUTN | Tank nodes |

For transient studies the bank is replaced by build/models/wilo_bank_lumped.spice (section Bank), which holds the twelve extracted cells and the bank's wiring outside them as three capacitors. The core runs below were made with the view of the copied units' bank, whose all-ones code held 0.88 pF at tt, and are not yet run again on the scaled bank; the tail sweep was run again on the scaled bank with the core's fixed capacitors.

### Core runs

studies/core/runs.py runs the core at tt, ff and ss, each at 0 and 85 degrees Celsius, at code 0 and the all-ones code, with and without 50 fF on each tank node and at both ends of the inductance tolerance, 48 runs in all. The tail mirrors an ideal reference of 1.525 mA into a diode of its own size. Each run starts from a kick and lasts 40 ns, and every figure is the mean over the whole periods of the last 10 ns; its report gives all 48 rows. The core starts and oscillates in every run:

| Figure | Least | Greatest |
|---|---|---|
| Differential amplitude | 0.824 V (ss, 85 C, all-ones, loaded, L -5 %) | 1.155 V (tt, 0 C, code 0, L +5 %) |
| Frequency, code 0 | 2.5536 GHz (ff, 85 C, loaded, L +5 %) | 2.7538 GHz (ss, 0 C, L -5 %) |
| Frequency, all-ones code | 2.0713 GHz (ss, 0 C, loaded, L +5 %) | 2.3048 GHz (ff, 85 C, L -5 %) |
| Supply current | 0.795 mA (ss, 0 C, code 0, L +5 %) | 1.234 mA (ff, 85 C, all-ones, loaded, L -5 %) |
| Tail drain-source voltage | 0.095 V (ss, 0 C) | 0.228 V (ff, 85 C) |
| Tail saturation voltage | 0.272 V | 0.341 V |

The band is covered with about 70 MHz to spare at its top and 95 MHz at its bottom at schematic level. The tail leaves saturation in every run, not only at ss and 0 degrees Celsius: the pairs' gate-source voltages at about 0.5 mA each leave the tail 0.1 to 0.23 V, under its saturation voltage of 0.27 to 0.34 V. The tail then acts as a resistor, and the current is set by the stack of the two pairs and that resistance, 0.80 to 1.23 mA against the reference's 1.525 mA. The current is lowest at ss and 0 degrees Celsius with code 0, where the thresholds are highest, and the core still oscillates there with 1.13 to 1.15 V. These figures come from `CORES=6 python3 studies/core/runs.py --report runs.md` run in studies/core on the tree committed as a1d1155, on 2026-12-25.

### Tail sweep

studies/core/tail_sweep.py sweeps the tail's reference through twelve currents from 0.1 to 2.2 mA at tt, 27 degrees Celsius and at ss, 0 degrees Celsius, with the all-ones code, where R_eq is least. It fits the current-limited slope of the amplitude against the core's supply current through the origin over the three smallest currents with at least 0.2 V, and takes the onset of the voltage-limited regime as the least current beyond them whose amplitude lies more than 10 percent below that line. R_eq is that of the tank alone, the coil, the lumped bank and the core's fixed capacitors, with the pairs' capacitance from the sizing report across it so that it resonates near the core's frequency. An earlier version of the study left the fixed capacitors out of this tank, so that it resonated at 2.600 GHz with an R_eq of 859 ohm while the core ran at 2.19 GHz; the tank now takes them from the core's netlist and refuses a core without them.

| Corner | Slope | R_eq | Slope over R_eq | Onset |
|---|---|---|---|---|
| tt, 27 C | 1068 ohm | 692 ohm at 2.180 GHz | 1.543 | 0.982 mA |
| ss, 0 C | 1094 ohm | 677 ohm at 2.094 GHz | 1.618 | 1.032 mA |

The slope is 1.54 to 1.62 times R_eq, above the 4/pi (1.273) of a rectangular current and below the 2 of a current that the tail capacitor gathers into short pulses, which the tail capacitor of 0.526 pF lets the pairs draw. Below 0.3 mA at ss and 0.2 mA at tt the core does not start. A reference of 1.5 mA, next to the 1.525 mA that the sizing code chose, gives a supply current of 1.09 mA at tt and 0.98 mA at ss, just past the onset at tt and just before it at ss, so the core sits at the edge of the current-limited regime at the all-ones code. At code 0, where R_eq is about twice as high, the same current puts it well into the voltage-limited regime. The report beside the study holds every point and the plot of amplitude against current (tail_sweep.svg), from `CORES=8 python3 tail_sweep.py --report tail_sweep.md` in studies/core on the working tree of the commit that adds the fixed capacitors to the study's tank, on 2026-12-26. `make check` runs its short form (five currents at tt, at a step of 6 ps against the full study's 2 ps), which prints the slope against R_eq and the onset, and fails when a run fails or fewer than four of the five currents give at least 0.2 V. At 6 ps the five amplitudes lie within 0.002 V and the frequencies within 1.2 MHz of the same currents at 2 ps, the slope is 1066 against 1068 ohm and the onset the same, 1.088 mA, for 146 s of processor time against 374 s, each on a pool of its own beside the other (`tail_sweep.py --short` with CORES=3 and `tail_sweep.py --short --step 2` with CORES=5, on the same tree but for the tank's fixed capacitors, which the runs of the core do not use). `make study-short` alone then took 72 s on two cores and 120 s of processor time.

## Block

xschem/wilo_osc.sch is the whole block, with the ports of the table at the top of this page in their order, which signoff/oscillator.toml states. It holds the core of the section Core and:

| Part | Devices | Purpose |
|---|---|---|
| Bias | diode MB 40/0.5 um on IBIAS, switch MS 20/0.13 um below it, transmission gate MG (nmos 1/0.13 um) and MGP (pmos 2/0.13 um) to the tail gate, pull-down MPD | EN low opens the diode branch and the transmission gate and pulls the tail gate to VSS |
| Footer | MF 80/0.13 um below the tail and the boost branch | EN low stacks a second off device under the tail |
| Start-up boost | MTB 40/0.5 um beside the tail, switched by MBS 20/0.13 um | conducts for a delay after EN rises |
| Boost delay | a weak inverter (0.3/4 um devices) into a 5/10 um MOS capacitor, an inverter and a NOR with ENB | sets the boost's length, 27.9 to 47.1 ns |
| Bank supply | header MH, pmos 10/0.13 um | EN low turns off the supply of the bank's bias pmos |
| Code gating | a NAND and an inverter for each bit | EN low holds every code bit of the bank low |

The bias is a simple mirror, not the cascode mirror of the library: the core runs at schematic level show the tail with only 0.10 to 0.23 V across it (section Core runs), below its own saturation voltage, so a cascode device would need a second saturation voltage of about 0.2 V that the 1.2 V stack of the pairs and the tail does not have. The diode MB is the tail's own size, 40/0.5 um, so that the two match at the tail's drain voltage as closely as a simple mirror can.

The pass device to the tail gate is a transmission gate. An nmos alone passes the diode's 0.66 V with its gate at 1.2 V and its source near its threshold, and its channel then let the tail gate settle with a time constant of about 20 ns after each disturbance: in a probe run of the schematic at tt and 27 C before the change (not kept), the frequency at code 0 crept by 1.5 MHz from 80 to 200 ns after EN, once the boost had ended. With the pmos beside it, a second probe run was within 0.03 MHz one window of 32 periods after the boost ended. The boost's MOS capacitor was halved at the same time, from 10/10 um to 5/10 um, so that the boost ends 27.9 to 47.1 ns after EN instead of 53 to 91 ns, still after the swing reaches 80 % at every corner (16.7 ns at the most), and the tuning bench's first hold fits after it.

The bias switch sits below the diode, as the footer sits below the tail, so that IBIAS keeps its headroom: with it between IBIAS and the diode, the platform's mirror ran out of headroom and the core drew 0.25 to 0.74 mA. The bank's own supply is switched because each cell held off from a live supply passes the leakage of its pull-downs through its bias pmos; with the copied units' one-way followers this was 2.0 uA at ff and 85 degrees Celsius.

benches/powerdown.sp holds EN and every code input low, drives IBIAS from a pmos mirror of 1.525 mA on its own supply, and counts the current that enters IBIAS with the supply current. On the schematic (the item powerdown/schematic of `signoff run signoff/oscillator.toml`, on the tree of the commit that adds the transmission gate):

| Corner | 0 C | 85 C |
|---|---|---|
| tt | 0.018 uA | 0.071 uA |
| ff | 0.067 uA | 0.321 uA |
| ss | 0.005 uA | 0.013 uA |

The worst case, 0.321 uA at ff and 85 degrees Celsius, of which 0.059 uA enters IBIAS, is within the leakage budget of 0.5 uA and the row's 1.0 uA; the halved MOS capacitor of the boost's delay leaks less than the old one, which gave 0.412 uA. The row stays pending until the extracted oscillator meets it. The fault ungated_bias, a patch of the schematic and its generator that keeps MS, MG and MGP on and MPD off with EN low, is caught: the schematic then draws 1452 to 1502 uA with EN low.

studies/core/block_startup.py previews start-up at schematic level, with the lumped bank, the same IBIAS mirror and EN rising at 5 ns, at tt, ss and ff with code 0 and the all-ones code. The differential swing reaches 80 percent of its final value 3.7 to 16.7 ns after the EN edge (ss, 0 C, all-ones code), the final amplitude is 0.87 to 1.16 V and the supply current 0.86 to 1.29 mA, and the boost ends 27.9 to 47.1 ns after the edge (ss, 85 C). The figures come from `CORES=3 python3 studies/core/block_startup.py --report block_startup.md` in studies/core on the tree of the commit that adds the transmission gate, on 2026-12-25. The sign-off's own start-up bench is in the section Start-up.

## Tuning

Every bench of the block runs from a supply of 1.2 V, the VDD of every corner of the specification, with IBIAS from the platform's mirror on a 1.2 V supply of its own. benches/tuning.sp and benches/tuning_ends.sp, and the tables of their code sequencer (benches/tuning.states and benches/tuning_ends.states), are written by benches/tuning_plan.py, and benches/tuning_post.py measures what the decks write with benches/oscmeasure.py.

Each run starts powered down, with EN and every code input low, so every switch node of the bank sits at VSS as after a long power-down, and EN rises at 1 ns. A current pulse of 50 nA for 0.11 ns across the tank at the edge stands for the thermal noise that starts a real oscillator, as in the start-up bench. A sequencer in the bench then steps the code through a fixed list within the one run: a comparator on the tank's differential voltage (an XSPICE adc_bridge with thresholds of plus and minus 50 mV) clocks a divider by 16, so that one clock is 16 periods of the oscillator, and a state machine read from the table holds each code for a count of clocks that the plan fixes: the first code 14 clocks (224 periods) from EN, a later code that turns bits off 9 clocks (144 periods), since the switch nodes of those bits charge through their bias pmos, and a later code that only turns bits on (1, 31, 63, 127 and 255 in the list's order) 6 clocks (96 periods), since its switches pull their nodes down at once. Ideal drivers put the code on D0 to D7, and the last state raises a flag that stops the run. The sequencer and its drivers belong to the bench, not to the block. Each code's frequency, swing and supply current are those of the last 32 whole periods of its hold: the mean of the rising and the falling zero crossings' counts over their spans. Its drift is that frequency less the frequency of the 32 periods before them.

The time step is at most 12.5 ps. A trapezoidal step of h reads a frequency low by about (omega h)^2 / 12, 0.45 % at 2.95 GHz, and the solver's step varies within a window, so the post script reads the steps of each window from the waveform and undoes the error at their effective step, the root of the time-weighted mean of h^2 (benches/oscmeasure.py, effective_step and trapezoid). The study Time step and frequency runs code 0 at tt from EN at steps of 6, 10 and 12.5 ps: the raw frequencies 2.96051, 2.95544 and 2.95100 GHz, 9.5 MHz apart, become 2.96359, 2.96396 and 2.96429 GHz, within 0.7 MHz, corrected (`CORES=3 python3 step_check.py --report step_check.md` in studies/core on the tree of the commit that adds it). With the sequencer's XSPICE parts in the circuit, ngspice lowers the truncation tolerance trtol of the whole circuit from its default of 7 to 1, so the decks set it back to 7 (the control variable xtrtol), the value of every other bench. The study Time step, truncation tolerance and cost of the tuning bench runs the tuning deck at ss and 0 C, where the code step is largest, against a run at 5 ps, on the bank before its cells were trimmed (`CORES=5 python3 trtol_check.py --report trtol_check.md` in studies/core): at 12.5 ps with trtol 7 the run took 106 s of one core and its code_step was within 0.005 MHz of the 5 ps run's 5.293 MHz, and every difference of neighbouring codes within 0.12 MHz; with ngspice's own trtol of 1 it took 139 s and read 0.137 MHz high, within 0.19 MHz; at 20 and 25 ps with trtol 7 it took 79 and 74 s but the differences were off by up to 0.35 and 0.68 MHz, so the step stays at 12.5 ps.

- tuning runs code 0, each single bit, the all-ones code and both sides of the carries of D5, D6 and D7 (13 codes, in the order 0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 127, 128, 255). It prints f_low_ghz and f_high_ghz (the lowest and highest frequency of the codes run), idd_ma (the largest mean current into VDD; the reference into IBIAS is the platform's), step_mhz, drift_mhz (the largest drift of any code, either sense) and superposition_mhz. The step is taken over every pair of adjacent codes whose two frequencies span part of the band from 2.400 to 2.4835 GHz: the single bits' weights superpose in 1/f^2 to give every code, and a pair whose codes were both run, such as a carry, uses the frequencies measured. superposition_mhz is the largest gap between a measured multi-bit code and its superposed frequency.
- tuning_ends runs codes 0 and 255 from EN in three runs: with 50 fF on each tank node (f_low_loaded_ghz and f_high_loaded_ghz), and unloaded with the coil's inductance 5 % high and 5 % low. Where codes 0 and 255 at an end of the tolerance cover the band, step_ltol_mhz is the largest step of a bank of exact binary weights between them; otherwise it takes its value over the empty set. It also prints drift_ends_mhz, which no row judges.

A code whose hold has fewer than 65 crossings either way or a swing under 0.1 V in its last window counts as dead, and so does every code of the plan that a run did not reach; each figure that needs a dead code takes its value over the empty set, so that every row fails (design review R5): f_low_ghz 1e3, f_high_ghz 0, step_mhz 1e6, idd_ma 1e3 and drift_mhz 1e6. A run whose oscillator never starts holds code 0 to the run's bound, the whole plan at 1.8 GHz, and every code of it is dead, code 0 too, since its hold never ends.

tests/test_tuning_bench.py runs the post script on sequenced sine waves of known frequency, written as the deck writes them: an ideal bank against the step of f^3/2 times its 1/f^2 step at 2.4835 GHz, band edges, a carry step and a drift just past their limits, unequal steps, currents and drifts in both orders, a heavy carry of D5, the swapped bits of the fault swapped_code_bits (twice the step), a band out of reach, a dead oscillator, a dead hold, a run that stops early, codes out of the plan's order, a repeated time point, missing and garbled files, and the ends at both tolerance ends. It checks the table's count of clocks for each code, the trapezoid correction against a hand value and against the study Time step and frequency, and the effective step of unequal steps by hand. On a window of a recorded run (tests/fixtures/tuning, tt and 0 C, with the rising crossings listed apart from the bench in its README) the frequency agrees with the count within 0.01 %; and the step from code 127 to 128 of that run, 2.595 MHz, is compared with the schematic bank's capacitance step from its AC bench (`signoff sim signoff/oscillator.toml bank --corner tt --schematic`, 0 C), 1.3585 fF, which by f moving by half the relative capacitance step, with the coil's 5.259 nH, gives 2.225 MHz: they agree within 17 %, where the core's own capacitance, which moves with the swing, is left out.

On the schematic (the items ROW/schematic of `signoff run signoff/oscillator.toml -j 8 --out build/signoff/t3` on the working tree of the commit that trims the bank's cells):

| Corner | f, code 255 (GHz) | f, code 0 (GHz) | Largest step in the band (MHz) | Largest supply current (mA) | Superposition gap (MHz) | Largest drift (MHz) | f, code 255, loaded (GHz) | f, code 0, loaded (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt, 0 C | 2.2113 | 2.9649 | 2.99 | 1.104 | 0.25 | 0.027 | 2.1843 | 2.9005 |
| tt, 85 C | 2.2130 | 2.9613 | 2.99 | 1.156 | 0.07 | 0.035 | 2.1858 | 2.8972 |
| ff, 0 C | 2.2944 | 3.0101 | 2.66 | 1.211 | 0.03 | 0.026 | 2.2642 | 2.9423 |
| ff, 85 C | 2.2982 | 3.0104 | 2.63 | 1.266 | 0.23 | 0.040 | 2.2678 | 2.9427 |
| ss, 0 C | 2.1328 | 2.9140 | 3.31 | 1.005 | 0.55 | 0.117 | 2.1085 | 2.8530 |
| ss, 85 C | 2.1330 | 2.9082 | 3.31 | 1.036 | 0.58 | 0.166 | 2.1085 | 2.8473 |

The five mismatch samples at tt and 27 C give 2.2119 to 2.2129 GHz at code 255, 2.9641 to 2.9654 GHz at code 0, steps of 2.94 to 3.01 MHz, 1.117 to 1.126 mA and drifts of at most 0.035 MHz. The band is covered at every corner, loaded and unloaded, and at both ends of the inductance tolerance, where step_ltol_mhz is 2.49 to 3.21 MHz. The superposed codes agree with the measured ones within 0.58 MHz, and the largest drift is that of a code whose hold turned bits off (32, 64 or 128), whose switch nodes charge through their bias pmos: at ss and 85 C, -0.12, -0.16 and -0.17 MHz. The earlier run of the untrimmed bank at ngspice's own trtol of 1 (build/signoff/local2) gave drifts of at most 0.171 MHz and superposition gaps of at most 0.74 MHz, the difference being that of the solver's tolerance (section Tuning, above).

| Row | Limit | Schematic, worst over corners and samples | Margin |
|---|---|---|---|
| band_low | at most 2.400 GHz | 2.2982 GHz (ff, 85 C) | 0.102 GHz |
| band_high | at least 2.4835 GHz | 2.9082 GHz (ss, 85 C) | 0.425 GHz |
| band_low_loaded | at most 2.400 GHz | 2.2678 GHz (ff, 85 C) | 0.132 GHz |
| band_high_loaded | at least 2.4835 GHz | 2.8473 GHz (ss, 85 C) | 0.364 GHz |
| band_inductance_tolerance | at most 4.0 MHz | 3.21 MHz (ss, 0 C) | 0.79 MHz |
| core_current | at most 2.0 mA | 1.266 mA (ff, 85 C) | 0.734 mA |
| tuning_drift | at most 0.5 MHz | 0.166 MHz (ss, 85 C) | 0.334 MHz |
| code_step | at most 4.0 MHz | 3.31 MHz (ss, 0 C) | 0.69 MHz |
| code_step_mismatch | at most 4.0 MHz | 3.01 MHz (sample 3) | 0.99 MHz |

Every row stays pending until the extracted oscillator meets it. The largest step lies at a carry into D1 at every corner, from code 113 to 114 at ss, 137 to 138 at tt and 165 to 166 or 169 to 170 at ff, and is 1.14 to 1.18 times the mean step of the codes in the band, which is 2.90 MHz at ss, 2.58 MHz at tt and 2.25 MHz at ff (the superposed frequencies of the same runs), as the carry into D1 of 1.11 to 1.13 mean steps in the study Weights and carries of the bank leads one to expect. Before the bank's cells were trimmed (section Bank cells), the largest step was 4.03 to 5.31 MHz, at a carry into D4, from code 143 to 144 at tt and 111 to 112 at ss, and code_step and code_step_mismatch missed (4.57 to 4.73 MHz in the samples; `signoff run signoff/oscillator.toml -j 6 --out build/signoff/base` on commit e428c0e; design review R24).

With the bench of one transient per code, held 1.6 ns from the operating point, the schematic with the bank's first cells gave 2.1237 to 2.3107 GHz at code 255, 2.9008 to 3.0060 GHz at code 0 and steps of 3.94 to 5.28 MHz (the sign-off of .ci/run at 1377165), figures of a start and not of the settled oscillator (design review R17).

A code change while the oscillator runs is studied outside CI by studies/core/code_switch.py: on the schematic at tt and 27 C, code 0 held from the operating point runs at 2.9484 GHz 1 ns after a kick, 2.9612 GHz at 20 ns and 2.9614 GHz from 40 to 140 ns, and code 255 switched to code 0 at 4 ns runs within 0.1 MHz of code 0 held from 40 ns on (the study Code switch and frequency creep, `CORES=1 python3 code_switch.py --report code_switch.md` in studies/core on the tree of the commit that adds the transmission gate).

## Settling

benches/settling.sp, written by benches/settling_plan.py and measured by benches/settling_post.py, runs codes 0 and 127, each from a powered-down operating point, where every switch node of the bank sits at VSS as after a long power-down, with EN rising at 1 ns and the same kick as the tuning bench, for 500 ns after the edge at a step of at most 25 ps. The row judges only differences of frequency, so the coarser step of this bench costs little: its settled frequencies read within about 3 MHz of the tuning bench's after the same correction, and the windows' spread is at most about 0.3 MHz. Code 0 has every bit off and code 127 the segments of D7, so both hold switch nodes that must charge (design review R16 and R22). The post script takes the frequency over windows of 16 whole periods between rising zero crossings, counted back from the run's last crossing, and judges every window that starts 300 ns or more after the edge against the mean over the run's last 64 periods; each frequency is corrected as in the tuning bench. settle_error_mhz is the larger distance of the two codes. A run with too few crossings, or a gap without crossings where the judged span starts, takes the empty set's value of 1e6 MHz.

tests/test_settling_bench.py checks a run offset by 0.7 MHz against the hand figure, a frequency that settles just before and just after 300 ns, a gap without crossings, the worse of two codes in both orders, and missing, short, edgeless and garbled runs.

On the schematic (freq_settle/schematic of `signoff run signoff/oscillator.toml -j 8 --out build/signoff/t3` on the working tree of the commit that trims the bank's cells):

| Corner | Code 0: f (GHz) | Code 0: error (MHz) | Code 127: f (GHz) | Code 127: error (MHz) |
|---|---|---|---|---|
| tt, 0 C | 2.9660 | 0.266 | 2.5093 | 0.078 |
| tt, 85 C | 2.9637 | 0.272 | 2.5092 | 0.094 |
| ff, 0 C | 3.0121 | 0.028 | 2.5836 | 0.004 |
| ff, 85 C | 3.0136 | 0.287 | 2.5862 | 0.096 |
| ss, 0 C | 2.9160 | 0.001 | 2.4362 | 0.021 |
| ss, 85 C | 2.9096 | 0.229 | 2.4345 | 0.014 |

The worst case, 0.287 MHz at ff and 85 C, meets the row's 1.0 MHz with 0.71 MHz to spare, and the row stays pending until the extracted oscillator meets it. The errors are the spread of windows of 16 periods at a step of 25 ps, so the frequency is flat from 300 ns on: at a step of 12.5 ps the same bench gave at most 0.058 MHz on the untrimmed bank (freq_settle/schematic of build/signoff/local1), and in that run at code 0 and tt the frequency was flat within 0.02 MHz from 55 ns after EN. The settled frequencies at code 0 lie 1.2 to 3.1 MHz above the tuning bench's (2.9660 against 2.9649 GHz at tt and 0 C), the trapezoidal correction's residual at the coarser step. With the one-way follower of the fault one_way_bias the row fails (section Faults of the block).

## Start-up

benches/startup.sp, written by benches/startup_plan.py and measured by benches/startup_post.py, runs from a VDD of 1.2 V, with IBIAS from the platform's mirror on a 1.2 V supply of its own, as every bench of the block does. It starts the block powered down at the all-ones code, whose tank has the most capacitance and the least R_eq, and raises EN at 1 ns. A current pulse of 50 nA for 0.11 ns across the tank at the edge stands for the thermal noise that starts a real oscillator: about 10 uV, a tenth of the tank's kT/C noise, where the symmetric schematic would otherwise start from the solver's rounding, some 1e-12 V. The run goes on in chunks of 2 ns and stops once the largest swing of a chunk is within 2 % of the chunk before, after at least 3 and at most 30 chunks; the time from EN's half-way point to the first sample at 80 % of the last chunk's swing is t80_ns. An oscillator that has not settled within 30 chunks, or whose swing is under 0.1 V, gives 1e6 ns.

The bench may stop while the boost still conducts, and then takes the boosted swing as final. With the earlier boost of 53 to 91 ns, at ss and 0 C, run on past the boost (the study Start-up past the boost, not run again with the shorter boost), the swing was 1.13 V during the boost and 1.09 V after it, so 80 % of the boosted swing is reached later, not earlier, than 80 % of the true final one. The settling bench follows the frequency through the boost's end to 500 ns.

tests/test_startup_bench.py checks growing sine waves against the hand figure of delay + tau ln 5, start-up times of 299.9 and 300.1 ns, an unsettled and a falling swing, a dead oscillator, too few chunks, and missing, garbled and edgeless files. On a recorded schematic run at ss and 0 C (tests/fixtures/startup) it compares the final swing and t80 with a reading of the waveform's listing.

On the schematic (startup/schematic of `signoff run signoff/oscillator.toml -j 8 --out build/signoff/local2` on the working tree of the commit that adds the transmission gate):

| Corner | 0 C: t80 (ns) | 0 C: final swing (V) | 85 C: t80 (ns) | 85 C: final swing (V) |
|---|---|---|---|---|
| tt | 7.7 | 1.147 | 7.3 | 1.067 |
| ff | 4.6 | 1.181 | 4.6 | 1.108 |
| ss | 16.0 | 1.100 | 14.2 | 1.004 |

The worst case, 16.0 ns at ss and 0 C, meets the row's 300 ns with 284 ns to spare; the row stays pending until the extracted oscillator meets it. The power-down current of the same run is at most 0.321 uA (ff, 85 C) against 1.0 uA. Before the transmission gate the start-up took up to 18.8 ns (.ci/run at 1377165), and with the copied units' bank up to 20.8 ns (.ci/run at 4915dac).

## Faults of the block

Each fault is a patch in tests/faults that the sign-off applies to a copy of the project before it rebuilds it with `make`, or with `make netlists` where the patch touches the schematics alone. Until wilo_osc has a layout, the sign-off judges each fault on the item ROW/schematic. The figures below come from the fault runs of `signoff run signoff/oscillator.toml -j 8 --out build/signoff/local3` on the working tree of the commit that sets the tuning decks' trtol, except where a row names another run; in the sign-off of the commit that trims the bank's cells, which the row of swapped_code_bits names, ungated_bias and open_cross_gate give the same figures to the digits shown, but for 2.9687 in place of 2.9688 GHz.

| Fault | What the patch does | Row | Schematic-level result |
|---|---|---|---|
| ungated_bias | MS and MG take their gates from VDD, MGP from VSS and MPD from VSS, so EN no longer turns the bias mirror off | powerdown | caught: the schematic draws 1452 to 1502 uA with EN low |
| one_way_bias | every cell's bias pmos becomes the copied units' one-way nmos source follower, 0.3/5 um a unit of weight, gated by the bit's complement from an inverter that the patch adds in the cell; the cells' schematics and their generator change, not the layout, so the entry rebuilds with `make netlists` | freq_settle | caught by freq_settle/schematic: 2.65 to 5.30 MHz against 1.0 MHz at the six corners and temperatures, worst at ss and 85 C, in the sign-off's own fault run (`signoff run signoff/oscillator.toml --only faults -j 8 --out build/signoff/t3f` on the working tree of the commit that trims the bank's cells; 2.41 to 5.26 MHz before the trims), the off switch nodes charging up to the trough of the swing for the whole run (design review R16, R22) |
| open_cross_gate | the gate of MN1 is cut off OUTN and left open, in the core's drawing that wilo_osc and wilo_osc_core share | band_high | not caught. On the settled tuning bench the core oscillates faster with the gate open, code 0 at 2.9688 to 3.1140 GHz against 2.9082 to 3.0105 GHz without the fault, so band_high/schematic passes under it, by 485 MHz at the nearest corner (ss, 85 C); the sign-off reports that band_high fails without the fault too, because the row waits for a layout |
| swapped_code_bits | the cell of weight 1 is wired to the line of D1 and the cell of weight 2 to that of D0, in the bank's schematic and in its layout generator, whose G drops take each other's code track | code_step | caught by code_step/schematic: 4.88 to 6.28 MHz against 4.0 MHz at the six corners and temperatures, worst at ss and 85 C, where the trimmed bank gives 2.63 to 3.31 MHz. Code 1 switches the cell of weight 2 and code 2 that of weight 1, so each step from an even code to the next is about two mean steps, from code 112 to 113 at ss and 136 to 137 at tt (`signoff run signoff/oscillator.toml -j 8 --out build/signoff/t3` on the working tree of the commit that trims the bank's cells). Before the trims the row failed without the fault too, so the fault could not be caught (design review R24). The patched cells and bank pass LVS against their patched schematics (`signoff run signoff/oscillator.toml --only lvs` on a patched copy of commit 957a695) |
| halved_tail | the tail transistor MT is drawn at 20 um in four fingers in place of 40 um in eight, in the core's drawing that wilo_osc and wilo_osc_core share; the entry rebuilds with `make netlists` | phase_noise | not caught, and not run by the sign-off, whose configuration does not hold the phase-noise bench (Run budget, Phase noise). In the study Phase noise of wilo_osc, on a patched copy of the tree of commit 9529227, the fault gives -118.94 to -114.24 dBc/Hz against -119.24 to -115.39 without it, so the row passes under it by 12.2 dB at the nearest point, ff and 0 C (design review R6) |

tests/test_tuning_bench.py checks the bench's side of swapped_code_bits: with D0 and D1 swapped, the step doubles. Every fault runs in every sign-off, and those not caught stay on the pending list with their reasons. Once wilo_osc has a layout, freq_settle runs on the extracted netlist, and one_way_bias must then patch the bank cells' layout generator as well.
