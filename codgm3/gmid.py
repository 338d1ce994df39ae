"""gm/ID tables of the SKY130 core devices from ngspice sweeps, and look-ups into them."""

import argparse
import csv
import math
import pathlib

import numpy as np

from codgm3 import kit

DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.15, 0.18, 0.25, 0.5, 1.0]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.15, 0.18, 0.25, 0.5, 1.0]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1.0]},
}
WIDTH = 5.0
VGS_STEP = 0.025
VDS_START, VDS_STOP, VDS_STEP = 0.1, 1.5, 0.1
COLUMNS = ["l_um", "vds", "vgs", "id_w", "gm_id", "gds_id", "ft_hz", "cgg_w"]
TABLES = pathlib.Path("build/gmid")


def sweep_deck(device, corner, length):
    sign = DEVICES[device]["polarity"]
    instance = f"@m.xm1.msky130_fd_pr__{device}"
    quantities = " ".join(f"{instance}[{name}]" for name in ("id", "gm", "gds", "cgg"))
    diffusion = 0.29 * WIDTH
    return f"""gm/ID sweep {device} L={length} {corner}
{kit.header(corner)}
Vd d 0 0
Vg g 0 0
XM1 d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 ad={diffusion:.4f} as={diffusion:.4f} pd={2 * WIDTH + 0.58:.3f} ps={2 * WIDTH + 0.58:.3f}
.control
save {quantities}
dc vg 0 {sign * 1.8} {sign * VGS_STEP} vd {sign * VDS_START} {sign * VDS_STOP} {sign * VDS_STEP}
wrdata sweep.txt {quantities}
.endc
.end
"""


def parse_sweep(path, length):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise ValueError(f"{path}: expected 8 columns, found {data.shape}")
    vgs_count = int(round(1.8 / VGS_STEP)) + 1
    vds_values = np.arange(VDS_START, VDS_STOP + VDS_STEP / 2, VDS_STEP)
    if data.shape[0] != vgs_count * len(vds_values):
        raise ValueError(f"{path}: {data.shape[0]} rows, expected {vgs_count * len(vds_values)}")
    rows = []
    for index, (_, drain, _, gm, _, gds, _, cgg) in enumerate(data):
        vgs = (index % vgs_count) * VGS_STEP
        vds = vds_values[index // vgs_count]
        current = abs(drain)
        if current <= 0:
            continue
        rows.append([length, round(vds, 3), round(vgs, 3), current / WIDTH, gm / current,
                     gds / current, gm / (2 * math.pi * abs(cgg)), abs(cgg) / WIDTH])
    return rows


def build(folder=TABLES):
    folder = pathlib.Path(folder)
    for device, info in DEVICES.items():
        for corner in kit.CORNERS:
            rows = []
            for length in info["lengths"]:
                work = folder / "runs" / f"{device}_{corner}_{length}"
                kit.run(sweep_deck(device, corner, length), work, "sweep")
                rows += parse_sweep(work / "sweep.txt", length)
            with open(folder / f"{device}_{corner}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(COLUMNS)
                writer.writerows(rows)


def load(device, corner, folder=TABLES):
    path = pathlib.Path(folder) / f"{device}_{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make gmid")
    return np.genfromtxt(path, delimiter=",", names=True)


def lookup(device, corner, length, vds, gm_id, folder=TABLES):
    """Operating point of a device at a gm/ID on the strong-inversion side of its peak."""
    table = load(device, corner, folder)
    vds_grid = np.unique(table["vds"])
    nearest = vds_grid[np.argmin(abs(vds_grid - vds))]
    rows = table[(abs(table["l_um"] - length) < 1e-6) & (abs(table["vds"] - nearest) < 1e-6)]
    if len(rows) == 0:
        raise ValueError(f"{device}: no sweep at L={length}")
    rows = rows[np.argsort(rows["vgs"])]
    peak = int(np.argmax(rows["gm_id"]))
    side = rows[peak:]
    if not side["gm_id"][-1] <= gm_id <= side["gm_id"][0]:
        raise ValueError(f"{device}: gm/ID {gm_id} outside {side['gm_id'][-1]:.1f}..{side['gm_id'][0]:.1f}")
    order = np.argsort(side["gm_id"])
    point = {name: float(np.interp(gm_id, side["gm_id"][order], side[name][order]))
             for name in ("vgs", "id_w", "gds_id", "ft_hz", "cgg_w")}
    point["gm_id"] = gm_id
    point["vds"] = float(nearest)
    return point


def summary(folder=TABLES):
    lines = ["device corner L VDS gm/ID VGS ID/W(uA/um) fT(GHz) gm/gds Cgg/W(fF/um)"]
    for device, info in DEVICES.items():
        for corner in kit.CORNERS:
            for length in info["lengths"][:3]:
                for gm_id in (6, 8, 10, 12, 15, 18):
                    try:
                        point = lookup(device, corner, length, 0.6, gm_id, folder)
                    except ValueError:
                        continue
                    lines.append(f"{device} {corner} {length} 0.6 {gm_id} {point['vgs']:.3f} "
                                 f"{point['id_w'] * 1e6:.2f} {point['ft_hz'] / 1e9:.1f} "
                                 f"{gm_id / point['gds_id']:.1f} {point['cgg_w'] * 1e15:.2f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(TABLES))
    args = parser.parse_args()
    build(args.out)
    text = summary(args.out)
    pathlib.Path(args.out, "summary.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
