import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, PSD, CONT, METAL1, METAL1_TEXT = (1, 0), (14, 0), (6, 0), (8, 0), (8, 25)
METAL2, TOPMETAL2 = (10, 0), (134, 0)


def write(path, boxes, texts=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in texts:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    counts = dict(re.findall(r"^(\S+)\s+(\d+)$", result.stdout, re.M))
    return result.returncode, {rule: int(count) for rule, count in counts.items()}


def tie(x, y, net="vss"):
    boxes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
             (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)), (METAL1, (x + 0.2, y + 0.2, x + 0.8, y + 0.8))]
    return boxes, [(METAL1_TEXT, net, x + 0.5, y + 0.5)]


N_ACTIVE = (ACTIV, (0, 0, 2, 2))


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("distance, violations", [(15, 0), (25, 1)])
def test_tie_distance(tmp_path, side, distance, violations):
    # the tie to the right of the N+ area or to its left, drawn before or after it
    x = 2 + distance if side > 0 else -distance - 1
    boxes, texts = tie(x, 0.5)
    shapes = boxes + [N_ACTIVE] if side > 0 else [N_ACTIVE] + boxes
    code, counts = run(write(tmp_path / "tie.gds", shapes, texts))
    assert counts["LU.b"] == violations
    assert code == (1 if violations else 0)


def test_tie_on_another_net_does_not_count(tmp_path):
    boxes, texts = tie(10, 0.5, net="vdd")
    code, counts = run(write(tmp_path / "tie.gds", [N_ACTIVE] + boxes, texts))
    assert counts["LU.b"] == 1
    assert code == 1


def pair(layer, wide, narrow, gap, length, first_wide, wide_left):
    """Two parallel lines along y, `gap` apart, the wide one on either side and drawn first or second."""
    if wide_left:
        boxes = [(layer, (0, 0, wide, length)), (layer, (wide + gap, 0, wide + gap + narrow, length))]
    else:
        boxes = [(layer, (narrow + gap, 0, narrow + gap + wide, length)), (layer, (0, 0, narrow, length))]
    return boxes if first_wide else boxes[::-1]


# rule, layer, wide line, other line, run, limit
CASES = [
    ("M1.e", METAL1, 0.4, 0.2, 5, 0.22),
    ("M1.f", METAL1, 12, 12, 20, 0.6),
    ("M2.e", METAL2, 0.5, 0.2, 5, 0.24),
    ("M2.f", METAL2, 12, 12, 20, 0.6),
    ("TM2.bR", TOPMETAL2, 6, 6, 60, 5.0),
]


@pytest.mark.parametrize("order", [(True, True), (False, True), (True, False), (False, False)])
@pytest.mark.parametrize("rule, layer, wide, narrow, length, limit", CASES)
def test_wide_spacing(tmp_path, rule, layer, wide, narrow, length, limit, order):
    step = 0.01 if limit < 1 else 0.1
    under = write(tmp_path / "under.gds", pair(layer, wide, narrow, limit - step, length, *order))
    over = write(tmp_path / "over.gds", pair(layer, wide, narrow, limit + step, length, *order))
    code, counts = run(under)
    assert counts[rule] == 1
    assert code == 1
    code, counts = run(over)
    assert counts[rule] == 0
    assert code == 0


def test_short_run_is_not_judged(tmp_path):
    # 0.9 um of parallel run at 0.2 um: M1.e asks for more than 1 um
    code, counts = run(write(tmp_path / "short.gds", pair(METAL1, 0.4, 0.2, 0.2, 0.9, True, True)))
    assert counts["M1.e"] == 0
    assert code == 0


def test_narrow_lines_are_not_judged(tmp_path):
    # two 0.2 um lines 0.2 um apart meet M1.b; neither is wide
    code, counts = run(write(tmp_path / "narrow.gds", pair(METAL1, 0.2, 0.2, 0.2, 5, True, True)))
    assert counts["M1.e"] == 0
    assert code == 0


def test_missing_file_fails(tmp_path):
    code, counts = run(tmp_path / "absent.gds")
    assert code == 2
    assert counts == {}


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    good = write(tmp_path / "good.gds", [N_ACTIVE]).read_bytes()
    path.write_bytes(good[:40] + b"\xff" * 64)
    code, counts = run(path)
    assert code == 2
    assert counts == {}


def test_layers_follow_the_kit_map():
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.exists():
        pytest.skip("the kit is not installed")
    text = properties.read_text()
    kit = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            kit[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    assert kit["Activ.drawing"] == rules.ACTIV
    assert kit["pSD.drawing"] == rules.PSD
    assert kit["nSD.block"] == rules.NSD_BLOCK
    assert kit["NWell.drawing"] == rules.NWELL
    assert kit["Cont.drawing"] == rules.CONT
    for name, layer in rules.METALS:
        assert kit[f"{name}.drawing"] == layer
    for number, layer in enumerate(rules.VIAS[:4], start=1):
        assert kit[f"Via{number}.drawing"] == layer
    assert kit["TopVia1.drawing"] == rules.VIAS[4]
    assert kit["TopVia2.drawing"] == rules.VIAS[5]
