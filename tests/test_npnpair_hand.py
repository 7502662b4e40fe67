"""npn pair bench against a hand calculation."""

import re

from wilo_tools import CASES, ROOT, netlist, ngspice_models, printed, run_ngspice, run_post

BENCHES = ROOT / "benches"
BIAS_A = 50e-6


def test_emitter_resistor_offset(tmp_path):
    case = CASES / "npnpair" / "emitter_resistor.spice"
    resistance = float(re.search(r"^RA\s+\S+\s+\S+\s+(\S+)", case.read_text(), re.M).group(1))
    models = ngspice_models() / "models"

    # Run the offset bench and its post script
    print(f"npn pair bench with {resistance} ohm in the emitter of device A")
    deck = (BENCHES / "npnpair.sp").read_text().splitlines()[1:]
    body = [f".lib {models / 'cornerHBT.lib'} hbt_typ", *deck]
    run_ngspice("npnpair", body, [case, netlist("wilo_npnpair_m"), netlist("wilo_npnpair_l")], tmp_path)
    post = run_post(BENCHES / "npnpair_post.py", tmp_path)
    assert post.returncode == 0

    # Compare with the drop across the resistor, which carries the whole forced current
    offset_uv = printed(post.stdout, "offset_s_uv")[0]
    drop_uv = BIAS_A * resistance * 1e6
    ratio = offset_uv / drop_uv
    print(f"offset {offset_uv:.2f} uV, I*R {drop_uv:.2f} uV, ratio {ratio:.4f}")
    assert 0.95 < ratio < 1.05

    # Check that the unchanged pairs stay balanced
    for cell in ("m", "l"):
        assert abs(printed(post.stdout, f"offset_{cell}_uv")[0]) < 1.0
