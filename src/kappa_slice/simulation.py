# ------------------------------------------------------------------------------------------
# simulation.py   corners, extracted netlists and ngspice sessions
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import fcntl
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import spice, tools

# Each corner's grid of input slew (ns) by output load (pF) is the index_1 and index_2 of the
# sky130_fd_sc_hd__inv_2 timing tables in the kit's Liberty of that corner.
GRIDS = {
    "tt": ((0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5),
           (0.0005, 0.00147641, 0.00435958, 0.012873, 0.0380118, 0.112242, 0.331431)),
    "ss": ((0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5.0),
           (0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966)),
}

LIMITS    = "signoff/kslib.limits.toml"
MODELS    = "sky130A/libs.tech/combined/sky130.lib.spice"
OPTIONS   = ".option method=gear reltol=1e-4 chgtol=1e-16"

# The time-out is far above a normal session, and reaching it is a failure, never a skip.
TIMEOUT_S = 1800

RECORD = re.compile(r"^KS (\d+|end) ?(.*)$")
FATAL  = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|timestep too small|"
                    r"singular matrix|no such vector|meas\S* failed|\bfailed\b",
                    re.I | re.M)


class SimulationError(Exception):
    pass


class NoSubckt(SimulationError):
    pass


def spice_number(value: float) -> str:
    return f"{value:.6g}"


# --- corners -----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def grid(self) -> tuple[tuple, tuple]:
        """(slews in ns, loads in pF)"""
        if self.name not in GRIDS:
            raise SimulationError(f"corner {self.name} has no grid; simulation.GRIDS has "
                                  f"{', '.join(GRIDS)}")
        return GRIDS[self.name]

    @property
    def lib_name(self) -> str:
        """kslib__tt_025C_1v80, as the kit names its corners"""
        degrees = int(round(self.temp))
        temp = f"n{abs(degrees):02d}C" if degrees < 0 else f"{degrees:03d}C"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"kslib__{self.process}_{temp}_{volts}"


def load_corners(root: Path, names: list[str] | None = None) -> list[Corner]:
    """Corners of the locked limits, picked and ordered by names."""
    path = root / LIMITS
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SimulationError(f"{path}: {e}") from None
    have = {}
    for row in limits.get("corner", []):
        name = row.get("name", "?")
        for key in ("name", "process", "vdd", "temp"):
            if key not in row:
                raise SimulationError(f"{path}: corner {name} has no {key}")
        try:
            vdd, temp = float(row["vdd"]), float(row["temp"])
        except (TypeError, ValueError):
            raise SimulationError(f"{path}: corner {name}: vdd {row['vdd']!r} or temp "
                                  f"{row['temp']!r} is not a number") from None
        if not vdd > 0:
            raise SimulationError(f"{path}: corner {name} has a supply voltage of {vdd:g} V")
        have[name] = Corner(name, row["process"], vdd, temp)
    if not have:
        raise SimulationError(f"{path} names no corner")
    if names is None:
        return list(have.values())
    picked = []
    for name in names:
        if name not in have:
            raise SimulationError(f"unknown corner {name}; {path} has {', '.join(have)}")
        picked.append(have[name])
    return picked


def deck_header(corner: Corner, netlist: Path) -> list[str]:
    """Models, temperature, vdd, the netlist and the solver options."""
    models = tools.pdk_root() / MODELS
    if not models.is_file():
        raise SimulationError(f"{models} does not exist")
    return [f'.lib "{models}" {corner.process}',
            f".temp {spice_number(corner.temp)}",
            f".param vdd={spice_number(corner.vdd)}",
            f'.include "{netlist}"',
            OPTIONS]


# --- netlists ----------------------------------------------------------------------------------

