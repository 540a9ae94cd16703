#!/usr/bin/env python3
"""gm/ID, gm/Cgg, Vt and current density of sg13_lv_nmos and sg13_lv_pmos against L, and the
self-biased inverter built from them, at every process corner and both temperature ends."""
import argparse
import csv
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0]
CORNERS = [("tt", 1.2, 27), ("tt", 1.2, -40), ("tt", 1.2, 85),
           ("ss", 1.08, -40), ("ss", 1.08, 85), ("ff", 1.32, -40), ("ff", 1.32, 85)]
VGS = np.round(np.arange(0.10, 1.201, 0.025), 4)
FINGER_UM = 1.0
FREQ = 1e6

# PMOS to NMOS width, set by hand from the trip points this script writes to inverter.csv
# (within 35 mV of mid-rail at tt, 27 C, for L of 0.18 um and up)
PMOS_RATIO = {0.13: 2.6, 0.18: 2.7, 0.25: 2.8, 0.35: 2.9, 0.5: 3.0, 0.75: 3.0, 1.0: 3.0}


def device_deck(kind, process, vdd, temp):
    """One device per length, gate and drain at |V|, gate cap from the AC gate current."""
    sign = 1 if kind == "nmos" else -1
    lines = [f"{kind} sweep", ngspice_run.header(process, temp)]
    lines.append(f"vdrain d 0 {sign * vdd / 2}")
    lines.append(f"vgate g 0 dc {sign * 0.6} ac 1")
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"vsense{index} g g{index} 0")
        lines.append(f"vdsense{index} d d{index} 0")
        lines.append(f"xm{index} d{index} g{index} 0 0 sg13_lv_{kind} w={2 * FINGER_UM}u l={length}u ng=2")
    lines.append(".control")
    lines.append(f"foreach vg {' '.join(str(sign * v) for v in VGS)}")
    lines.append("  alter vgate dc = $vg")
    lines.append(f"  ac lin 1 {FREQ} {FREQ}")
    for index in range(len(LENGTHS_UM)):
        lines.append(f"  let cg{index} = imag(i(vsense{index}))/(2*pi*{FREQ})")
        lines.append(f"  let gmac{index} = -real(i(vdsense{index}))")
    lines.append("  op")
    for index in range(len(LENGTHS_UM)):
        device = f"@n.xm{index}.nsg13_{kind.replace('nmos', 'lv_nmos').replace('pmos', 'lv_pmos')}"
        lines.append(f"  let id{index} = abs({device}[ids])")
        lines.append(f"  let gm{index} = {device}[gm]")
        lines.append(f"  let vt{index} = abs({device}[vth])")
        lines.append(f"  echo row {index} $vg $&id{index} $&gm{index} $&vt{index} $&ac.cg{index}")
    lines.append("end")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def inverter_deck(process, vdd, temp):
    """Self-connected inverters (the trip point), then gm and Cg at that point with the output held."""
    lines = [f"inverter sweep", ngspice_run.header(process, temp), f"vsupply vdd 0 {vdd}"]
    for index, length in enumerate(LENGTHS_UM):
        ratio = PMOS_RATIO[length]
        lines.append(f"xn{index} t{index} t{index} 0 0 sg13_lv_nmos w={2 * FINGER_UM}u l={length}u ng=2")
        lines.append(f"xp{index} t{index} t{index} vdd vdd sg13_lv_pmos w={2 * FINGER_UM * ratio}u l={length}u ng=2")
        lines.append(f"vin{index} g{index} 0 dc 0 ac 1")
        lines.append(f"vout{index} o{index} 0 dc 0")
        lines.append(f"xan{index} o{index} g{index} 0 0 sg13_lv_nmos w={2 * FINGER_UM}u l={length}u ng=2")
        lines.append(f"xap{index} o{index} g{index} vdd vdd sg13_lv_pmos w={2 * FINGER_UM * ratio}u l={length}u ng=2")
        lines.append(f"vsup{index} vdd vdd{index} 0")
    lines.append(".control")
    lines.append("op")
    for index in range(len(LENGTHS_UM)):
        lines.append(f"let trip{index} = v(t{index})")
        lines.append(f"alter vin{index} dc = $&trip{index}")
        lines.append(f"alter vout{index} dc = $&trip{index}")
    lines.append("op")
    for index in range(len(LENGTHS_UM)):
        lines.append(f"let icur{index} = abs(@n.xan{index}.nsg13_lv_nmos[ids])")
    lines.append(f"ac lin 1 {FREQ} {FREQ}")
    for index in range(len(LENGTHS_UM)):
        lines.append(f"let gmi{index} = abs(real(i(vout{index})))")
        lines.append(f"let cgi{index} = abs(imag(i(vin{index})))/(2*pi*{FREQ})")
        lines.append(f"echo inv {index} $&op1.trip{index} $&op2.icur{index} $&gmi{index} $&cgi{index}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def parse(log, tag, count):
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith(tag + " ")]
    if len(rows) != count:
        raise RuntimeError(f"expected {count} '{tag}' rows, found {len(rows)}")
    return [[float(value) for value in row] for row in rows]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/devtables")
    parser.add_argument("--plot", default="build/devtables/device_tables.png")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    summary = []
    for process, vdd, temp in CORNERS:
        tag = f"{process}_{vdd}V_{temp}C"
        for kind in ("nmos", "pmos"):
            log = ngspice_run.run(device_deck(kind, process, vdd, temp), out / "runs" / f"{kind}_{tag}")
            rows = parse(log, "row", len(VGS) * len(LENGTHS_UM))
            with open(out / f"{kind}_{tag}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["l_um", "vgs", "id_per_um", "gm_over_id", "gm_over_cgg_ghz", "vt"])
                for index, vg, current, gm, vt, cg in rows:
                    length = LENGTHS_UM[int(index)]
                    writer.writerow([length, abs(vg), current / (2 * FINGER_UM), gm / current,
                                     gm / (2 * np.pi * cg) / 1e9, vt])
        log = ngspice_run.run(inverter_deck(process, vdd, temp), out / "runs" / f"inv_{tag}")
        for index, trip, current, gm, cg in parse(log, "inv", len(LENGTHS_UM)):
            length = LENGTHS_UM[int(index)]
            summary.append(dict(process=process, vdd=vdd, temp=temp, l_um=length, trip=trip,
                                i_per_um=current / (2 * FINGER_UM), gm_over_i=gm / current,
                                ft_ghz=gm / (2 * np.pi * cg) / 1e9, gm_per_um=gm / (2 * FINGER_UM)))

    with open(out / "inverter.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(summary[0]))
        writer.writeheader()
        writer.writerows(summary)

    # gm at slow against typical, per length, and the inverter fT
    print(f"{'L um':>6} {'fT tt GHz':>10} {'fT ss-40':>9} {'fT ss85':>8} {'gm ss-40/tt':>12} {'gm ss85/tt':>11} {'I tt uA/um':>11} {'gm/I tt':>8}")
    for length in LENGTHS_UM:
        pick = {(row["process"], row["temp"]): row for row in summary if row["l_um"] == length}
        typical = pick[("tt", 27)]
        cold = pick[("ss", -40)]
        hot = pick[("ss", 85)]
        print(f"{length:6.2f} {typical['ft_ghz']:10.2f} {cold['ft_ghz']:9.2f} {hot['ft_ghz']:8.2f} "
              f"{cold['gm_per_um'] / typical['gm_per_um']:12.3f} {hot['gm_per_um'] / typical['gm_per_um']:11.3f} "
              f"{typical['i_per_um'] * 1e6:11.1f} {typical['gm_over_i']:8.2f}")

    if args.plot:
        plot(summary, out, pathlib.Path(args.plot))


def plot(summary, out, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(12, 3.6))
    for process, vdd, temp in CORNERS:
        rows = [row for row in summary if (row["process"], row["temp"]) == (process, temp)]
        lengths = [row["l_um"] for row in rows]
        label = f"{process} {vdd} V {temp} C"
        axes[0].plot(lengths, [row["ft_ghz"] for row in rows], "o-", label=label)
        axes[1].plot(lengths, [row["gm_per_um"] * 1e3 for row in rows], "o-", label=label)
        axes[2].plot(lengths, [row["gm_over_i"] for row in rows], "o-", label=label)
    axes[0].set_ylabel("inverter gm/Cg / 2 pi (GHz)")
    axes[1].set_ylabel("inverter gm per um of NMOS (mS)")
    axes[2].set_ylabel("inverter gm/I (1/V)")
    for axis in axes:
        axis.set_xlabel("L (um)")
        axis.set_xscale("log")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle("Self-biased sg13_lv inverter at its trip point")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    main()
