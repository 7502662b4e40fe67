"""Lumped view of the extracted bank against the bank itself."""

import re
import subprocess
import sys

import pytest

from wilo_tools import ROOT, ngspice_models, run_ngspice

sys.path.insert(0, str(ROOT / "models"))
import bank_view  # noqa: E402

UNIT = ROOT / "build" / "extracted" / "wilo_bank_unit.spice"
BANK = ROOT / "build" / "extracted" / "wilo_bank.spice"
LUMPED = ROOT / "build" / "models" / "wilo_bank_lumped.spice"


def test_lumped_view_against_the_extracted_bank(tmp_path):
    full = tmp_path / "full.spice"
    full.write_text(BANK.read_text().replace(".subckt wilo_bank ", ".subckt wilo_bank_full "))
    lines = ["VDD vdd 0 1.2", "VPD pd 0 0.6", "VND nd 0 0.6"]
    for name, cell, code in (("a", "wilo_bank", 0), ("b", "wilo_bank_full", 0),
                             ("c", "wilo_bank", 255), ("e", "wilo_bank_full", 255)):
        bits = " ".join("vdd" if code else "0" for _ in range(8))
        lines += [f"X{name} {bits} p{name} n{name} vdd 0 {cell}",
                  f"VP{name} p{name} pd dc 0 ac 0.5", f"VN{name} n{name} nd dc 0 ac -0.5"]
    lines += [".control", "ac lin 1 2.48e9 2.48e9"]
    for name in "abce":
        lines += [f"let c_{name} = imag(-i(vp{name}))/(2*pi*2.48e9)*1e15", f"echo c_{name} = $&c_{name}"]
    lines += [".endc", ".end"]
    cap = ngspice_models() / "models" / "cornerCAP.lib"
    print("lumped and extracted banks at codes 0 and 255, tt")
    log = run_ngspice("bank view", [f".lib {cap} cap_typ", *lines], [LUMPED, full], tmp_path)
    found = {key: float(value) for key, value in re.findall(r"^(c_\w) = (\S+)$", log, re.M)}
    print(f"code 0: {found['c_a']:.2f} fF lumped against {found['c_b']:.2f} fF; "
          f"code 255: {found['c_c']:.2f} fF against {found['c_e']:.2f} fF")
    assert found["c_a"] == pytest.approx(found["c_b"], rel=0.015)
    assert found["c_c"] == pytest.approx(found["c_e"], rel=0.015)


def test_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(bank_view.ViewError, match="no extracted netlist"):
        bank_view.view(tmp_path / "none.spice", BANK)


def test_refuses_wrong_ports(tmp_path):
    bad = tmp_path / "unit.spice"
    bad.write_text(UNIT.read_text().replace(".subckt wilo_bank_unit P N G GB VDD VSS", ".subckt wilo_bank_unit P N GB G VDD VSS"))
    with pytest.raises(bank_view.ViewError, match="has the ports 'P N GB G VDD VSS'"):
        bank_view.view(bad, BANK)


def test_refuses_a_garbled_value(tmp_path):
    text = UNIT.read_text()
    first = re.search(r"^(C\S+ \S+ \S+ )(\S+)$", text, re.M)
    bad = tmp_path / "unit.spice"
    bad.write_text(text.replace(first.group(0), first.group(1) + "1.4x-16", 1))
    with pytest.raises(bank_view.ViewError, match="'1.4x-16' is not a value"):
        bank_view.view(bad, BANK)


def test_script_fails_on_bad_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "models" / "bank_view.py"), str(tmp_path / "none.spice"),
                             str(BANK), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "no extracted netlist" in result.stderr
    assert not (tmp_path / "out.spice").exists()
