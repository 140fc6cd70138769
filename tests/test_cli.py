"""python -m jetclock: every failure exits non-zero and says what is wrong.

No real Magic or signoff runs here: PATH holds only stand-ins from tests/cases/
(or nothing).  The in-process builds move build's scratch folder under
tmp_path; the subprocess runs stop before build writes anything.
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from jetclock import build as build_mod

from conftest import cli

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """build/ of this test under tmp_path, so the repository's build/ stays."""
    d = tmp_path / "build"
    monkeypatch.setattr(build_mod, "BUILD", d)
    return d


def test_build_unknown_cell(make_bin, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(make_bin()))
    rc, err = cli(["build", "nosuchcell"], capsys)
    assert rc != 0
    assert "unknown cell nosuchcell" in err


def test_build_unknown_among_known(make_bin, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(make_bin()))
    rc, err = cli(["build", "jc_fill1", "nosuchcell"], capsys)
    assert rc != 0
    assert "unknown cell nosuchcell" in err


def test_lvs_unknown_cell(make_bin, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(make_bin()))
    rc, err = cli(["lvs", "nosuchcell"], capsys)
    assert rc != 0
    assert "unknown cell nosuchcell" in err


def test_build_without_cells(make_bin, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(make_bin()))
    rc, err = cli(["build"], capsys)
    assert rc != 0
    assert "name cells or give --all" in err


def test_build_without_cells_subprocess(make_bin, tmp_path):
    env = dict(os.environ, PATH=str(make_bin()))
    p = subprocess.run([sys.executable, "-m", "jetclock", "build"], cwd=ROOT, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode != 0
    assert "name cells or give --all" in p.stderr


def test_missing_magic(make_bin, stub_pdk, tmp_path):
    """PATH without magic (signoff is there): the message names magic."""
    env = dict(os.environ, PATH=str(make_bin(signoff="signoff_ok.sh")),
               PDK_ROOT=str(stub_pdk))
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "jetclock", "build", "jc_fill1", "--out", str(out)],
                       cwd=ROOT, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode != 0
    assert "magic: not found on PATH" in p.stderr
    assert not out.exists()


def test_missing_signoff_for_lvs(make_bin, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(make_bin(magic="magic_fails.sh")))
    rc, err = cli(["lvs", "jc_fill1"], capsys)
    assert rc != 0
    assert "signoff: not found on PATH" in err


def test_pdk_root_without_kit(make_bin, scratch, tmp_path, monkeypatch, capsys):
    """PDK_ROOT names a folder that holds no ihp-sg13g2."""
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    monkeypatch.setenv("PATH", str(make_bin(magic="magic_fails.sh", signoff="signoff_ok.sh")))
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    rc, err = cli(["build", "jc_fill1", "--out", str(tmp_path / "out"), "-j", "1"], capsys)
    assert rc != 0
    assert f"PDK_ROOT={nokit} holds no ihp-sg13g2" in err
    assert "Error: test" not in err         # Magic never ran


def test_pdk_root_unset(make_bin, scratch, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(make_bin(magic="magic_fails.sh", signoff="signoff_ok.sh")))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    rc, err = cli(["build", "jc_fill1", "--out", str(tmp_path / "out"), "-j", "1"], capsys)
    assert rc != 0
    assert "PDK_ROOT is not set" in err


def test_kit_without_magicrc(make_bin, stub_pdk, scratch, tmp_path, monkeypatch, capsys):
    rc_file = stub_pdk / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    rc_file.unlink()
    monkeypatch.setenv("PATH", str(make_bin(magic="magic_fails.sh", signoff="signoff_ok.sh")))
    monkeypatch.setenv("PDK_ROOT", str(stub_pdk))
    rc, err = cli(["build", "jc_fill1", "--out", str(tmp_path / "out"), "-j", "1"], capsys)
    assert rc != 0
    assert f"{rc_file}: the kit's Magic set-up is missing" in err


