# ----------------------------------------------------------------------------
# spice.py: batch ngspice runs
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

from . import pdk

# ngspice output lines that void a run, matched case-insensitively
ERROR_PATTERNS = (
    r"\berror\b",
    r"\bfatal\b",
    r"singular matrix",
    r"timestep too small",
    r"no such vector",
    r"simulation\(s\) aborted",
    r"could not find a valid modelname",
    r"unknown subckt",
    r"\bfailed\b",
    r"\bwarning\b",
    r"\bignored\b",
    r"no such command",
    r"can't find model",
)
_ERROR_RE = re.compile("|".join(ERROR_PATTERNS), re.IGNORECASE)
_GMIN_FAILED_RE    = re.compile(r"^\s*warning: dynamic gmin stepping failed\s*$", re.IGNORECASE)
_STEPPING_DONE_RE  = re.compile(r"^\s*note: (true gmin|source) stepping completed\s*$", re.IGNORECASE)
_FIGURE_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")

PASSIVE_CORNERS = ("typ", "low", "high")


class SpiceError(RuntimeError):
    """ngspice could not run, or its run is void."""


# ---- model header ----------------------------------------------------------

def section_lines(library: Path, section: str, _calls: tuple = ()) -> list[str]:
    """Cards of one section of a model library, with whole paths, nested sections written out."""
    if (library, section) in _calls:
        raise SpiceError(f"section {section} of {library} calls itself")
    if not library.is_file():
        raise SpiceError(f"model library missing: {library}")
    text = library.read_text().splitlines()
    opening = [i for i, line in enumerate(text) if line.split()[:2] == [".lib", section]]
    if not opening:
        raise SpiceError(f"section {section!r} is not in {library}")
    if len(opening) > 1:
        raise SpiceError(f"section {section!r} opens {len(opening)} times in {library}")

    cards = []
    for line in text[opening[0] + 1:]:
        words = [word.strip("\"'") for word in line.split()]
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".endl":
            return cards
        if keyword == ".lib" and len(words) == 3:
            cards += section_lines(library.parent / words[1], words[2], _calls + ((library, section),))
        elif keyword in (".include", ".inc") and len(words) == 2:
            path = library.parent / words[1]
            if not path.is_file():
                raise SpiceError(f"model file missing: {path} (section {section} of {library})")
            cards.append(f".include {path}")
        elif keyword in (".param", ".option", ".options"):
            cards.append(line.strip())
        else:
            raise SpiceError(f"section {section} of {library}: unread line {line.strip()!r}")
    raise SpiceError(f"section {section} of {library} has no .endl")


def header(section: str = "tt", temp_c: float = 27.0, res: str = "typ", cap: str = "typ") -> str:
    """Model and temperature lines for a deck: the combined library's section as its cards."""
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVE_CORNERS:
            raise SpiceError(f"{name} {value!r} is not one of {', '.join(PASSIVE_CORNERS)}")
    if res != cap:
        raise SpiceError(f"res {res!r} and cap {cap!r} differ: the PDK moves them together")

    library = pdk.model_lib()
    text = "\n".join(section_lines(library, section))

    # The PDK pairs its passive corners with typical transistors only, so the
    # parameter and legacy files of a process section are swapped here.
    if res != "typ":
        if "res_nom" not in text or "cap_nom" not in text:
            raise SpiceError(f"section {section} of {library} has no nominal res and cap to swap")
        text = (text.replace("res_nom", f"res_{res}")
                    .replace("cap_nom", f"cap_{cap}")
                    .replace("res_typical__cap_typical", f"res_{res}__cap_{cap}"))
        for line in text.splitlines():
            path = Path(line.split()[1]) if line.startswith(".include ") else None
            if path and not path.is_file():
                raise SpiceError(f"model file missing: {path} (section {section}, res and cap {res})")

    return f"{text}\n.temp {temp_c}\n"


# ---- run -------------------------------------------------------------------

def spiceinit(seed: int) -> str:
    """The .spiceinit of every run: the PDK's settings, one thread, a fixed seed."""
    return (
        "set ngbehavior=hsa\n"
        "set ng_nomodcheck\n"
        "set num_threads=1\n"
        f"set rndseed={int(seed)}\n"
    )


def seeded(deck: str, seed: int) -> str:
    """The deck with `.option seed=N` after its title line."""
    # The PDK's mismatch (agauss in .param lines) is drawn from this option's
    # seed; rndseed in .spiceinit does not reach it.
    title, _, rest = deck.partition("\n")
    return f"{title}\n.option seed={int(seed)}\n{rest}"


def parse_figures(text: str) -> dict[str, float]:
    """The `name = number` lines of ngspice output; a name printed twice keeps its last value."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = _FIGURE_RE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"figure {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"figure {name} is not finite: {line.strip()!r}")
        figures[name.lower()] = value
    return figures


def errors_in(text: str, allow_warnings: tuple[str, ...] = ()) -> list[str]:
    """Lines of ngspice output that void a run, less those matching `allow_warnings`."""
    allowed = [re.compile(pattern, re.IGNORECASE) for pattern in allow_warnings]
    lines = text.splitlines()
    bad = []
    for number, line in enumerate(lines):
        if not _ERROR_RE.search(line) or any(a.search(line) for a in allowed):
            continue
        # a failed gmin method that a later method completed leaves a converged operating point
        if _GMIN_FAILED_RE.search(line) and any(_STEPPING_DONE_RE.search(later) for later in lines[number + 1:]):
            continue
        bad.append(line.strip())
    return bad


def run(deck: str, run_dir: Path | str, *, expect: list[str] | tuple[str, ...] = (),
        seed: int = 1, ngspice: str = "ngspice",
        allow_warnings: tuple[str, ...] = ()) -> dict[str, float]:
    """Run `deck` in `run_dir`, emptied first; the printed figures, names in lower case."""
    executable = shutil.which(ngspice)
    if executable is None:
        raise SpiceError(f"{ngspice} is not on PATH")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text(spiceinit(seed))
    (run_dir / "deck.sp").write_text(seeded(deck, seed))

    proc = subprocess.run([executable, "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True)
    out = proc.stdout + "\n" + proc.stderr
    (run_dir / "ngspice.log").write_text(out)

    # void runs
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode} in {run_dir}: {errors_in(out)[:3]}")
    bad = errors_in(out, allow_warnings)
    if bad:
        raise SpiceError(f"ngspice run in {run_dir} is void: {bad[:3]}")
    figures = parse_figures(proc.stdout)
    missing = [name for name in expect if name.lower() not in figures]
    if missing:
        raise SpiceError(f"ngspice run in {run_dir} printed no {', '.join(missing)}")
    return figures
