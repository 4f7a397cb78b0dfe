import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

LAYERS = rules.kit_layers()


def draw(path, shapes):
    """A one-cell GDS file of boxes given as (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("test")
    for name, *box in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def verdicts(capsys, path):
    code = rules.main([path])
    lines = capsys.readouterr().out.splitlines()
    return code, {line.split()[0]: line for line in lines}


def worst(line):
    return float(line.split("worst ")[1].split()[0])


def least(line):
    return float(line.split("least space ")[1].split()[0])


def test_clean_layout_passes(tmp_path, capsys):
    shapes = [("Activ", 0, 0, 10, 2), *tie(11, 0, 12, 2)]
    shapes += [("Metal1", 0, 10, 5, 10.5), ("Metal1", 0, 10.8, 5, 11.3)]
    shapes += [("Metal2", 0, 20, 5, 20.4), ("Metal2", 0, 20.65, 5, 21.05)]
    shapes += [("TopMetal2", 0, 30, 60, 36), ("TopMetal2", 0, 41.5, 60, 47.5)]
    code, lines = verdicts(capsys, draw(tmp_path / "clean.gds", shapes))
    assert code == 0
    assert worst(lines["LU.b"]) == pytest.approx(11.0, abs=0.05)
    assert least(lines["M1.e"]) == pytest.approx(0.3, abs=0.001)
    assert least(lines["M2.e"]) == pytest.approx(0.25, abs=0.001)
    assert least(lines["TM2.bR"]) == pytest.approx(5.5, abs=0.001)
    assert all(" pass " in line for line in lines.values())


def test_far_active_fails_latchup(tmp_path, capsys):
    code, lines = verdicts(capsys, draw(tmp_path / "far.gds", [("Activ", 0, 0, 30, 1), *tie(-2, 0, -1, 1)]))
    assert code == 1
    assert "FAIL" in lines["LU.b"]
    assert worst(lines["LU.b"]) == pytest.approx(31.0, abs=0.05)


def test_active_in_nwell_is_not_judged(tmp_path, capsys):
    shapes = [("Activ", 0, 0, 2, 2), *tie(3, 0, 4, 2), ("Activ", 100, 0, 102, 2), ("NWell", 99, -1, 103, 3)]
    code, lines = verdicts(capsys, draw(tmp_path / "well.gds", shapes))
    assert code == 0
    assert worst(lines["LU.b"]) == pytest.approx(3.0, abs=0.05)


def test_active_in_isolated_pwell_is_judged(tmp_path, capsys):
    ring = [("NWell", -2, -2, 32, 0), ("NWell", -2, 10, 32, 12), ("NWell", -2, 0, 0, 10), ("NWell", 30, 0, 32, 10)]
    far = [*ring, ("Activ", 2, 2, 28, 8), *tie(40, 2, 41, 8)]
    code, lines = verdicts(capsys, draw(tmp_path / "isolated.gds", far))
    assert code == 1
    assert worst(lines["LU.b"]) == pytest.approx(38.0, abs=0.05)
    code, lines = verdicts(capsys, draw(tmp_path / "tied.gds", [*far, *tie(1, 2, 1.5, 8)]))
    assert code == 0
    assert worst(lines["LU.b"]) == pytest.approx(19.25, abs=0.05)


def test_no_tie_fails(tmp_path, capsys):
    code, lines = verdicts(capsys, draw(tmp_path / "untied.gds", [("Activ", 0, 0, 2, 2)]))
    assert code == 1
    assert "FAIL" in lines["LU.b"]


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_worst_in_either_order(tmp_path, capsys, order):
    near, far = [("Activ", 0, 0, 22, 1), *tie(-1, 0, 0, 1)], [("Activ", 0, 10, 25, 11), *tie(-1, 10, 0, 11)]
    code, lines = verdicts(capsys, draw(tmp_path / "two.gds", (near + far)[::order]))
    assert code == 1
    assert worst(lines["LU.b"]) == pytest.approx(25.0, abs=0.05)


@pytest.mark.parametrize("rule, shapes, space, fails", [
    ("M1.e", [("Metal1", 0, 0, 2, 0.5), ("Metal1", 0, 0.7, 2, 0.9)], 0.2, True),
    ("M1.e", [("Metal1", 0, 0, 0.8, 0.5), ("Metal1", 0, 0.7, 0.8, 0.9)], None, False),
    ("M1.e", [("Metal1", 0, 0, 2, 0.3), ("Metal1", 0, 0.5, 2, 0.8)], None, False),
    ("M3.e", [("Metal3", 0, 0, 2, 0.4), ("Metal3", 0, 0.63, 2, 0.83)], 0.23, True),
    ("M3.f", [("Metal3", 0, 0, 12, 11), ("Metal3", 0, 11.5, 12, 12)], 0.5, True),
    ("M3.f", [("Metal3", 0, 0, 9, 11), ("Metal3", 0, 11.5, 9, 12)], None, False),
    ("TM2.bR", [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 10, 60, 16)], 4.0, True),
    ("TM2.bR", [("TopMetal2", 0, 0, 40, 6), ("TopMetal2", 0, 10, 40, 16)], None, False),
])
def test_wide_spacing(tmp_path, capsys, rule, shapes, space, fails):
    code, lines = verdicts(capsys, draw(tmp_path / "wide.gds", shapes))
    assert ("FAIL" in lines[rule]) == fails
    assert code == (1 if fails else 0)
    if space is not None:
        assert least(lines[rule]) == pytest.approx(space, abs=0.001)


@pytest.mark.parametrize("order", [1, -1])
def test_wide_spacing_least_in_either_order(tmp_path, capsys, order):
    shapes = [("Metal2", 0, 0, 3, 0.2), ("Metal2", 0, 0.45, 3, 1.0), ("Metal2", 0, 1.22, 3, 1.42)]
    code, lines = verdicts(capsys, draw(tmp_path / "three.gds", shapes[::order]))
    assert code == 1
    assert least(lines["M2.e"]) == pytest.approx(0.22, abs=0.001)


def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no layout" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream format")
    assert rules.main([str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err
