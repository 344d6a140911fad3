# SPDX-License-Identifier: Apache-2.0
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blockrun  # noqa: E402

NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
         "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SPICE_USERINIT_DIR")


@pytest.fixture
def clean(monkeypatch):
    for name in NAMES:
        monkeypatch.delenv(name, raising=False)


def test_local_run_takes_the_corner(tmp_path, clean):
    folder = blockrun.local_signoff("ss_hot", tmp_path / "run", ["lpf"])
    assert blockrun.os.environ["SIGNOFF_VDD"] == "0.665"
    assert blockrun.os.environ["SIGNOFF_TEMP"] == "125"
    assert blockrun.os.environ["SIGNOFF_RSCALE"] == "1.2"
    assert blockrun.os.environ["SIGNOFF_CSCALE"] == "1.15"
    assert "7nm_SS.pm" in (folder / "header.sp").read_text()
    assert ".subckt lpf" in (folder / "netlist.sp").read_text()


def test_local_run_with_other_corner(tmp_path, clean):
    blockrun.local_signoff("ff_cold", tmp_path / "run", ["lpf"], vdd=0.665)
    assert blockrun.os.environ["SIGNOFF_VDD"] == "0.665"
    assert blockrun.os.environ["SIGNOFF_TEMP"] == "-40"
    assert blockrun.os.environ["SIGNOFF_RSCALE"] == "0.8"


def test_unknown_corner_fails(tmp_path, clean):
    with pytest.raises(SystemExit, match="unknown corner"):
        blockrun.local_signoff("nokit_corner", tmp_path / "run", ["lpf"])


def test_folder_from_signoff(tmp_path, clean):
    blockrun.local_signoff("tt", tmp_path / "run", ["lpf"])
    folder = blockrun.signoff_folder("test bench")
    assert folder == (tmp_path / "run").resolve()
    assert "bsimcmg.osdi" in (folder / ".spiceinit").read_text()


def test_missing_variable_fails(tmp_path, clean):
    blockrun.local_signoff("tt", tmp_path / "run", ["lpf"])
    blockrun.os.environ.pop("SIGNOFF_VDD")
    with pytest.raises(SystemExit, match="SIGNOFF_VDD not set"):
        blockrun.signoff_folder("test bench")


def test_missing_netlist_fails(tmp_path, clean):
    folder = blockrun.local_signoff("tt", tmp_path / "run", ["lpf"])
    (folder / "netlist.sp").unlink()
    with pytest.raises(SystemExit, match="is not a file"):
        blockrun.signoff_folder("test bench")
