"""Where the IHP SG13G2 kit and the tools live; a clear 'nokit' error when it is missing."""
import os
import shutil
from pathlib import Path


class NoKit(RuntimeError):
    """The process kit (or a tool of the stack) is not on this machine."""

    def __init__(self, what):
        super().__init__(f"nokit: {what}")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    kit = Path(root) / "ihp-sg13g2"
    if not root or not (kit / "libs.tech").is_dir():
        raise NoKit(f"IHP SG13G2 not found at PDK_ROOT={root!r}/ihp-sg13g2 (need libs.tech, libs.ref)")
    return kit


def tech_dir(tool: str) -> Path:
    return pdk_root() / "libs.tech" / tool


def stdcell_gds() -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def io_gds() -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"


def kit_python() -> str:
    """Python with klayout for the kit's run_drc.py / run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe:
        raise NoKit("no PYTHON_EXE for the kit's DRC/LVS scripts")
    return exe


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise NoKit(f"tool {name!r} not on PATH")
    return path


def kit_env() -> dict:
    """Environment for ngspice, Magic and the kit decks (PDK is preset to sky130A here)."""
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(pdk_root().parent)
    env.setdefault("KLAYOUT_PATH", str(tech_dir("klayout")))
    return env


def cores() -> int:
    """Cores this process may run on (nproc): a 2-core CI machine or a taskset gives fewer
    than os.cpu_count()."""
    return len(os.sched_getaffinity(0))
