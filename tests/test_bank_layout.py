"""Bank row plans and the benches' view of the tank."""

import json
import re

import pytest

from wilo_tools import CASES, ROOT, run_magic


@pytest.fixture(scope="module")
def plans(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rows")
    print("printing the row plans of three banks")
    result = run_magic(CASES / "generators" / "bank_rows.tcl", folder)
    assert result.returncode == 0, result.stderr
    found = {}
    for bits, columns, text in re.findall(r"^rows (\d+) (\d+): (.*)$", result.stdout, re.M):
        found[(int(bits), int(columns))] = [row.split(",") for row in text.split(";")]
    assert len(found) == 3, result.stdout[-2000:]
    return found


@pytest.mark.parametrize("bits, columns", [(8, 16), (5, 4), (6, 8)])
def test_every_bit_has_its_weight(plans, bits, columns):
    rows = plans[(bits, columns)]
    print(f"{bits} bits in {columns} columns: {len(rows)} rows")
    assert len(rows) == 2 ** bits // columns
    assert all(len(row) == columns for row in rows)
    roles = [role for row in rows for role in row]
    assert roles.count("S") == 1
    for k in range(bits):
        assert roles.count(str(k)) == 2 ** k, f"bit {k}"


@pytest.mark.parametrize("bits, columns", [(8, 16), (5, 4), (6, 8)])
def test_full_rows_share_one_centroid(plans, bits, columns):
    rows = plans[(bits, columns)]
    full = rows[1:]
    middle = (len(full) - 1) / 2
    for row in full:
        assert len(set(row)) == 1, f"a full row holds {sorted(set(row))}"
    for k in {row[0] for row in full}:
        places = [i for i, row in enumerate(full) if row[0] == k]
        centroid = sum(places) / len(places)
        print(f"bit {k}: rows {places}, centroid {centroid} against {middle}")
        if len(places) > 1:
            assert centroid == pytest.approx(middle)
        else:
            assert abs(centroid - middle) <= 0.5


@pytest.mark.parametrize("bits, columns", [(8, 16), (5, 4), (6, 8)])
def test_shared_row_is_symmetric(plans, bits, columns):
    shared = plans[(bits, columns)][0]
    centre = columns // 2
    assert shared[centre - 1:centre + 1] == ["0", "S"]
    for i in range(centre - 1):
        assert shared[i] == shared[columns - 1 - i], f"column {i} of {shared}"


def test_tank_bench_uses_the_coil_geometry():
    coil = json.loads((ROOT / "layout" / "coil.json").read_text())
    deck = (ROOT / "benches" / "tank.sp").read_text()
    lines = re.findall(r"^X\S+ .* inductor2 (.*)$", deck, re.M)
    print(f"{len(lines)} coils in the tank bench")
    assert len(lines) == 4
    for line in lines:
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        assert float(values["w"].rstrip("u")) == coil["w"]
        assert float(values["s"].rstrip("u")) == coil["s"]
        assert float(values["d"].rstrip("u")) == coil["d"]
        assert int(values["nr_r"]) == coil["nr_r"]
        assert abs(float(values["ltol"])) == pytest.approx(0.05)
