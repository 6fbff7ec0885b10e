import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("latchup", ROOT / "layout/latchup.py")
latchup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(latchup)


def test_drawn_core_has_every_n_diffusion_near_a_tie():
    for cell in ("preamp", "shaper"):
        path = ROOT / "build/layout" / f"{cell}.gds"
        assert path.is_file(), f"{path} is not built: run make layout"
        name, _, parts, ties = latchup.far_diffusion(str(path))
        assert name == cell and ties > 0
        assert parts == [], f"{cell}: {[str(part.bbox()) for part in parts]}"


def test_far_end_of_a_long_diffusion_is_found(tmp_path):
    # a 50 um N+ strip with one 1 um tie at its left end: the shape touches the tie's 20 um reach,
    # which is all that the kit's deck asks, but its right 31 um lie beyond it
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip")
    activ, psd = layout.layer(*latchup.ACTIV), layout.layer(*latchup.PSD)
    cell.shapes(activ).insert(db.Box(2000, 0, 52000, 2000))
    cell.shapes(activ).insert(db.Box(0, 500, 1000, 1500))
    cell.shapes(psd).insert(db.Box(-300, 200, 1300, 1800))
    path = tmp_path / "strip.gds"
    layout.write(str(path))
    name, dbu, parts, ties = latchup.far_diffusion(str(path))
    assert (name, ties, len(parts)) == ("strip", 1, 1)
    box = parts[0].bbox()
    assert box.right == 52000 and 20900 <= box.left <= 21100
    assert latchup.main([str(path)]) == 1


def test_planted_wide_tail_is_found(tmp_path):
    # layout/core.py with tests/faults/lu_wide_tail.patch, drawn in a copy
    (tmp_path / "layout").mkdir()
    (tmp_path / "build/xschem").mkdir(parents=True)
    (tmp_path / "tmp").mkdir()
    shutil.copy(ROOT / "layout/core.py", tmp_path / "layout")
    netlist = ROOT / "build/xschem/shaper.spice"
    assert netlist.is_file(), f"{netlist} is not built: run make xschem"
    shutil.copy(netlist, tmp_path / "build/xschem")
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/lu_wide_tail.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    environment = os.environ | {"TMPDIR": str(tmp_path / "tmp"), "KLAYOUT_PATH":
                                f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout"}
    drawn = subprocess.run(["klayout", "-zz", "-r", "layout/core.py", "-rd", "cell=shaper"], cwd=tmp_path,
                           env=environment, capture_output=True, text=True, timeout=600)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    _, dbu, parts, _ = latchup.far_diffusion(str(tmp_path / "build/layout/shaper.gds"))
    assert len(parts) == 1
    # the middle of the 47.9 um tail, at the left of the second band's lower row
    box = parts[0].bbox()
    assert box.width() * dbu > 5 and box.left * dbu < 30 < box.right * dbu
