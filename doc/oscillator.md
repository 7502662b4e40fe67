# wilo_osc

wilo_osc is a complementary cross-coupled LC oscillator at 2.4 GHz. The tank is the kit's inductor2 between OUTP and OUTN with a fixed cap_cmim capacitor and a seven-bit bank of switched cap_cmim units. An NMOS tail mirrors the reference current on IBIAS, and a tail capacitor shunts its noise near 2f0. The block is not built yet. This page holds the rules that its design and benches must keep.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.2 V |
| VSS | supply | Ground and substrate |
| EN | input | High enables the oscillator |
| IBIAS | input | Reference current from the platform |
| D0 to D6 | input | Cap-bank code, D6 is the most significant bit |
| OUTP, OUTN | output | Tank nodes, each loaded by at most 50 fF |

## Load on the tank

OUTP and OUTN each carry at most 50 fF to VSS, which includes the comparator's extracted input and the wiring to it. This load is charged to the tank's capacitance budget like the pairs, the coil and the bank. Every oscillator bench runs twice, unloaded and with 50 fF on each tank node, so that the band edges, the code step, the phase noise and the start-up time hold for both.

## Inductance tolerance

The coil's lumped model comes from closed-form expressions, and Magic extracts no inductance of the leads to the core and the bank. The model therefore carries a tolerance of plus and minus 5 percent on the inductance, which covers a few percent of model error and about 0.1 nH of leads. The band and code-step rows run at both ends of this tolerance, and the bank's range and segmentation are sized so that both ends still cover 2.400 to 2.4835 GHz at every corner.

## Phase noise

The phase-noise bench takes the impulse sensitivity function of every noise source between its own terminals over a full period, not only across the tank. The tail, the bias diode and the flicker noise of every device are among the sources, and their contributions are summed. A common-mode injection has DC and even terms that a differential injection cannot show, and these carry flicker noise and tail noise near 2f0 into phase noise.
