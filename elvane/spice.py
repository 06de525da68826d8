"""ngspice runs on the IHP SG13G2 models, one corner and one folder per run."""

import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from elvane import cores
from elvane import kit as pdk

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("typ", "wcs", "bcs")
ROOT = Path(__file__).resolve().parents[1]


class SpiceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    process: str = "tt"
    vdd: float = 1.2
    temp: float = 27.0
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise SpiceError(f"unknown process {self.process!r}, expected one of {', '.join(PROCESSES)}")
        for part in ("res", "cap", "hbt"):
            if getattr(self, part) not in PASSIVES:
                raise SpiceError(f"unknown {part} corner {getattr(self, part)!r}, expected one of {', '.join(PASSIVES)}")
        for part in ("vdd", "temp"):
            value = getattr(self, part)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiceError(f"corner {part} must be a finite number, not {value!r}")

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res}, cap {self.cap}, hbt {self.hbt}"


CORNERS = {
    "typ_1p20V_27C": Corner("tt", 1.2, 27, "typ", "typ"),
    "slow_1p08V_125C": Corner("ss", 1.08, 125, "wcs", "wcs"),
    "fast_1p32V_m40C": Corner("ff", 1.32, -40, "bcs", "bcs"),
}


def corner(name, **changes):
    """A named corner of the architecture, with vdd or temp changed if asked."""
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}")
    return dataclasses.replace(CORNERS[name], **changes)


def kit_folder():
    try:
        return pdk.kit_path("libs.tech/ngspice", KIT)
    except pdk.KitError as error:
        raise SpiceError(str(error)) from None


def model_lines(corner):
    """The .lib lines that load the kit's models at this corner."""
    folder = kit_folder() / "models"
    sections = [
        ("cornerMOSlv.lib", f"mos_{corner.process}"),
        ("cornerMOShv.lib", f"mos_{corner.process}"),
        ("cornerRES.lib", f"res_{corner.res}"),
        ("cornerCAP.lib", f"cap_{corner.cap}"),
        ("cornerHBT.lib", f"hbt_{corner.hbt}"),
        ("cornerDIO.lib", f"dio_{corner.process}"),
    ]
    lines = []
    for name, section in sections:
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"the kit has no model library {path}")
        if not re.search(rf"(?im)^\.lib\s+{section}\s*$", path.read_text(errors="replace")):
            raise SpiceError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    bondpad = folder / "sg13g2_bondpad.lib"
    if not bondpad.is_file():
        raise SpiceError(f"the kit has no model library {bondpad}")
    return lines + [f".include {bondpad}"]


# Deck preparation

KIT_MODELS = re.compile(r"/libs\.tech/|(^|/)corner\w+\.lib$|(^|/)(diodes|sg13g2_\w+)\.lib$")
INCLUDE = re.compile(r"""(?i)^\s*\.(inc\w*|lib)\s+['"]?([^'"\s]+)""")
SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")


