"""Finding and running the external tools; every failure is an error."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ToolError(RuntimeError):
    """A tool is missing, or failed; the message says which and why."""


def need(tool: str) -> str:
    path = shutil.which(tool)
    if path is None:
        raise ToolError(f"{tool}: not found on PATH (the project needs it; see README)")
    return path


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set (it must name the folder that holds ihp-sg13g2)")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise ToolError(f"PDK_ROOT={root} holds no ihp-sg13g2")
    return kit


def magicrc() -> Path:
    rc = pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise ToolError(f"{rc}: the kit's Magic set-up is missing")
    return rc


def run(cmd: list[str], cwd: Path, log: Path, what: str, on_line=None) -> str:
    """Run cmd in cwd, output to log (and each line to on_line, as it comes);
    a non-zero exit raises with the log's tail."""
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, text=True, errors="replace")
        for line in p.stdout:
            f.write(line)
            if on_line is not None:
                on_line(line)
        p.wait()
    text = log.read_text(errors="replace")
    if p.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise ToolError(f"{what}: {cmd[0]} exited {p.returncode}\n{tail}")
    return text
