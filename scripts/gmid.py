#!/usr/bin/env python3
"""gm/ID tables for nfet_01v8 and pfet_01v8 from ngspice DC sweeps (tt, 27 C)."""
import argparse
import csv
import os
import subprocess
import sys
import tempfile

LENGTHS = [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]
WIDTH = 2.0
VDS = 0.6
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
PARAMS = ["id", "gm", "gds", "vth", "cgg"]


def deck(device, polarity):
    lines = [f"gm/ID sweep of {device}", f".lib {KIT} tt", ".temp 27"]
    area = WIDTH * 0.29
    perim = 2 * (WIDTH + 0.29)

    # one device per length, sources at the rail of their type
    for index, length in enumerate(LENGTHS):
        drain = f"d{index}"
        if polarity == "n":
            lines.append(f"XM{index} {drain} g 0 0 sky130_fd_pr__{device} W={WIDTH} L={length} nf=1 "
                         f"ad={area:.3f} as={area:.3f} pd={perim:.3f} ps={perim:.3f}")
            lines.append(f"VD{index} {drain} 0 {VDS}")
        else:
            lines.append(f"XM{index} {drain} g vdd vdd sky130_fd_pr__{device} W={WIDTH} L={length} nf=1 "
                         f"ad={area:.3f} as={area:.3f} pd={perim:.3f} ps={perim:.3f}")
            lines.append(f"VD{index} {drain} 0 {1.8 - VDS}")
    lines += ["VDD vdd 0 1.8", "VG g 0 0", ".control", "set num_threads=1"]
    saves = []
    for index in range(len(LENGTHS)):
        saves += [f"@m.xm{index}.msky130_fd_pr__{device}[{name}]" for name in PARAMS]
    lines.append("save " + " ".join(saves))
    lines.append("dc VG 0 1.8 0.01")
    lines.append("wrdata sweep.txt " + " ".join(saves))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, polarity, outdir):
    with tempfile.TemporaryDirectory() as work:
        with open(os.path.join(work, "sweep.sp"), "w") as handle:
            handle.write(deck(device, polarity))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
        data_path = os.path.join(work, "sweep.txt")
        if run.returncode != 0 or not os.path.exists(data_path):
            sys.exit(f"gmid: ngspice failed for {device}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        rows = [line.split() for line in open(data_path)]
    table = []
    for fields in rows:
        try:
            values = [float(x) for x in fields]
        except ValueError:
            continue
        vg = values[0]
        for index, length in enumerate(LENGTHS):
            # wrdata writes a (sweep, value) pair for every vector
            chunk = values[index * 2 * len(PARAMS):(index + 1) * 2 * len(PARAMS)]
            current, gm, gds, vth, cgg = (abs(chunk[2 * k + 1]) for k in range(len(PARAMS)))
            vgs = vg if polarity == "n" else 1.8 - vg
            if current < 1e-12:
                continue
            table.append({
                "l_um": length, "vgs_v": round(vgs, 4), "vds_v": VDS,
                "id_per_w_ua_per_um": current / WIDTH * 1e6,
                "gm_id": gm / current,
                "gm_gds": gm / gds if gds > 0 else float("inf"),
                "ft_mhz": gm / (2 * 3.141592653589793 * cgg) / 1e6 if cgg > 0 else 0.0,
                "vth_v": vth,
            })
    if not table:
        sys.exit(f"gmid: no points read for {device}")
    path = os.path.join(outdir, f"{device}.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    print(f"gmid: {len(table)} points -> {path}")


def lookup(path, length, gm_id):
    """Current density and gain at the nearest tabulated length and gm/ID, strong side first."""
    best = None
    for row in csv.DictReader(open(path)):
        if abs(float(row["l_um"]) - length) > 1e-6:
            continue
        error = abs(float(row["gm_id"]) - gm_id)
        if best is None or error < best[0]:
            best = (error, row)
    if best is None:
        raise ValueError(f"no length {length} in {path}")
    return best[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--lookup", nargs=3, metavar=("DEVICE", "L_UM", "GM_ID"),
                        help="print the table row nearest to this gm/ID")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    if args.lookup:
        device, length, gm_id = args.lookup
        row = lookup(os.path.join(args.out, f"{device}.csv"), float(length), float(gm_id))
        print(", ".join(f"{key}={value}" for key, value in row.items()))
        return
    sweep("nfet_01v8", "n", args.out)
    sweep("pfet_01v8", "p", args.out)


if __name__ == "__main__":
    main()
