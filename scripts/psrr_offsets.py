"""Share of the psrr output ripple from each device's threshold offset, outside CI.

Takes the psrr deck that `signoff sim ... psrr --corner C --samples 0` wrote, sets the mode
pins, puts a 1 mV delvto on one device at a time, and weights each device's differential
output ripple by its Pelgrom sigma from the kit's mismatch library.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from collections import defaultdict

# sigma of delvto in the kit's sg13g2_moslv_mismatch.lib, V um
AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}

OFFSET = 1e-3
CHUNK = 25
TOPS = ("xfilt", "xtap", "xtapl")

# mode and mid pins as the psrr bench sets them
MODES = {"high": (1, 0), "middle": (0, 1), "low": (0, 0)}

# a device's role from its gate net in the leaf cell
ROLES = {"part": "partial shunt", "part_b": "partial shunt", "hi": "shunt", "hi_b": "shunt",
         "vbp": "tail", "vbn": "tail", "vddim": "gate capacitor", "vddcm": "gate capacitor",
         "vddbm": "gate capacitor"}


def subckts(text):
    cells, name = {}, None
    for line in join_continuations(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif key == ".ends":
            name = None
        elif name and key.startswith("x"):
            cells[name].append(words)
    return cells


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif not raw.startswith("*"):
            lines.append(raw)
    return lines


def params(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def metres(value):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}
    value = value.lower()
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value)


def role(cell, gate):
    if cell == "nf_cap":
        return "array"
    return ROLES.get(gate, "signal")


def devices(cells, cell, path):
    """One finger of each group of parallel fingers, with the group's size. The fingers of a
    group share their nets and operating point, so one offset run stands for all of them."""
    groups = {}
    for words in cells.get(cell, []):
        model = [w for w in words[1:] if "=" not in w][-1].lower()
        here = path + [words[0].lower()]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            p = params(words)
            drain, gate, source, bulk = (word.lower() for word in words[1:5])
            key = (model, gate, frozenset((drain, source)), bulk, p["w"], p["l"])
            if key in groups:
                groups[key][-1] += 1
                continue
            kind = model[-4:]
            area = metres(p["w"]) * metres(p["l"]) * 1e12
            groups[key] = [".".join(here), kind, AVT[kind] / math.sqrt(area), role(cell, gate), 1]
        elif model in cells:
            yield from devices(cells, model, here)
    for found in groups.values():
        yield tuple(found)


def control(paths, kinds, pins):
    lines = [".control"] + [f"alter {source} dc = {level}" for source, level in pins]
    lines += ["ac lin 1 10e6 10e6", "let base = v(outp) - v(outn)"]
    for path in paths:
        inst = f"@n.{path}.nsg13_lv_{kinds[path][0]}[delvto]"
        lines += [f"alter {inst} = {OFFSET}", "ac lin 1 10e6 10e6",
                  "let d = (v(outp) - v(outn)) - ac1.base",
                  "let r = abs(v(vdd))", "let m = abs(d)",
                  f"echo \"sens {path} $&r $&m\"",
                  f"alter {inst} = 0"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder with run.sp and cells.spice of a psrr run")
    parser.add_argument("--spiceinit", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--mode", choices=MODES, default="high")
    args = parser.parse_args()

    deck = open(os.path.join(args.run, "run.sp")).read()
    supply = float(re.search(r"^\.param vdd=(\S+)", deck, re.M).group(1))
    pins = [(source, level * supply) for source, level in zip(("vmode", "vmid"), MODES[args.mode])]
    cells = subckts(deck + open(os.path.join(args.run, "cells.spice")).read())
    top = [w for w in (l.split() for l in join_continuations(deck)) if w and w[0].lower() == "xdut"][0]
    dut = [w for w in top[1:] if "=" not in w][-1].lower()

    found = []
    for words in cells[dut]:
        if words[0].lower() in TOPS:
            model = words[-1].lower()
            found += list(devices(cells, model, ["xdut", words[0].lower()]))
    # nf_cap's switches are off at code 0, and so are the main shunts outside high mode
    found = [d for d in found if d[3] != "array" and (args.mode == "high" or d[3] != "shunt")]
    kinds = {path: (kind, sigma) for path, kind, sigma, _, _ in found}
    roles = {path: device_role for path, _, _, device_role, _ in found}
    counts = {path: count for path, _, _, _, count in found}

    tagged = [path for path, _, _, _, _ in found]
    sens = {}
    work = os.path.abspath(os.path.join("build", "psrr_offsets"))
    os.makedirs(work, exist_ok=True)
    subprocess.run(["cp", args.spiceinit, os.path.join(work, ".spiceinit")], check=True)
    head, tail = deck.split(".control", 1)
    tail = tail.split(".endc", 1)[1]
    cells_text = open(os.path.join(args.run, "cells.spice")).read()
    open(os.path.join(work, "cells.spice"), "w").write(cells_text)
    names = []
    for start in range(0, len(tagged), CHUNK):
        name = f"chunk{start // CHUNK}.sp"
        open(os.path.join(work, name), "w").write(head + control(tagged[start:start + CHUNK], kinds, pins) + tail)
        names.append(name)
    with ThreadPoolExecutor(args.jobs) as pool:
        outputs = pool.map(lambda name: subprocess.run(["ngspice", "-b", name], cwd=work,
                                                       capture_output=True, text=True).stdout, names)
        for out in outputs:
            for line in out.splitlines():
                if line.startswith("sens "):
                    _, path, ripple, magnitude = line.split()
                    sens[path] = float(magnitude) / float(ripple) / OFFSET
    missing = [p for p in tagged if p not in sens]
    if missing:
        sys.exit(f"psrr_offsets: no result for {missing[0]} and {len(missing) - 1} more")

    # variance by instance, by role and by device type
    share = defaultdict(float)
    by_role = defaultdict(float)
    total = 0.0
    for path, (kind, sigma) in kinds.items():
        variance = counts[path] * (sens[path] * sigma) ** 2
        instance = ".".join(path.split(".")[1:-1])
        share[(instance, kind)] += variance
        by_role[(roles[path], kind)] += variance
        total += variance
    rms = math.sqrt(total)
    print(f"{args.mode} mode, {sum(counts.values())} devices in {len(kinds)} groups, Vt-driven ripple at one sigma {rms:.3e} of the "
          f"supply ripple ({-20 * math.log10(rms):.1f} dB)")
    instances = sorted({i for i, _ in share}, key=lambda i: -(share[(i, 'nmos')] + share[(i, 'pmos')]))
    print(f"{'instance':28s} {'NMOS %':>7s} {'PMOS %':>7s} {'total %':>8s}")
    for instance in instances:
        n, p = share[(instance, "nmos")] / total * 100, share[(instance, "pmos")] / total * 100
        print(f"{instance:28s} {n:7.1f} {p:7.1f} {n + p:8.1f}")
    n_all = sum(v for (i, k), v in share.items() if k == "nmos") / total * 100
    print(f"{'all':28s} {n_all:7.1f} {100 - n_all:7.1f} {100.0:8.1f}")
    print(f"{'role':28s} {'NMOS %':>7s} {'PMOS %':>7s} {'total %':>8s}")
    for name in sorted({r for r, _ in by_role}, key=lambda r: -(by_role[(r, 'nmos')] + by_role[(r, 'pmos')])):
        n, p = by_role[(name, "nmos")] / total * 100, by_role[(name, "pmos")] / total * 100
        print(f"{name:28s} {n:7.1f} {p:7.1f} {n + p:8.1f}")
    print("largest groups (one finger's sensitivity per mV, its sigma mV, fingers, share %, role)")
    ranked = sorted(kinds, key=lambda p: -counts[p] * (sens[p] * kinds[p][1]) ** 2)
    for path in ranked[:16]:
        kind, sigma = kinds[path]
        print(f"  {path:40s} {sens[path] * 1e-3:.3e} {sigma * 1e3:5.2f} {counts[path]:3d} "
              f"{counts[path] * (sens[path] * sigma) ** 2 / total * 100:5.1f} {roles[path]}")


if __name__ == "__main__":
    main()
