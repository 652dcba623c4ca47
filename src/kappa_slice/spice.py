# ------------------------------------------------------------------------------------------
# spice.py   reader for the cells' SPICE schematics
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

DEVICES = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name:  str                         # the instance name without its X: XMN1 -> MN1
    model: str
    d:     str
    g:     str
    s:     str
    b:     str
    w_um:  float
    l_um:  float

    @property
    def kind(self) -> str:
        return DEVICES[self.model]

    @property
    def w_nm(self) -> int:
        return int(round(self.w_um * 1000))

    @property
    def l_nm(self) -> int:
        return int(round(self.l_um * 1000))


@dataclass
class Subckt:
    name:    str
    ports:   list[str]
    devices: list[Device] = field(default_factory=list)
    path:    Path | None = None

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise SpiceError(f"{self.path}: subckt {self.name} has no device {name}")


def _value(text: str, where: str) -> float:
    # um, with an optional u or n
    number = text.lower()
    scale = 1.0
    if number.endswith("u"):
        number = number[:-1]
    elif number.endswith("n"):
        number, scale = number[:-1], 1e-3
    try:
        return float(number) * scale
    except ValueError:
        raise SpiceError(f"{where}: cannot read the value {text!r}") from None


def logical_lines(text: str):
    """Logical lines with their first physical line number; '+' joins."""
    out: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise SpiceError(f"line {n}: continuation with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
        else:
            out.append((n, line.strip()))
    return out


def read(path) -> Subckt:
    # Only what the schematics use: one .subckt, X instances of sky130_fd_pr devices with w= and l=
    # in um, comments and '+' continuations. Anything else is an error naming the line.
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"schematic {path} does not exist")
    subckt: Subckt | None = None
    ended = False
    for n, line in logical_lines(path.read_text()):
        where = f"{path}:{n}"
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if subckt is not None:
                raise SpiceError(f"{where}: a second .subckt; one cell a file")
            if len(words) < 2:
                raise SpiceError(f"{where}: .subckt without a name")
            subckt = Subckt(words[1], words[2:], path=path)
        elif key == ".ends":
            if subckt is None:
                raise SpiceError(f"{where}: .ends before .subckt")
            ended = True
        elif key.startswith("x"):
            if subckt is None or ended:
                raise SpiceError(f"{where}: an instance outside the .subckt")
            params = {}
            positional = []
            for w in words[1:]:
                if "=" in w:
                    k, v = w.split("=", 1)
                    params[k.lower()] = v
                else:
                    positional.append(w)
            if len(positional) != 5:
                raise SpiceError(f"{where}: expected 4 nodes and a model, read {positional}")
            d, g, s, b, model = positional
            if model not in DEVICES:
                raise SpiceError(f"{where}: model {model} is not one of {', '.join(DEVICES)}")
            for k in ("w", "l"):
                if k not in params:
                    raise SpiceError(f"{where}: {words[0]} has no {k}=")
            subckt.devices.append(Device(words[0][1:], model, d, g, s, b,
                                      _value(params["w"], where), _value(params["l"], where)))
        elif key.startswith("."):
            raise SpiceError(f"{where}: {words[0]} is not read here")
        else:
            raise SpiceError(f"{where}: cannot read {line!r}")
    if subckt is None:
        raise SpiceError(f"{path}: no .subckt")
    if not ended:
        raise SpiceError(f"{path}: .subckt {subckt.name} has no .ends")
    return subckt
