# Design review

The plan was read against the specification before any block was built. Each finding below names the failing case in short, the fix that the plan carries, the test or run that must show it, and its state. A finding is closed only when that test or run passes in CI.

## Findings of the first review

| Finding | Failing case | Fix in the plan | Shown by | State |
|---|---|---|---|---|
| R1 Tail current above core_current | A 2 to 3 nH coil needs 2.1 to 4.4 mA at the edge of the current-limited regime | A 4 to 6 nH coil, R_eq of at least 500 ohms at ss and 85 degrees Celsius, a tail of at most 1.8 mA | A sizing-code test that refuses a 2.5 nH tank, and the tail sweep study at tt | Open, the sizing code and the oscillator are not built |
| R2 No headroom for the tail at 1.2 V | Start-up and every row at ss and 0 degrees Celsius | Wide pairs near moderate inversion, 0.15 V across the tail at tt, loop gain of 2.5 at ss | A schematic run of start-up and tuning at ss and 0 degrees Celsius | Open, the oscillator is not built |
| R3 Code step above 4.0 MHz | code_step near 2.4835 GHz with a 0.2 percent LSB | A 0.118 percent LSB, every bit built from identical unit cells, carries measured directly | The tuning bench's carry codes at every corner, and a superposition test | Open. The cap arrays are built, and the caparray bench gives the l bank a unit bit of 0.116 percent at tt and carry errors within 0.0061 LSB at tt, ff and ss (clean clone of bf14e2c). The tuning bench is not built |
| R4 Power-down leakage of the lv tail | powerdown at ff and 85 degrees Celsius | A footer switch under the tail and the boost branch, a 0.5 uA budget | The power-down bench on the schematic at ff and 85 degrees Celsius | Open, the oscillator is not built |
| R5 A dead oscillator passes band_low | open_cross_gate, with f_low_ghz printed as 0 | Every figure takes its value over an empty set, and faults patch the generator and the schematic together | A measurement test on a non-oscillating waveform, and open_cross_gate caught | Open, the tuning bench is not built |
| R6 halved_tail may pass phase_noise | Half the tail current costs about 6 dB from about -115 dBc/Hz | The core is not weakened, and both figures are recorded | The halved_tail fault run | Open, the phase-noise bench is not built |
| R7 Stray band_low rows | Every run of the primitives and comparator configurations | The rows were removed from those locked files | `signoff run signoff/primitives.toml` with no band_low item | Closed by the primitives run in CI, which reports no band_low item |
| R8 Operating points on the extracted netlist | phase_noise, because devices are renumbered | A command bench that finds the devices by their terminal nets | phase_noise on the extracted netlist at tt, and a parser test | Open, the phase-noise bench is not built |
| R9 CI time on two cores | About 200 core-minutes by estimate | A run budget of at most 45 minutes on two cores | The run budget with measured times | Open, the run budget holds the measured times of the fifteen primitive cells and the oscillator's estimate |
| R10 The npn comparator is off at the tank's common mode | clock_swing at ss and 0 degrees Celsius | AC-coupled inputs biased near 1.0 V, rppd loads, self-biased CMOS stages | The clock bench at ss and 0 degrees Celsius | Open, the comparator is not built |
| R11 Two faults of the specification dropped | cut_cap_spacing and swapped_enable_vdd unbuilt and not pending | Both restored beside the plan's own faults | Both caught in the sign-off's faults check | Open, both are on the pending list |

## Cases of the second review

These cases were found by reading the plan and the specification. Each held for the plan, checked by the hand calculation in its row or, for S3, by reading the circuit. None of the blocks concerned is built yet, so no simulation could show them. The rule that each adds is written into the description of its block, and each stays on the pending list until a bench shows it.

| Case | Hand check | Rule added | State |
|---|---|---|---|
| S1 Bare tank ports | 2.4835 GHz with 5 nH needs 0.82 pF. A load of 50 fF a side adds 25 fF across the tank, 3 percent, and lowers the frequency by 1.5 percent, so code 0 at 2.490 GHz falls to 2.453 GHz. | OUTP and OUTN carry at most 50 fF each, the comparator's extracted input included. The load is charged to the capacitance budget, and every oscillator bench runs both unloaded and loaded. | Not built, pending as oscillator:spec:band_high_loaded and oscillator:spec:band_low_loaded |
| S2 Common-mode, tail and bias noise | With 20 MHz/mA of pushing, 0.55 nA/sqrt(Hz) of tail noise gives 11 Hz/sqrt(Hz) of frequency noise, or -102 dBc/Hz at 1 MHz. A bias diode at a mirror ratio of 16 adds 16 times the tail's own thermal noise power. A differential ISF has no DC or even terms, so it scores this path as zero. | The phase-noise bench takes the ISF of every noise source between its own terminals over a full period, includes the tail, the bias diode and flicker noise, and sums the contributions. | Not built, pending as oscillator:spec:phase_noise_per_source |
| S3 Comparator disabled after running | The AC-coupled first inverter holds its input near the trip point after EN falls, so both of its transistors conduct far above 1 uA. | With EN low the first inverter's input is clamped to VSS, both inverters stay powered, and the clock is driven low. The power-down bench measures after a running period. | Not built, pending as comparator:spec:powerdown_after_run |
| S4 Inductance error | The bank tunes 15 percent, the capacitor corners take 10 percent and the band 3.4 percent, which leaves 0.8 percent of frequency each way, or 1.6 percent of inductance. | The inductor model carries a stated tolerance that covers the closed-form model and the leads. The band and step rows run at both ends of it, and the bank's range and segmentation are sized for them. | Not built, pending as oscillator:spec:band_inductance_tolerance |
| S5 Unloaded clock output | A 1.08 V swing into 100 fF within a 201 ps half period needs 0.54 mA on average, and C V f at 2.4835 GHz is 0.3 mA of supply current. | The comparator's port table states the largest clock load, and the clock bench drives it for clock_swing, duty_cycle and comparator_current. | Not built, pending as comparator:spec:clock_loaded |
