# ----------------------------------------------------------------------------
# test_layout.py   known answers of the layout scripts' implant guard
# ----------------------------------------------------------------------------
# The layout scripts run under KLayout's Python, so each case runs there too.
import os
import pathlib
import subprocess
import textwrap

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

HEAD = """
import pathlib, sys
sys.path.insert(0, {layout!r})
import klayout.db as db
from shapes import Shapes, unimplanted, write
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
child = layout.create_cell("child")
top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
shapes = Shapes(layout, child)
"""


def run(body, tmp_path):
    script = HEAD.format(layout=str(ROOT / "layout")) + textwrap.dedent(body)
    return subprocess.run([PYTHON_EXE, "-c", script], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)


def test_covered_diffusion_and_tap_pass(tmp_path):
    # a pfet's diffusion under psdm, with 0.125 um all round, and a tap
    # under nsdm, drawn in a child cell
    result = run("""
        shapes.box("diff", 0.0, 0.0, 0.75, 0.55)
        shapes.box("psdm", -0.125, -0.125, 0.875, 0.675)
        shapes.box("tap", 2.0, 0.0, 2.5, 0.5)
        shapes.box("nsdm", 1.875, -0.125, 2.625, 0.625)
        print(unimplanted(layout, top))
        write(layout, top, pathlib.Path("out/top.gds"))
    """, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "[]"
    assert (tmp_path / "out" / "top.gds").is_file()


# psdm stopping 5 nm short of a 0.55 um device's diffusion, as a box sized
# for 0.42 um devices leaves it; and a tap left bare beside a covered
# diffusion, where only the tap is reported
BARE = {
    "sliver": ("""
        shapes.box("diff", 0.0, 0.0, 0.75, 0.55)
        shapes.box("psdm", -0.125, -0.125, 0.875, 0.545)
    """, ["diff", "(0,0.545;0.75,0.55)"]),
    "tap": ("""
        shapes.box("diff", 0.0, 0.0, 0.5, 0.5)
        shapes.box("nsdm", -0.125, -0.125, 0.625, 0.625)
        shapes.box("tap", 2.0, 0.0, 2.5, 0.5)
    """, ["tap", "(2,0;2.5,0.5)"]),
}


@pytest.mark.parametrize("case", sorted(BARE))
def test_bare_shape_is_found(case, tmp_path):
    drawing, expected = BARE[case]
    result = run(textwrap.dedent(drawing) + """
for name, box in unimplanted(layout, top):
    print(name, box)
""", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == expected


def test_write_refuses_a_bare_diffusion(tmp_path):
    result = run("""
        shapes.box("diff", 0.0, 0.0, 0.75, 0.55)
        write(layout, top, pathlib.Path("out/top.gds"))
    """, tmp_path)
    assert result.returncode != 0
    assert "1 diffusion or tap shapes outside nsdm and psdm" in result.stderr
    assert not (tmp_path / "out" / "top.gds").exists()


def test_no_diffusion_at_all_passes(tmp_path):
    # a metal-only cell, such as the array, has nothing to cover
    result = run("""
        shapes.box("met1", 0.0, 0.0, 1.0, 1.0)
        print(unimplanted(layout, top))
    """, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "[]"
