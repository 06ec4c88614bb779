"""What the blocks' Verilog-A models share: the source written from its template with the fitted
parameters as defaults, one model card per case, compilation with OpenVAF (build output, never
committed), and a subcircuit of the block's name made of the model, for the block's own benches
(the OSDI library loaded by `pre_osdi` before ngspice parses the deck)."""
import subprocess
from pathlib import Path

from kuwen import pdk, write_atomic


def write_sources(template: Path, va: Path, cards: Path, module: str, fits: dict, typical: str,
                  source: str, order, doc: dict, pins: str, generator: str) -> list:
    """The Verilog-A source (defaults: the typical case's fit) and the model cards of every case."""
    p = fits[typical]
    lines = [f"  parameter real {k} = {p[k]:.6g};{' ' * max(1, 12 - len(f'{p[k]:.6g}'))}// {doc[k]}" for k in order]
    text = template.read_text().replace("@PARAMS@", "\n".join(lines)).replace("@CASE@", typical) \
        .replace("@RESULTS@", f"{source}.json")
    head = [f"* {module} model cards, one per case, fitted by `make views` ({generator}) to "
            f"build/results/{source}.json",
            f"* use: N1 {pins} {module}_<case>   (after pre_osdi {module}.osdi)"]
    body = [card(f"{module}_{k}", module, fits[k], order) for k in sorted(fits)]
    return [write_atomic(va, text), write_atomic(cards, "\n".join(head + body) + "\n")]


def card(name: str, module: str, p: dict, order) -> str:
    return f".model {name} {module} " + " ".join(f"{k}={p[k]:.6g}" for k in order)


def compile_osdi(va: Path, out_dir: Path) -> Path:
    pdk.check_tools(("openvaf",))
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{va.stem}.osdi"
    p = subprocess.run(["openvaf", str(va), "-o", str(out)], capture_output=True, text=True, timeout=300)
    if p.returncode or not out.is_file():
        raise RuntimeError(f"openvaf failed on {va}:\n{p.stdout}{p.stderr}")
    return out


def model_netlist(cell: str, pins: str, card_name: str, osdi: Path, cards: Path, out_dir: Path) -> Path:
    text = "\n".join([
        f"* {cell} as its Verilog-A model ({card_name}); written by kuwen/views/veriloga.py",
        ".control", f"pre_osdi {osdi.resolve()}", ".endc", f".include {cards.resolve()}",
        f".subckt {cell} {pins}", f"N1 {pins} {card_name}", f".ends {cell}", ""])
    return write_atomic(out_dir / f"{card_name}.spice", text)
