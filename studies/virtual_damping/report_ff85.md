# Virtual damping of wilo_osc at ff, 85 C

Written by `python3 run.py --bench-json ../../build/studies/pn_ff85.json --corner ff --temp 85 --cores 6 --json virtual_damping_ff85.json --report report_ff85.md --bench-run ...` in studies/virtual_damping; each member is one ngspice run on one core.

The ensemble runs the schematic of wilo_osc at ff, 85 C and code 168 (2.4815 GHz, the in-band code next to the high edge of the band), settled for 80 ns without noise. A current of white noise then flows across the tank, 16 members a level for 400 ns, each from its own fixed seed. The samples, 12.5 ps apart, are drawn by NumPy and joined by straight lines in a B source in place of trnoise: in this ngspice two runs of trnoise with the same seed, set by .options seed, by setseed or by rndseed, gave different waveforms, and in a probe of an RC load over 100 ns (not kept) trnoise took 35,323 time points against 8,472 for the same kind of samples in a B source.

D is the slope of the envelope of the ensemble's autocorrelation (Virtual Damping in Oscillators, equation (3)) over lags of up to 100 ns, the phase steps of every member pooled over every start in its run, with the excess that a finite count of steps puts on the square of a mean taken off. D from the start is the slope of the envelope of the ensemble average itself (equation (2)), from the common state in which the noise starts, over the whole run, with the members paired so that no member meets itself. Each error is the jackknife's, each member left out in turn.

The density at f0 is the injected one times sinc^4 of f0 times the samples' spacing, the filter of joining them by lines.

The ISF result is the phase-noise bench's at the same corner, temperature and code (`python3 benches/phase_noise.py --corner ff --temp 85 --dir build/studies/vd_isf_ff85` on the tree of commit a674780): the tank's Gamma_rms^2 of 0.544 on q_max of 0.825 pC, through equation (1) of Design Issues in CMOS Differential LC Oscillators (Section I) at the injected density.

## Levels

| Level | Density (A^2/Hz) | At f0 (A^2/Hz) | D (1/s) | Error (1/s) | D from the start (1/s) | Its error (1/s) | L from D (dBc/Hz) | L from the ISF (dBc/Hz) | Difference (dB) | Residual (sigmas) | Peak, rms (%) | Peak, mean (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.5e-18 | 2.484e-18 | 5.111e+05 | 8.3e+04 | 3.036e+05 | 1.1e+05 | -75.87 | -76.00 | +0.13 | -0.38 | 1.08 | +0.00 |
| 2 | 5e-18 | 4.968e-18 | 1.121e+06 | 1.3e+05 | 8.162e+05 | 2.4e+05 | -72.46 | -72.99 | +0.53 | +0.27 | 1.53 | +0.04 |
| 3 | 1e-17 | 9.937e-18 | 2.181e+06 | 2.8e+05 | 2.473e+06 | 8.7e+05 | -69.57 | -69.98 | +0.41 | +0.03 | 2.17 | +0.03 |

By 396 ns after the noise starts the envelope of the ensemble average has fallen to 0.87, 0.71, 0.46 of its start at the three levels, while every member's own peak stays within the few percent of the table.

## Linearity

A line through zero, weighted by each level's error, gives D of 2.186e+23 per s for each A^2/Hz (error 1.7e+22); a line through the three levels and zero has an intercept of -7.44e+03 per s. The residuals are in the table above.

## Against the ISF result

At the injected densities L from D and from the ISF differ by at most 0.53 dB (within 1 dB), where the error of each level's D is 0.48 to 0.66 dB.

Scaled back to the coil's own density, 4kT/R_p with R_p of 945.8 ohm (2.09e-23 A^2/Hz), the slope gives -126.35 dBc/Hz at 1 MHz (error 0.32 dB), against -126.75 dBc/Hz for the coil's resistor in the bench and -127.11 dBc/Hz by hand with Gamma_rms^2 of 0.5, a difference of +0.40 dB from the bench (within 1 dB).

## Amplitude and cost

The noise moves each period's peak by at most 2.17 % rms of the settled peak, at the highest level, and by 0.13 % in the run without noise, the floor of reading a peak at the run's steps. Without noise the fit is refused, as an ensemble that does not decay must be (the ensemble does not decay: D = 0.001527 per s takes its envelope down by less than 1 % over 99.9 ns). A member of 480 ns took 74 to 102 s of one core, with the runs side by side on as many cores as the command gave them.

The short form runs the first 4 members of level 3 for 200 ns, with the same noise, and fits lags of up to 25 ns. The study records D of 2.23151e+06 per s for the same members over the same part of their runs, which the short form must repeat within 5 %, with each period's peak within 5 % rms of the settled one.
