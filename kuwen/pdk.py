"""Where the kit lives, which model library a bench loads, and which corners exist.

The combined library (libs.tech/combined) loads about 3x faster than libs.tech/ngspice and is the
default.  Set KUWEN_MODELS=ngspice (or pass models="ngspice") to run any bench on the other one:
their resistor and MiM models differ, so anything with R or C is cross-checked on both.
"""
import os
import shutil
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs")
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
    if base not in CORNERS:
        raise SetupError(f"unknown corner {corner!r}; choose one of {CORNERS} (optionally with _mm)")
    return corner


def lib_line(corner: str = "tt", models: str | None = None) -> str:
    """The .lib line of a bench; the corner section sets process (and mismatch with _mm)."""
    check_corner(corner)
    return f".lib {model_lib(models)} {corner}"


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