def deck_body(text, folder=None):
    """The deck less its title and .end, with $ROOT and relative includes resolved, and no kit models of its own."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
    lines = text.split("\n")
    if lines and not lines[0].lstrip().startswith("."):
        lines = lines[1:]
    kept = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        match = INCLUDE.match(line)
        if match:
            path = os.path.expandvars(match[2])
            if KIT_MODELS.search(path):
                continue
            if match[1].lower() == "lib":
                raise SpiceError(f"the deck loads its own library ({line.strip()}); the corner's models are loaded for it")
            if not Path(path).is_absolute():
                base = folder if folder and Path(folder, path).exists() else ROOT
                line = f'.include "{Path(base, path).resolve()}"'
        kept.append(line)
    return "\n".join(kept)


def netlists_of(netlist):
    """One netlist or a list of them, as a list of paths. Two that define the same cell are refused."""
    paths = [Path(netlist)] if isinstance(netlist, (str, os.PathLike)) else [Path(path) for path in netlist]
    if not paths:
        raise SpiceError("no netlist given")
    if len({path.resolve() for path in paths}) != len(paths):
        raise SpiceError("a netlist is given twice")
    owner = {}
    for path in paths:
        if not path.is_file():
            raise SpiceError(f"no netlist at {path}")
        for name in map(str.lower, SUBCKT.findall(path.read_text(errors="replace"))):
            if owner.setdefault(name, path) != path:
                raise SpiceError(f"{name} is defined in both {owner[name]} and {path}")
    return paths


def prepare(deck, netlist, corner, folder, params=None):
    """Write the run folder: the start-up file and the deck with models, temperature and vdd. Returns the deck's path.

    netlist is one path or a list of paths, each included once.
    """
    if not isinstance(corner, Corner):
        raise SpiceError(f"not a corner: {corner!r}")
    if isinstance(deck, os.PathLike):
        deck_path = Path(deck)
        if not deck_path.is_file():
            raise SpiceError(f"no deck at {deck_path}")
        body = deck_body(deck_path.read_text(errors="replace"), deck_path.resolve().parent)
    else:
        body = deck_body(str(deck))
    netlists = netlists_of(netlist)

    # A cell that the deck defines as well could be simulated in place of the netlist's
    held = {name.lower() for path in netlists for name in SUBCKT.findall(path.read_text(errors="replace"))}
    if shared := set(map(str.lower, SUBCKT.findall(body))) & held:
        raise SpiceError(f"the deck defines {', '.join(sorted(shared))}, which the netlist holds")

    # Start-up file
    init = kit_folder() / ".spiceinit"
    if not init.is_file():
        raise SpiceError(f"the kit has no {init}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init.read_text().rstrip("\n") + "\nset num_threads=1\n")

    # The corner's vdd comes after the deck, so that it overrides a default the deck may hold
    lines = [f"* run at {corner}", *model_lines(corner), ".option seed=1", f".temp {corner.temp!r}"]
    lines += [f'.include "{path.resolve()}"' for path in netlists]
    lines += [body, f".param vdd={corner.vdd!r}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    path = folder / "run.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    return path


# Output

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
ERROR = re.compile(
    r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|"
    r"no such vector|is not available|can't evaluate|could not find|unable to open|unknown subckt|undefined parameter|"
    r"too (few|many) parameters|is not a valid .* line")


def errors_of(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line)]


def figures_of(text):
    """{name: value} of every 'name = number' line. A line of that form with no number raises, as does a name printed twice."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        # ngspice prints a real value in a complex plot with a zero imaginary part
        value = re.fullmatch(rf"({NUMBER})(?:,\s*[-+]?0(?:\.0*)?(?:e[-+]?\d+)?)?", match[2], re.I)
        if not value:
            raise SpiceError(f"figure {match[1]} is not a number: {line.strip()}")
        name = match[1].lower()
        if name in found:
            raise SpiceError(f"figure {name} is printed twice")
        found[name] = float(value[1])
    return found


def temperatures_of(text):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]


def run(deck, netlist, corner, folder, figures=(), params=None, program="ngspice"):
    """Run a deck (a path, or its text as a str) on one netlist or a list of them at a corner, in its own folder.
    Returns {figure: value}."""
    if isinstance(figures, str):
        figures = (figures,)
    executable = shutil.which(program)
    if not executable:
        raise SpiceError(f"{program} is not on the PATH")
    path = prepare(deck, netlist, corner, folder, params)
    environment = os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(path.parent)}
    with cores.slot() as held:
        done = subprocess.run([executable, "-b", path.name], cwd=path.parent, env=environment, capture_output=True, text=True,
                              errors="replace", pass_fds=(held,))
    (path.parent / "run.log").write_text(done.stdout)
    (path.parent / "run.err").write_text(done.stderr)

    where = f"see {path.parent}"
    found = errors_of(done.stdout + "\n" + done.stderr)
    if done.returncode != 0:
        cause = f" ({found[0]})" if found else ""
        raise SpiceError(f"ngspice exited with {done.returncode}{cause}; {where}")
    if found:
        raise SpiceError(f"ngspice: {found[0]}; {where}")
    temperatures = temperatures_of(done.stdout)
    if not temperatures:
        raise SpiceError(f"the deck ran no analysis; {where}")
    if other := [value for value in temperatures if abs(value - corner.temp) > 1e-3]:
        raise SpiceError(f"the deck ran at {other[0]:g} C, not the corner's {corner.temp:g} C; {where}")
    values = figures_of(done.stdout)
    if missing := [name for name in figures if name.lower() not in values]:
        raise SpiceError(f"no figure {', '.join(missing)} in the output; {where}")
    return values
