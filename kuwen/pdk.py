"""Where the kit lives, which model library a bench loads, and which corners exist.

The combined library (libs.tech/combined) loads about 3x faster than libs.tech/ngspice and is the
default.  Set KUWEN_MODELS=ngspice (or pass models="ngspice") to run any bench on the other one:
their resistor and MiM models differ, so anything with R or C is cross-checked on both.
"""
import os
import re
import shutil
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
# Resistor/capacitor corners, named for what they do, and the kit section that carries each (with tt
# MOS): the kit's ll/hh/hl/lh load continuous/parameters_res_{low,high}.spice and
# parameters_cap_{low,high}.spice (res_xhigh_po sheet 2000 -+ 300 ohm/sq: -15/+15 %; the MiM area
# term and width bias with them) and the matching rescap/ models. `nom` is the five MOS sections' own.
RC_CORNERS = {"rlcl": "ll", "rhch": "hh", "rhcl": "hl", "rlch": "lh"}
# Monte Carlo sections: the kit's `mc` draws process (MC_PR_SWITCH=1) and no mismatch; `mc_mm` is
# that section with the mismatch switch on too (MC_MM_SWITCH=1, as every _mm section sets it):
# process and mismatch. In one deck the process parameters are drawn once (one die), the mismatch
# once per device.
MC_SECTIONS = ("mc", "mc_mm")
MODEL_LIBS = ("combined", "ngspice")
TOOLS = ("ngspice", "magic", "netgen", "klayout")


class SetupError(RuntimeError):
    """A missing tool, kit or bad argument; the message says what to do."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    p = Path(root) / "sky130A"
    if not (p / "libs.tech").is_dir():
        raise SetupError(f"PDK_ROOT={root} has no sky130A/libs.tech: install the sky130A kit there")
    return p


def model_lib(models: str | None = None) -> Path:
    models = models or os.environ.get("KUWEN_MODELS", "combined")
    if models not in MODEL_LIBS:
        raise SetupError(f"unknown model library {models!r}; choose one of {MODEL_LIBS}")
    lib = pdk_root() / "libs.tech" / models / "sky130.lib.spice"
    if not lib.is_file():
        raise SetupError(f"model library not found: {lib}")
    return lib


def check_corner(corner: str) -> str:
    base = corner[:-3] if corner.endswith("_mm") else corner
    if base not in CORNERS and corner not in MC_SECTIONS:
        raise SetupError(f"unknown corner {corner!r}; choose one of {CORNERS} (optionally with _mm) "
                         f"or {MC_SECTIONS}")
    return corner


def check_rc(rc: str | None) -> str | None:
    if rc not in (None, "nom") and rc not in RC_CORNERS:
        raise SetupError(f"unknown resistor/capacitor corner {rc!r}; choose one of "
                         f"{('nom',) + tuple(RC_CORNERS)}")
    return None if rc == "nom" else rc


def lib_line(corner: str = "tt", models: str | None = None) -> str:
    """The .lib line of a bench; the corner section sets process (and mismatch with _mm)."""
    check_corner(corner)
    if corner == "mc_mm":
        raise SetupError("mc_mm is not a kit section: use lib_lines()")
    return f".lib {model_lib(models)} {corner}"


def kit_sections(models: str | None = None) -> dict:
    """{section name: [its lines]} of the kit's model library, read where it lies; relative
    .include paths made absolute (they are relative to the library's folder)."""
    lib = model_lib(models)
    out, cur = {}, None
    for raw in lib.read_text().splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".lib "):
            cur = line.split()[1]
            out[cur] = []
        elif low.startswith(".endl"):
            cur = None
        elif cur is not None and line and not line.startswith("*"):
            m = re.match(r'(?i)\.include\s+"?([^"\s]+)"?', line)
            if m and not m.group(1).startswith("/"):
                line = f'.include "{lib.parent / m.group(1)}"'
            out[cur].append(line)
    return out


def lib_lines(corner: str = "tt", rc: str | None = None, models: str | None = None) -> list:
    """The model lines of a bench at a MOS corner section (with _mm: and mismatch) and a
    resistor/capacitor corner. Nominal R/C: the kit's own `.lib` line. Otherwise the MOS section's
    lines with its nominal R/C lines replaced by those of the kit section that carries the R/C
    corner: the lines in which `tt` and that section differ (the res/cap parameter files and the
    rescap models), read from the kit's library, so `tt` with `rlcl` is the kit's `ll` exactly."""
    check_corner(corner)
    rc = check_rc(rc)
    if rc is None and corner != "mc_mm":
        return [lib_line(corner, models)]
    secs = kit_sections(models)
    if corner == "mc_mm":
        if rc is not None:
            raise SetupError("the process Monte Carlo draws R and C itself: no R/C corner with mc_mm")
        body = secs["mc"]
        sw = [i for i, l in enumerate(body) if re.match(r"(?i)\.param\s+mc_mm_switch\s*=\s*0\s*$", l)]
        if len(sw) != 1:
            raise SetupError(f"the kit's mc section in {model_lib(models)} sets no mc_mm_switch=0")
        return [f"* the kit's mc section (process), mismatch switched on: {model_lib(models)}"] + \
            body[:sw[0]] + [".param MC_MM_SWITCH=1"] + body[sw[0] + 1:]
    if corner in MC_SECTIONS:
        raise SetupError("the process Monte Carlo draws R and C itself: no R/C corner with mc")
    kit_rc = RC_CORNERS[rc]
    nominal, moved = secs["tt"], secs[kit_rc]
    out_lines = [l for l in nominal if l not in moved]
    in_lines = [l for l in moved if l not in nominal]
    body = secs[corner]
    if not out_lines or len(out_lines) != len(in_lines) or any(l not in body for l in out_lines):
        raise SetupError(f"cannot combine {corner} with {kit_rc}: the library {model_lib(models)} "
                         "does not set R/C in the lines where tt and that section differ")
    swap = dict(zip(out_lines, in_lines))
    return [f"* {corner} MOS with the R/C of the kit's {kit_rc} section ({rc}): {model_lib(models)}"] + \
        [swap.get(l, l) for l in body]


def check_tools(tools=TOOLS) -> None:
    missing = [t for t in tools if shutil.which(t) is None]
    if missing:
        raise SetupError("missing tools on PATH: " + ", ".join(missing)
                         + " (the flow expects ngspice 45, Magic, Netgen and KLayout)")
    pdk_root()


if __name__ == "__main__":
    import sys
    try:
        check_tools()
    except SetupError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
    print(f"tools ok; kit at {pdk_root()}; models {model_lib()}")
