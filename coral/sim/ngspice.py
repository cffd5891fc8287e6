"""Run one ngspice deck in its own run folder (kit .spiceinit beside it, one thread)."""
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from coral import kit


@dataclass(frozen=True)
class Corner:
    name: str      # used in file names and Liberty names
    mos: str       # section of cornerMOSlv.lib / cornerMOShv.lib
    temp: float    # C
    vdd: float     # core supply, V
    vddh: float    # pad-side supply, V


CORNERS = {
    "typ": Corner("typ_1p20V_3p30V_27C", "mos_tt", 27.0, 1.20, 3.30),
    "slow": Corner("slow_1p08V_3p00V_125C", "mos_ss", 125.0, 1.08, 3.00),
}


def model_lines(corner: Corner) -> str:
    return (f".lib cornerMOSlv.lib {corner.mos}\n"
            f".lib cornerMOShv.lib {corner.mos}\n"
            f".temp {corner.temp}\n")


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.I | re.M)


_NOT_MEASURES = {"stack", "temp", "tnom"}


class SimError(RuntimeError):
    pass


def run(deck: str, run_dir: Path, name: str = "deck") -> dict:
    """Write `deck` to run_dir/name.sp, run ngspice in batch mode there and return the
    `.meas` results (lower-case names -> float).  A failed measurement raises SimError
    naming it, so a broken circuit never yields a silent number."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.tech_dir("ngspice") / ".spiceinit", run_dir / ".spiceinit")
    if "num_threads" not in deck:
        deck = deck.replace(".control", ".control\nset num_threads=1", 1) if ".control" in deck \
            else deck.replace(".end\n", ".control\nset num_threads=1\nrun\n.endc\n.end\n")
    (run_dir / f"{name}.sp").write_text(deck)
    proc = subprocess.run([kit.tool("ngspice"), "-b", f"{name}.sp"], cwd=run_dir,
                          env=kit.kit_env(), capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(out)
    # ngspice 45: "Error: measure  tpd  find(AT) : out of interval", ".meas tran tpd ... failed!"
    failed = re.findall(r"^\s*Error: measure\s+(\S+)|^\s*\.meas\S*\s+\S+\s+(\S+).*failed", out, re.I | re.M)
    failed = list(dict.fromkeys(a or b for a, b in failed))
    if proc.returncode != 0 or failed:
        raise SimError(f"ngspice {run_dir}/{name}.sp: rc={proc.returncode}, failed: {failed}\n"
                       + "\n".join(out.splitlines()[-15:]))
    return {k.lower(): float(v) for k, v in _MEAS.findall(out) if k.lower() not in _NOT_MEASURES}


# --- the corners a shifter's Liberty voltage ranges claim it works at ----------------------
PROCESSES = ("tt", "ss", "ff", "sf", "fs")      # sections mos_<p> of cornerMOSlv/hv.lib
RANGE_TEMPS = (-40.0, 125.0)


def range_corner(process: str, temp: float, vdd: float, vddh: float) -> Corner:
    """A corner off the Liberty set: kit process section, temperature and both supplies."""
    if process not in PROCESSES:
        raise ValueError(f"process {process!r}; the kit's sections are {', '.join(PROCESSES)}")
    name = f"{process}_{vdd:.2f}V_{vddh:.2f}V_{temp:g}C".replace(".", "p")
    return Corner(name, f"mos_{process}", float(temp), float(vdd), float(vddh))
