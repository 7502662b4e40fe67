"""Capacitor array unit against the hand figure."""

import re

from wilo_tools import ROOT, ngspice_models, run_ngspice

NETLIST = ROOT / "build" / "netlist" / "wilo_caparray_s.spice"
FREQUENCY_HZ = 2.44e9
SIDE_UM = 2.2
NETS = {"P": "p", "N": "n", "G": "vdd", "GB": "0", "VSS": "0"}

# The kit's cmim_core model in capacitors_mod.lib sets CJ = cap_carea, which cornerCAP.lib gives as
# 1.5E-15 at cap_typ, and CJSW = 40E-18. cap_cmim passes w and l in um, so these are 1.5 fF per um^2
# of area and 0.04 fF per um of perimeter.
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04


def netlist():
    if not NETLIST.is_file():
        raise RuntimeError(f"no schematic netlist at {NETLIST}; run make netlists first")
    return NETLIST


def unit_instance(path):
    """Return an instance of the unit subcircuit with the switch on, its ports matched by name."""
    match = re.search(r"^\.subckt\s+wilo_caparray_unit\s+(.*)$", path.read_text(), re.M | re.I)
    if match is None:
        raise RuntimeError(f"{path} holds no wilo_caparray_unit subcircuit")
    ports = match.group(1).split()
    if sorted(port.upper() for port in ports) != sorted(NETS):
        raise RuntimeError(f"wilo_caparray_unit in {path} has ports {' '.join(ports)}, not {' '.join(NETS)}")
    return "XU " + " ".join(NETS[port.upper()] for port in ports) + " wilo_caparray_unit"


def test_unit_on_capacitance(tmp_path):
    tech = ngspice_models()

    # Check the coefficients in the kit
    model = (tech / "models" / "capacitors_mod.lib").read_text()
    corner = (tech / "models" / "cornerCAP.lib").read_text()
    assert re.search(r"^\.model cmim_core C \(.*CJ=cap_carea CJSW=40E-18\)", model, re.M)
    assert re.search(r"^\.LIB cap_typ\n\.param cap_carea = 1\.5E-15$", corner, re.M)

    # Work out two units in series by hand
    single_ff = AREA_FF_PER_UM2 * SIDE_UM ** 2 + PERIMETER_FF_PER_UM * 4 * SIDE_UM
    hand_ff = single_ff / 2
    print(f"hand: {single_ff:.4f} fF per cap_cmim, {hand_ff:.4f} fF for two in series")

    # Simulate one unit with its switch on
    body = [f".lib {tech / 'models' / 'cornerCAP.lib'} cap_typ",
            f".lib {tech / 'models' / 'cornerRES.lib'} res_typ",
            "VDD vdd 0 {vdd}",
            unit_instance(netlist()),
            "VP p 0 dc 0.6 ac 0.5",
            "VN n 0 dc 0.6 ac 0.5 180",
            ".control",
            f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}",
            f"let unit_on_ff = imag(-i(vp)) / (2 * pi * {FREQUENCY_HZ}) * 1e15",
            "echo unit_on_ff = $&unit_on_ff",
            ".endc",
            ".end"]
    log = run_ngspice("caparray unit", body, [netlist()], tmp_path)
    simulated_ff = float(re.search(r"^unit_on_ff = (\S+)$", log, re.M).group(1))

    # Compare within 2 %, which a doubled or halved unit cannot meet
    ratio = simulated_ff / hand_ff
    print(f"simulated {simulated_ff:.4f} fF, ratio {ratio:.4f}")
    assert abs(ratio - 1) < 0.02
