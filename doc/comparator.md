# wilo_comparator

wilo_comparator squares the tank swing into a rail-to-rail clock. Its inputs are AC-coupled through cap_cmim capacitors into an npn13G2 emitter-coupled pair with rppd loads and a mirrored tail, followed by a self-biased CMOS inverter and a second inverter. The block is not built yet. This page holds the rules that its design and benches must keep.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.2 V |
| VSS | supply | Ground and substrate |
| EN | input | High enables the comparator |
| INP, INN | input | From the tank nodes, AC-coupled inside the block |
| CLK | output | Rail-to-rail clock, driven low while EN is low, load at most 50 fF |

## Clock load

CLK drives at most 50 fF, which covers a divider's input and its wiring. The clock bench drives this load for the clock_swing, duty_cycle and comparator_current rows, because an unloaded output meets them with an inverter that is too weak for any real load.

## Power-down

With EN low the first inverter's input is clamped to VSS and both inverters stay powered, so CLK is driven low and no gate floats. The power-down bench runs the comparator first, then lowers EN and measures the supply current after the clamp has settled. A bench that starts with EN low would solve the first inverter's input from leakage and miss the current that an AC-coupled input held near its trip point draws.
