#!/usr/bin/env python3
"""nf_ctrl's Icarus benches on the RTL and on the Yosys gate netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

VECTORS = 512

# the reset test checks once at the reset levels and once for every vector
RESET_CHECKS = VECTORS + 1

BENCH = ("benches/nf_ctrl_tb.sv", "nf_ctrl_tb")

GATE_NETLIST = Path("build/ctrl/nf_ctrl.v")

# Icarus reports each conditional edge path in the kit's cell models as unsupported. Those
# paths only carry the specify blocks' zero delays, which Icarus drops without -gspecify, so
# these lines are let through and any other compiler message fails the run.
KIT_SPECIFY_SORRY = re.compile(r"sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path "
                               r"is not supported\.$")


class LogicError(Exception):
    pass


def summary(text, pattern, what):
    """The two counts of a bench's one closing line."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise LogicError(f"{what} did not reach its end")
    return tuple(int(value) for value in found[0])


def read_decode(text):
    """Mismatch count from the bench's decode lines."""
    vectors, mismatches = summary(text, r"^decode_done vectors=(\d+) mismatches=(\d+)$", "decode bench")
    if vectors != VECTORS:
        raise LogicError(f"decode bench checked {vectors} vectors, not {VECTORS}")
    listed = len(re.findall(r"^mismatch ", text, re.M))
    if listed != mismatches:
        raise LogicError(f"decode bench counted {mismatches} mismatches but listed {listed}")
    return mismatches


def read_reset(text):
    """Unknown output bits from the bench's reset lines."""
    checks, unknown = summary(text, r"^reset_done checks=(\d+) unknown=(\d+)$", "reset test")
    if checks != RESET_CHECKS:
        raise LogicError(f"reset test made {checks} checks, not {RESET_CHECKS}")
    listed = len(re.findall(r"^unknown ", text, re.M))
    if (unknown == 0) != (listed == 0):
        raise LogicError(f"reset test counted {unknown} unknown bits but listed {listed} checks")
    return unknown


READERS = {"decode": read_decode, "reset": read_reset}


def compiler_messages(stderr):
    """Compiler lines that are not the kit models' known specify notices."""
    return [line for line in stderr.splitlines() if line.strip() and not KIT_SPECIFY_SORRY.search(line)]


def views():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    models = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    sources = {
        "rtl": [Path("rtl/nf_ctrl.sv")],
        "gates": [GATE_NETLIST, models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"],
    }
    for files in sources.values():
        for path in files:
            if not path.is_file():
                hint = " (make ctrl writes it)" if path == GATE_NETLIST else ""
                raise LogicError(f"{path} is missing{hint}")
    return sources


def simulate(view, sources, folder):
    bench, top = BENCH
    image = folder / f"{view}.vvp"
    log = folder / f"{view}.log"

    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), bench] + [str(s) for s in sources],
                              capture_output=True, text=True)
    (folder / f"{view}.compile.log").write_text(compiled.stdout + compiled.stderr)
    messages = compiler_messages(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or messages:
        raise LogicError(f"iverilog failed on the {view} view:\n" + "\n".join(messages))

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp stopped with code {run.returncode} on the {view} view")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    totals = {"decode": 0, "reset": 0}
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} is not installed")
        for view, sources in views().items():
            text = simulate(view, sources, folder)
            for line in text.splitlines():
                if line.startswith(("mismatch ", "unknown ")):
                    print(f"{view}: {line}")
            for check, reader in READERS.items():
                count = reader(text)
                totals[check] += count
                print(f"{view} {check}: {count} {'mismatches' if check == 'decode' else 'unknown bits'}")
    except LogicError as error:
        sys.exit(f"logic: {error}")

    # Both views summed
    print(f"failures = {totals['decode']}")
    print(f"reset_unknown = {totals['reset']}")


if __name__ == "__main__":
    main()
