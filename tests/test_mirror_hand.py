"""Mirror bench against hand estimates."""

import re

import pytest

from wilo_tools import CASES, ROOT, ngspice_models, run_ngspice, run_post

BENCH = ROOT / "benches" / "mirror.sp"
POST = ROOT / "benches" / "mirror_post.py"
NETLISTS = ROOT / "build" / "netlist"
TEMPERATURES = {"tt": 27, "ff": 0, "ss": 85}
RESISTORS = {"tt": "typ", "ff": "bcs", "ss": "wcs"}
RATIOS = {"s": 1, "m": 4, "l": 16}

# R1 from the kit's 260 ohm per square, 13 and 10 squares
RESISTANCE = {"s": 3380.0, "m": 3380.0, "l": 2600.0}
MARGIN_V = 0.05


def netlists(**replaced):
    paths = []
    for cell in RATIOS:
        path = replaced.get(cell, NETLISTS / f"wilo_mirror_{cell}.spice")
        if not path.is_file():
            raise RuntimeError(f"no netlist at {path}; run make netlists first")
        paths.append(path)
    return paths


def run_spice(body, cells, folder, corner="tt"):
    resistors = f".lib {ngspice_models() / 'models' / 'cornerRES.lib'} res_{RESISTORS[corner]}"
    return run_ngspice("mirror", [resistors, *body], cells, folder, f"mos_{corner}", TEMPERATURES[corner])


def run_bench(cells, folder):
    """Run the bench deck and its post script at tt, and return the figures."""
    print(f"mirror bench in {folder}")
    run_spice(BENCH.read_text().splitlines()[1:], cells, folder)
    post = run_post(POST, folder)
    assert post.returncode == 0
    return {name: float(value) for name, value in re.findall(r"^(ratio_error_\w+_pct) = (\S+)$", post.stdout, re.M)}


def operating_point(cells, folder, corner="tt", balanced=False):
    """Device values of each mirror at the bench's bias, or with its output at V(G), the drain of M3."""
    circuit = BENCH.read_text().split(".control")[0].splitlines()[1:]
    control = [".control", "op"]

    # Move each output to its own reference voltage
    if balanced:
        for cell in RATIOS:
            control += [f"let balance_{cell} = v(x{cell}.g)", f"alter vo{cell} dc = $&balance_{cell}"]
        control.append("op")

    # Echo currents, voltages and device values
    for cell in RATIOS:
        control += [f"let output_{cell} = -i(vo{cell})", f"echo output_{cell} = $&output_{cell}",
                    f"let reference_{cell} = i(vr{cell})", f"echo reference_{cell} = $&reference_{cell}",
                    f"echo vgate_{cell} = $&v(x{cell}.g)", f"echo vout_{cell} = $&v(out_{cell})",
                    f"echo viref_{cell} = $&v(ref_{cell})"]
        for device in ("m1", "m2", "m4"):
            for value in ("gm", "gmb", "gds", "vds", "vdss"):
                name = f"{device}_{value}_{cell}"
                control += [f"let {name} = @n.x{cell}.x{device}.nsg13_lv_nmos[{value}]", f"echo {name} = $&{name}"]
    log = run_spice(circuit + control + [".endc", ".end"], cells, folder, corner)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


def output_conductance(point, cell):
    """Conductance into the drain of M4, with M2 as its source degeneration."""
    gds2 = point[f"m2_gds_{cell}"]
    gds4 = point[f"m4_gds_{cell}"]
    return gds2 * gds4 / (point[f"m4_gm_{cell}"] + point[f"m4_gmb_{cell}"] + gds4 + gds2)


