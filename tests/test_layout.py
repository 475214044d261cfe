import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def schematic_ports():
    text = (ROOT / "cells" / "pescal_array.spice").read_text()
    header = re.search(r"^\.subckt pescal_array (.*?)\n(?!\+)", text, re.M | re.S).group(1)
    return header.replace("\n+", " ").split()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    if shutil.which("klayout") is None or not KLAYOUT_PATH.is_dir():
        pytest.fail("klayout or the kit's KLayout technology is missing")
    out = tmp_path_factory.mktemp("layout")
    env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), LAYOUT_DIR=str(out), LAYOUT_IMAGE="0")
    run = subprocess.run(["klayout", "-zz", "-r", "layout/array.py"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return out / "pescal_array.gds"


def test_every_port_is_labelled_on_metal3(drawn):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(drawn))
    top = layout.top_cell()
    assert top.name == "pescal_array"
    texts = layout.layer(30, 25)
    labels = {shape.text_string for shape in top.shapes(texts).each() if shape.is_text()}
    assert labels == set(schematic_ports())
