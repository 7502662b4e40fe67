"""Lumped view of the extracted bank against the bank itself."""

import re
import subprocess
import sys

import pytest

from wilo_tools import ROOT, ngspice_models, run_ngspice

sys.path.insert(0, str(ROOT / "models"))
import bank_view  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
BANK = EXTRACTED / "wilo_bank.spice"
LUMPED = ROOT / "build" / "models" / "wilo_bank_lumped.spice"
NAMES = ["wilo_bank", *(f"wilo_bank_w{weight}" for weight in bank_view.WEIGHTS)]
FREQUENCY = 2.48e9


def built(path, making):
    if not path.is_file():
        pytest.fail(f"no {path.relative_to(ROOT)}; run make {making} first")
    return path


def copy_extracted(folder):
    """Copy the extracted bank and its cells into folder, to be spoiled there."""
    for name in NAMES:
        source = built(EXTRACTED / f"{name}.spice", "build/extracted/wilo_bank.spice")
        (folder / source.name).write_text(source.read_text())
    return folder


def test_lumped_view_against_the_extracted_bank(tmp_path):
    built(LUMPED, "build/models/wilo_bank_lumped.spice")
    full = tmp_path / "full.spice"
    full.write_text(built(BANK, "build/extracted/wilo_bank.spice").read_text()
                    .replace(".subckt wilo_bank ", ".subckt wilo_bank_full "))
    models = ngspice_models() / "models"
    lines = [f".lib {models / 'cornerCAP.lib'} cap_typ", f".lib {models / 'cornerRES.lib'} res_typ",
             "VDD vdd 0 1.2", "VPD pd 0 0.6", "VND nd 0 0.6"]
    runs = (("a", "wilo_bank", 0), ("b", "wilo_bank_full", 0), ("c", "wilo_bank", 255), ("e", "wilo_bank_full", 255))
    for name, cell, code in runs:
        bits = " ".join("vdd" if code else "0" for _ in range(8))
        lines += [f"X{name} {bits} p{name} n{name} vdd 0 {cell}",
                  f"VP{name} p{name} pd dc 0 ac 0.5", f"VN{name} n{name} nd dc 0 ac -0.5"]
    lines += [".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for name, _, _ in runs:
        lines += [f"let c_{name} = imag(-i(vp{name}))/(2*pi*{FREQUENCY})*1e15", f"echo c_{name} = $&c_{name}",
                  f"let q_{name} = imag(-i(vp{name}))/real(-i(vp{name}))", f"echo q_{name} = $&q_{name}"]
    lines += [".endc", ".end"]
    print("lumped and extracted banks at codes 0 and 255, tt, 2.48 GHz")
    log = run_ngspice("bank view", lines, [LUMPED, full], tmp_path, thick_oxide=True)
    found = {key: float(value) for key, value in re.findall(r"^([cq]_\w) = (\S+)$", log, re.M)}
    for code, lumped, extracted in ((0, "a", "b"), (255, "c", "e")):
        print(f"code {code}: {found['c_' + lumped]:.2f} fF lumped against {found['c_' + extracted]:.2f} fF, "
              f"Q {found['q_' + lumped]:.1f} against {found['q_' + extracted]:.1f}")
        assert found["c_" + lumped] == pytest.approx(found["c_" + extracted], rel=0.02), f"code {code}"


def test_refuses_a_missing_netlist(tmp_path):
    print("bank view of an empty folder")
    with pytest.raises(bank_view.ViewError, match="no extracted netlist"):
        bank_view.view(tmp_path)


def test_refuses_wrong_ports(tmp_path):
    folder = copy_extracted(tmp_path)
    cell = folder / "wilo_bank_w4.spice"
    text = cell.read_text()
    assert ".subckt wilo_bank_w4 P N G VDD VSS\n" in text
    cell.write_text(text.replace(".subckt wilo_bank_w4 P N G VDD VSS\n", ".subckt wilo_bank_w4 P N VDD G VSS\n"))
    print("bank view with the ports of wilo_bank_w4 swapped")
    with pytest.raises(bank_view.ViewError, match="has the ports 'P N VDD G VSS', not 'P N G VDD VSS'"):
        bank_view.view(folder)


def test_refuses_a_garbled_value(tmp_path):
    folder = copy_extracted(tmp_path)
    cell = folder / "wilo_bank_w1.spice"
    text = cell.read_text()
    first = re.search(r"^(C\S+ P \S+ )(\S+)$", text, re.M)
    cell.write_text(text.replace(first.group(0), first.group(1) + "1.4x-16", 1))
    print(f"bank view with the value of {first.group(0).split()[0]} in wilo_bank_w1 garbled")
    with pytest.raises(bank_view.ViewError, match="'1.4x-16' is not a value"):
        bank_view.view(folder)


def test_refuses_a_bank_without_wiring(tmp_path):
    folder = copy_extracted(tmp_path)
    bank = folder / "wilo_bank.spice"
    lines = bank.read_text().splitlines()
    kept = [line for line in lines
            if not (line.startswith("C") and {bank_view.net(node) for node in line.split()[1:3]} == {"P", "N"})]
    assert len(kept) < len(lines)
    bank.write_text("\n".join(kept) + "\n")
    print("bank view of a bank with no capacitance between P and N")
    with pytest.raises(bank_view.ViewError, match="no more than its 12 cells' own"):
        bank_view.view(folder)


def test_script_fails_on_bad_input(tmp_path):
    print("models/bank_view.py on an empty folder")
    result = subprocess.run([sys.executable, str(ROOT / "models" / "bank_view.py"), str(tmp_path),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "no extracted netlist" in result.stderr, result.stderr
    assert not (tmp_path / "out.spice").exists()
