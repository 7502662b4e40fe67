"""The lines that the block's transient decks share: wilo_osc, its supplies, EN, the start-up kick and IBIAS."""

# The platform's reference into IBIAS, the datasheet's nominal value
REFERENCE_MA = 1.525
# A differential charge on the tank at the EN edge, in place of the thermal noise that starts a real
# oscillator: 50 nA for 0.11 ns, about 10 uV across the tank, a tenth of its kT/C noise
KICK_NA = 50


def enabled_block(code_nets, edge_ns):
    """wilo_osc with its code on code_nets, VDD, EN rising at edge_ns, the kick at the edge and the platform's mirror."""
    return [
        f"XOSC vdd 0 en ibias {code_nets} outp outn wilo_osc",
        "VDD vdd 0 {vdd}",
        "VDDP vddp 0 {vdd}",
        f"VEN en 0 pwl(0 0 {edge_ns:g}n 0 {edge_ns + 0.1:g}n {{vdd}})",
        f"IKICK outn outp pulse(0 {KICK_NA}n {edge_ns + 0.1:g}n 10p 10p 100p 1)",
        f"IREF rg 0 {REFERENCE_MA}m",
        "XRD rg rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1",
        "XRM ibias rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1"]
