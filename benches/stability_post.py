import os
import pathlib

import numpy as np
import skrf

from codgm3 import bench, measure

CODES = (0, 13)


def network(path):
    data = measure.read_columns(path, 12, least_rows=2)
    frequency = data[:, 0]
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for index, (row, column) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1))):
        s[:, row, column] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return skrf.Network(frequency=frequency, s=s, f_unit="Hz", z0=[50, 1000])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    lowest = []
    for code in CODES:
        two_port = network(folder / f"stability_{code}.txt")
        mu = measure.mu_factor(two_port.s)
        worst = int(np.argmin(mu))
        print(f"code {code}: mu {mu[worst]:.3f} at {two_port.f[worst] / 1e6:.1f} MHz, "
              f"Rollet K {two_port.stability[worst]:.3f}")
        lowest.append(mu.min())
    bench.figure("mu_min", min(lowest))


if __name__ == "__main__":
    main()
