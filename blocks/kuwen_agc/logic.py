"""The logic checks of kuwen_agc, run where the tools lie: Verilator lint, Yosys synthesis
(read_slang) with no latch, the Verilator testbench, the SymbiYosys proofs. Each returns
(ok, text); tests/test_agc.py and `make -C blocks/kuwen_agc logic` call them.

  python -m blocks.kuwen_agc.logic [lint|synth|tb|formal ...]
"""
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kuwen import BUILD

HERE = Path(__file__).parent
RTL = HERE / "rtl"
SOURCES = (RTL / "kuwen_agc.v",)
WORK = BUILD / "agc"
CODE_WIDTHS = (5, 6)               # today's stage and the 0-30 dB stage of issue 14


def _run(cmd, cwd, timeout=900):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    return p.returncode, p.stdout + p.stderr


def lint(code_w=5):
    rc, out = _run(["verilator", "--lint-only", "-Wall", f"-GCODE_W={code_w}", f"-I{RTL}",
                    *map(str, SOURCES)], RTL)
    return rc == 0, out


def synth(code_w=5):
    """Generic synthesis; the netlist must hold no latch (select -assert-none fails otherwise)."""
    script = (f"read_slang -G CODE_W={code_w} -I {RTL} {' '.join(map(str, SOURCES))}; "
              "synth -top kuwen_agc; select -assert-none t:$dlatch t:$_DLATCH_* t:$_DLATCHSR_* t:$sr; "
              "stat")
    rc, out = _run(["yosys", "-q", "-p", script, "-l", "/dev/stdout"], RTL)
    return rc == 0 and "$_DFF" in out, out


def testbench(code_w=5):
    wd = WORK / f"tb{code_w}"
    shutil.rmtree(wd, ignore_errors=True)
    wd.mkdir(parents=True)
    rc, out = _run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    f"-GCODE_W={code_w}", f"-I{RTL}", "--top-module", "tb_kuwen_agc", "--Mdir", str(wd),
                    "-o", "tb", str(HERE / "tb" / "tb_kuwen_agc.sv"), *map(str, SOURCES)], wd)
    if rc:
        return False, out
    rc, out = _run([str(wd / "tb")], wd)
    return rc == 0 and f"PASS tb_kuwen_agc CODE_W={code_w}" in out, out


def formal(task):
    wd = WORK / "formal"
    wd.mkdir(parents=True, exist_ok=True)
    rc, out = _run(["sby", "-f", "-d", str(wd / task), str(HERE / "formal" / "kuwen_agc.sby"), task],
                   HERE / "formal")
    return rc == 0 and "DONE (PASS" in out, out


FORMAL_TASKS = ("agc5", "agc6", "wake5")


def main(argv=None):
    what = (argv if argv is not None else sys.argv[1:]) or ["lint", "synth", "tb", "formal"]
    jobs = []
    for w in what:
        if w == "lint":
            jobs += [(f"lint CODE_W={c}", lint, c) for c in CODE_WIDTHS]
        elif w == "synth":
            jobs += [(f"synth CODE_W={c}", synth, c) for c in CODE_WIDTHS]
        elif w == "tb":
            jobs += [(f"testbench CODE_W={c}", testbench, c) for c in CODE_WIDTHS]
        elif w == "formal":
            jobs += [(f"proof {t}", formal, t) for t in FORMAL_TASKS]
        else:
            print(f"error: unknown check {w!r}", file=sys.stderr)
            return 2
    import os
    with ThreadPoolExecutor(int(os.environ.get("KUWEN_JOBS", "2"))) as ex:
        res = list(ex.map(lambda j: (j[0], *j[1](j[2])), jobs))
    bad = 0
    for name, ok, out in res:
        print(f"{'pass' if ok else 'FAIL'}  {name}")
        if not ok:
            bad += 1
            print(out[-3000:])
        else:
            for line in out.splitlines():
                if line.startswith(("settling:", "random bits", "noise alone", "PASS")):
                    print("      " + line)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