def extract(name: str, root: Path, gds: Path | None = None) -> Path:
    """build/extracted/CELL.spice, made again when missing or older than the GDS."""
    gds = gds or root / "build/cells" / f"{name}.gds"
    if not gds.is_file():
        raise SimulationError(f"{gds} does not exist: run `make gds` first")
    out = root / "build/extracted" / f"{name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)

    # One extraction at a time, as make -j may ask for the same cell at two corners.
    with open(out.parent / f".{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not out.is_file() or out.stat().st_mtime < gds.stat().st_mtime:
            signoff = tools.require("signoff")
            result = subprocess.run([signoff, "extract", "signoff/kslib.toml", name], cwd=root,
                                    capture_output=True, text=True, timeout=TIMEOUT_S)
            if result.returncode != 0 or not out.is_file():
                tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
                raise SimulationError(f"signoff extract signoff/kslib.toml {name} failed: {tail[0]}")
    return out


def subckt(netlist: Path, cell: str) -> tuple[list[str], list[tuple[int, str]]]:
    """The ports of subckt CELL and its body lines with their line numbers, continuations joined."""
    if not netlist.is_file():
        raise SimulationError(f"netlist {netlist} does not exist")
    try:
        lines = spice.logical_lines(netlist.read_text())
    except spice.SpiceError as e:
        raise SimulationError(f"{netlist}: {e}") from None
    ports, body = None, []
    for number, line in lines:
        words = line.split()
        key = words[0].lower()
        if ports is None:
            if key == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = [w for w in words[2:] if "=" not in w]
            continue
        if key == ".ends":
            return ports, body
        body.append((number, line))
    if ports is None:
        raise NoSubckt(f"{netlist} has no subckt {cell}")
    raise SimulationError(f"{netlist}: .subckt {cell} has no .ends")


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    return subckt(netlist, cell)[0]


def inner_nodes(netlist: Path, cell: str) -> list[str]:
    """Nets of subckt CELL that are not ports, in order of first use."""
    ports, body = subckt(netlist, cell)
    nodes: list[str] = []
    for _, line in body:
        words = line.split()
        key = words[0].lower()
        if key[0] == "x":
            model = next((i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise SimulationError(f"{netlist}: cannot read the nodes of {words[0]}")
            terminals = words[1:model]
        elif key[0] in "cr":
            terminals = words[1:3]
        else:
            raise SimulationError(f"{netlist}: cannot read {line!r} in subckt {cell}")
        nodes += [t for t in terminals if t not in ports and t not in nodes]
    return nodes


# --- sessions ----------------------------------------------------------------------------------

def run_ngspice(deck: str, folder: Path, stem: str) -> str:
    """Runs FOLDER/STEM.sp in batch mode and returns its log, kept as STEM.log."""
    ngspice = tools.require("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    deck_path.write_text(deck)
    try:
        result = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path}: ngspice timed out after {TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {result.returncode}; see {log}")
    return text


def read_records(text: str, count: int, keys: list[str], where: str) -> dict[int, dict[str, float]]:
    """Records 0 to count - 1, each with every key a number, and the end line."""
    fatal = FATAL.search(text)
    if fatal:
        line = text[text.rfind("\n", 0, fatal.start()) + 1:text.find("\n", fatal.end())].strip()
        raise SimulationError(f"{where}: ngspice says {line!r}")

    records: dict[int, dict[str, float]] = {}
    ended = None
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match:
            continue
        if match.group(1) == "end":
            ended = match.group(2).strip()
            continue
        k = int(match.group(1))
        if k in records:
            raise SimulationError(f"{where}: record {k} appears twice")
        values = {}
        for item in match.group(2).split():
            name, equals, text_value = item.partition("=")
            if not equals:
                raise SimulationError(f"{where}: record {k}: cannot read {item!r}")
            try:
                value = float(text_value)
            except ValueError:
                raise SimulationError(f"{where}: record {k}: {name} is {text_value!r}, "
                                      "not a number") from None
            if not math.isfinite(value):
                raise SimulationError(f"{where}: record {k}: {name} is {text_value}")
            values[name] = value
        missing = [key for key in keys if key not in values]
        if missing:
            raise SimulationError(f"{where}: record {k} lacks {', '.join(missing)}")
        records[k] = values

    # every record and the end line
    if ended != str(count):
        raise SimulationError(f"{where}: the session stopped early ({len(records)} of {count} "
                              f"records, {'no end line' if ended is None else 'end line ' + ended})")
    absent = [k for k in range(count) if k not in records]
    if absent:
        raise SimulationError(f"{where}: records {absent[:5]} are missing")
    return records


# --- provenance --------------------------------------------------------------------------------

def git_commit(root: Path, files: list[Path]) -> str:
    """The short commit, with '+changes' when any of the files differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        relative = [str(f.relative_to(root)) for f in files if f.is_relative_to(root)]
        changed = subprocess.run(["git", "status", "--porcelain", "--", *relative], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise SimulationError(f"git cannot name the commit: {e}") from None
    return commit + ("+changes" if changed else "")