@pytest.mark.parametrize("script, says", [
    ("magic_fails.sh", "magic exited 1"),
    ("magic_error_exit0.sh", "jc_fill1: Magic failed"),
    ("magic_writes_error.sh", "jc_fill1: Magic failed"),
    ("magic_gds_only.sh", "jc_fill1: Magic failed"),
], ids=["exit-1", "exit-0-no-output", "exit-0-output-and-error", "exit-0-no-lef"])
def test_magic_fails(script, says, make_bin, stub_pdk, scratch, tmp_path, monkeypatch, capsys):
    """A Magic that prints "Error: test": build fails and names the cell."""
    committed = (ROOT / "cells" / "jc_fill1.tcl").read_text()
    out = tmp_path / "out"
    monkeypatch.setenv("PATH", str(make_bin(magic=script, signoff="signoff_ok.sh")))
    monkeypatch.setenv("PDK_ROOT", str(stub_pdk))
    rc, err = cli(["build", "jc_fill1", "--out", str(out), "-j", "1"], capsys)
    assert rc != 0
    assert "jc_fill1" in err
    assert says in err
    assert "Error: test" in err
    assert (out / "cells" / "jc_fill1.tcl").is_file()
    assert (ROOT / "cells" / "jc_fill1.tcl").read_text() == committed
    assert not (scratch / "run" / "extract.log").exists()    # signoff not reached



def test_magic_writes_no_lef(make_bin, stub_pdk, scratch, tmp_path, monkeypatch, capsys):
    """A Magic that exits 0 quietly with a GDS but no LEF: build fails, names the cell."""
    monkeypatch.setenv("PATH", str(make_bin(magic="magic_gds_only_quiet.sh",
                                            signoff="signoff_ok.sh")))
    monkeypatch.setenv("PDK_ROOT", str(stub_pdk))
    rc, err = cli(["build", "jc_fill1", "--out", str(tmp_path / "out"), "-j", "1"], capsys)
    assert rc != 0
    assert "jc_fill1: Magic failed" in err
    assert "no GDS or LEF written" in err
    assert not (scratch / "run" / "extract.log").exists()


def test_build_with_working_stand_ins(make_bin, stub_pdk, scratch, tmp_path, monkeypatch,
                                      capsys):
    """The control of the cases above: stand-ins that succeed let build pass."""
    out = tmp_path / "out"
    monkeypatch.setenv("PATH", str(make_bin(magic="magic_writes.sh", signoff="signoff_ok.sh")))
    monkeypatch.setenv("PDK_ROOT", str(stub_pdk))
    rc, err = cli(["build", "jc_fill1", "--out", str(out), "-j", "1"], capsys)
    assert (rc, err) == (0, "")
    assert (scratch / "gds" / "jc_fill1.gds").is_file()
    assert (scratch / "lef" / "jc_fill1.lef").read_text().startswith("# Generated by")
    assert "signoff stand-in: extract" in (scratch / "run" / "extract.log").read_text()


def test_cell_named_twice_runs_magic_once(make_bin, stub_pdk, scratch, tmp_path, monkeypatch,
                                          capsys):
    """`build jc_fill1 jc_fill1` builds jc_fill1 once.  With -j 2 two Magic runs
    of one cell would share build/run/jc_fill1."""
    runs = tmp_path / "magic-runs.txt"
    monkeypatch.setenv("PATH", str(make_bin(magic="magic_writes.sh", signoff="signoff_ok.sh")))
    monkeypatch.setenv("PDK_ROOT", str(stub_pdk))
    monkeypatch.setenv("JC_MAGIC_RUNS", str(runs))
    rc, err = cli(["build", "jc_fill1", "jc_fill1", "--out", str(tmp_path / "out"), "-j", "1"],
                  capsys)
    assert (rc, err) == (0, "")
    assert len(runs.read_text().splitlines()) == 1
