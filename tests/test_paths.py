# ============================================================================
# test_paths.py    Kit files named through PDK_ROOT
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
FOLDERS = ["benches", "cells", "caetone_meas", "doc", "flow", "layout", "rtl", "sizing", "tests"]
SUFFIX  = {".sp", ".spice", ".inc", ".py", ".toml", ".mk", ".sv", ".tcl", ".sdc", ".sh"}

# A kit folder with anything but the variable in front of it
KIT_PATH = re.compile(r"(?<![\w}])(?:/[\w.-]+)+/sky130A/")


def sources():
    files = [ROOT / "Makefile"]
    for folder in FOLDERS:
        files += [p for p in (ROOT / folder).rglob("*") if p.suffix in SUFFIX]
    return sorted(p for p in files if p.is_file() and p.name != "test_paths.py")


def test_sources_found():
    assert len(sources()) > 20


@pytest.mark.parametrize("path", sources(), ids=lambda p: str(p.relative_to(ROOT)))
def test_kit_through_pdk_root(path):
    hits = [line.strip() for line in path.read_text(errors="replace").splitlines()
            if KIT_PATH.search(line)]
    assert not hits, f"{path.relative_to(ROOT)} names the kit by an absolute path: {hits[:3]}"


def test_pattern_catches_absolute_path():
    assert KIT_PATH.search(".include /opt/nokit/sky130A/libs.ref/x.spice")
    assert not KIT_PATH.search(".include $PDK_ROOT/sky130A/libs.ref/x.spice")
    assert not KIT_PATH.search('lib = "${PDK_ROOT}/sky130A/libs.tech"')
