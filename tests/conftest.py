"""Shared set-up of the jetclock tests: the repository root on sys.path, and
stand-in tools and kit folders made under tmp_path from tests/cases/."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def make_bin(tmp_path):
    """make_bin(magic="magic_fails.sh", ...) -> a folder holding each named
    tool as an executable copy of that tests/cases script, and nothing else."""
    def make(name: str = "bin", **tools: str) -> Path:
        d = tmp_path / name
        d.mkdir()
        for tool, script in tools.items():
            exe = d / tool
            shutil.copyfile(CASES / script, exe)
            exe.chmod(0o755)
        return d
    return make


@pytest.fixture
def stub_pdk(tmp_path) -> Path:
    """A PDK_ROOT whose ihp-sg13g2 holds only the Magic set-up file."""
    root = tmp_path / "pdk"
    rc = root / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    rc.parent.mkdir(parents=True)
    shutil.copyfile(CASES / "stub.magicrc", rc)
    return root


@pytest.fixture
def bench_project(tmp_path, stub_pdk, monkeypatch):
    """bench_project("study", "inv_temp") -> a project root under tmp_path with
    the locked corners and benches/study/inv_temp.sp; PDK_ROOT a stand-in kit."""
    def make(folder: str, bench: str) -> Path:
        (tmp_path / "signoff").mkdir(exist_ok=True)
        shutil.copy(ROOT / "signoff" / "jetclock.limits.toml", tmp_path / "signoff")
        (tmp_path / "benches" / folder).mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "benches" / folder / f"{bench}.sp", tmp_path / "benches" / folder)
        monkeypatch.setenv("PDK_ROOT", str(stub_pdk))
        return tmp_path
    return make


def built(cell: str, work: Path) -> Path:
    """build/extracted/CELL.spice, the cell built first when build/ lacks it
    (its Tcl goes under work)."""
    net = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not net.is_file():
        from jetclock.build import build
        build([cell], work / "built", 1)
    return net


@pytest.fixture
def extracted(tmp_path):
    """extracted("jc_bibuf_x4") -> build/extracted/jc_bibuf_x4.spice, built if missing."""
    return lambda cell: built(cell, tmp_path)


def cli(argv, capsys):
    """(exit status, stderr) of jetclock.cli.main(argv)."""
    from jetclock.cli import main
    try:
        rc = main(argv)
    except SystemExit as e:
        rc = e.code
    return rc, capsys.readouterr().err
