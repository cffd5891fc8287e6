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


# A transient bench lets ngspice choose its own step: with a fixed step (ngspice caps its step
# at TSTEP unless TMAX is given) most of the CPU goes on flat waveforms.  The error then follows
# the tolerances, set tighter than ngspice's defaults (reltol 1e-3, chgtol 1e-14 C, trtol 7):
# delays and transitions stay within 0.2 % of a 2 ps fixed step (1e-4 gave 0.4 %, at 3/4 of the
# CPU).  abstol (the current a Newton step must settle to) stays at its default 1 pA: at 1e-14 A
# an input source's current never settled at an edge ("Timestep too small", ss 125 C).
TRAN_TOLERANCES = (("reltol", "3e-5"), ("chgtol", "1e-17"), ("trtol", "1"))


def tran_lines(tstep: float, tstop: float, tmax: float) -> list:
    """Control-section lines of one transient analysis: the tolerances, then `tran` with an
    explicit TMAX (the longest step, for a waveform that sits still)."""
    return ["option " + " ".join(f"{k}={v}" for k, v in TRAN_TOLERANCES),
            f"tran {tstep:.6g} {tstop:.6g} 0 {tmax:.6g}"]


@dataclass(frozen=True)
class Outcome:
    """What one ngspice run gave."""
    values: dict        # measurement (lower-case name) -> float
    failed: list        # names of the measurements that failed
    rc: int             # ngspice's exit code (1 also when a .control analysis was aborted)
    log: str            # ngspice's output


def simulate(deck: str, run_dir: Path, name: str = "deck") -> Outcome:
    """Write `deck` to run_dir/name.sp and run ngspice in batch mode there (kit .spiceinit
    beside it, one thread).  Failures are returned, not raised: a deck that runs several
    points tells the failing point by its measurement names."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.tech_dir("ngspice") / ".spiceinit", run_dir / ".spiceinit")
    # One thread.  A deck without a .control section gets one that only sets it: batch mode
    # runs the netlist's analyses by itself, and a `run` there would run them all a second time.
    if "num_threads" not in deck:
        deck = deck.replace(".control", ".control\nset num_threads=1", 1) if ".control" in deck \
            else deck.replace(".end\n", ".control\nset num_threads=1\n.endc\n.end\n")
    (run_dir / f"{name}.sp").write_text(deck)
    proc = subprocess.run([kit.tool("ngspice"), "-b", f"{name}.sp"], cwd=run_dir,
                          env=kit.kit_env(), capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(out)
    # ngspice 45: "Error: measure  tpd  find(AT) : out of interval", ".meas tran tpd ... failed!"
    # (" meas tran tpd ... failed!" from a .control section)
    failed = re.findall(r"^\s*Error: measure\s+(\S+)|^\s*\.?meas\S*\s+\S+\s+(\S+).*failed", out, re.I | re.M)
    failed = list(dict.fromkeys((a or b).lower() for a, b in failed))
    values = {k.lower(): float(v) for k, v in _MEAS.findall(out) if k.lower() not in _NOT_MEASURES}
    return Outcome(values, failed, proc.returncode, out)


def failure(outcome: Outcome, run_dir: Path, name: str) -> SimError:
    """The error of a failed run: exit code, failed measurements, the end of ngspice's output."""
    return SimError(f"ngspice {run_dir}/{name}.sp: rc={outcome.rc}, failed: {outcome.failed}\n"
                    + "\n".join(outcome.log.splitlines()[-15:]))


def run(deck: str, run_dir: Path, name: str = "deck") -> dict:
    """Write `deck` to run_dir/name.sp, run ngspice in batch mode there and return the
    `.meas` results (lower-case names -> float).  A failed measurement raises SimError
    naming it, so a broken circuit never yields a silent number."""
    outcome = simulate(deck, run_dir, name)
    if outcome.rc != 0 or outcome.failed:
        raise failure(outcome, run_dir, name)
    return outcome.values


# --- the corners a shifter's Liberty voltage ranges claim it works at ----------------------
PROCESSES = ("tt", "ss", "ff", "sf", "fs")      # sections mos_<p> of cornerMOSlv/hv.lib
RANGE_TEMPS = (-40.0, 125.0)


def range_corner(process: str, temp: float, vdd: float, vddh: float) -> Corner:
    """A corner off the Liberty set: kit process section, temperature and both supplies."""
    if process not in PROCESSES:
        raise ValueError(f"process {process!r}; the kit's sections are {', '.join(PROCESSES)}")
    name = f"{process}_{vdd:.2f}V_{vddh:.2f}V_{temp:g}C".replace(".", "p")
    return Corner(name, f"mos_{process}", float(temp), float(vdd), float(vddh))