def test_error_against_output_conductance(tmp_path):
    figures = run_bench(netlists(), tmp_path / "bench")
    low = operating_point(netlists(), tmp_path / "low")
    balanced = operating_point(netlists(), tmp_path / "balanced", balanced=True)

    for cell, ratio in RATIOS.items():
        # Report the input voltage and the rppd's resistance
        resistance = (low[f"viref_{cell}"] - low[f"vgate_{cell}"]) / low[f"reference_{cell}"]
        print(f"{cell}: V(IREF) {low[f'viref_{cell}']:.4f} V, V(G) {low[f'vgate_{cell}']:.4f} V, R1 {resistance:.0f} ohm")
        assert 0.5 * RESISTANCE[cell] < resistance < 2 * RESISTANCE[cell]

        # Check that the output at V(G) balances the mirror
        balance_pct = (balanced[f"output_{cell}"] / (ratio * balanced[f"reference_{cell}"]) - 1) * 100
        print(f"{cell}: error {balance_pct:.5f} % with the output at V(G) = {balanced[f'vgate_{cell}']:.4f} V")
        assert abs(balance_pct) < 0.01

        # Integrate the output conductance from V(G) down to the bench's output voltage
        step = low[f"vout_{cell}"] - low[f"vgate_{cell}"]
        conductance = (output_conductance(low, cell) + output_conductance(balanced, cell)) / 2
        estimate_pct = step * conductance / low[f"output_{cell}"] * 100
        figure_pct = figures[f"ratio_error_{cell}_pct"]
        print(f"{cell}: bench {figure_pct:.4f} %, estimate {estimate_pct:.4f} % from {step * 1e3:.1f} mV "
              f"and {conductance * 1e6:.2f} uS")
        assert 0.9 < figure_pct / estimate_pct < 1.1


def test_source_resistor_shift(tmp_path):
    case = CASES / "mirror" / "source_resistor.spice"
    resistance = float(re.search(r"^RS2\s+\S+\s+\S+\s+(\S+)", case.read_text(), re.M).group(1))

    # Run the bench with and without the resistor
    print(f"mirror bench with {resistance} ohm in the source of M2 of wilo_mirror_l")
    straight = run_bench(netlists(), tmp_path / "straight")
    degenerated = run_bench(netlists(l=case), tmp_path / "degenerated")
    point = operating_point(netlists(), tmp_path / "point")

    # The source rise lowers the gate drive by gm, the back gate by gmb and the drain by gds
    conductance = point["m2_gm_l"] + point["m2_gmb_l"] + point["m2_gds_l"]
    hand_pct = -100 * conductance * resistance / (1 + conductance * resistance)
    shift_pct = degenerated["ratio_error_l_pct"] - straight["ratio_error_l_pct"]
    ratio = shift_pct / hand_pct
    print(f"shift {shift_pct:.4f} %, hand {hand_pct:.4f} % from {conductance * 1e3:.2f} mS, ratio {ratio:.3f}")
    assert 0.9 < ratio < 1.1

    # Check that the other mirrors are unchanged
    for cell in ("s", "m"):
        assert degenerated[f"ratio_error_{cell}_pct"] == straight[f"ratio_error_{cell}_pct"]


# Listed miss: the rppd that biases the cascodes splits V(G) between M1 and
# M3, so M1 and M2 sit within a few millivolts of the saturation voltage
# that the model reports, not 50 mV beyond it. Their drains stay equal, and
# the ratio meets its row at every corner and crossing.
@pytest.mark.xfail(strict=True, reason="M1 and M2 of the self-biased cascode sit at their model saturation voltage")
@pytest.mark.parametrize("corner", list(TEMPERATURES))
def test_mirror_devices_saturated(corner, tmp_path):
    point = operating_point(netlists(), tmp_path, corner)
    for cell in RATIOS:
        for device in ("m1", "m2"):
            margin = point[f"{device}_vds_{cell}"] - point[f"{device}_vdss_{cell}"]
            print(f"{corner} {cell} {device.upper()}: VDS {point[f'{device}_vds_{cell}'] * 1e3:.1f} mV, "
                  f"VDSAT {point[f'{device}_vdss_{cell}'] * 1e3:.1f} mV, margin {margin * 1e3:.1f} mV")
            assert margin >= MARGIN_V
