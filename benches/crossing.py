import math

from codgm3 import bench, measure

# Each resistor and capacitor file of the corner is swapped for the other side of the kit's spread.
SWAP = {"high": "low", "low": "high"}


def crossed_header(environment):
    lines = []
    for line in environment.header.read_text().splitlines():
        if line.startswith(".include") and ("_res_" in line or "_cap_" in line or "/rescap/" in line):
            for side, other in SWAP.items():
                if f"res_{side}" in line or f"cap_{side}" in line:
                    line = line.replace(f"res_{side}", f"res_{other}").replace(f"cap_{side}", f"cap_{other}")
                    break
            else:
                raise SystemExit(f"corner {environment.corner} has typical passives: {line}")
        lines.append(line)
    path = environment.folder / "crossed_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    environment = bench.Environment()
    header = crossed_header(environment)
    body = f".include {header}\n.include {environment.netlist}\n.include {bench.TOP}\n"
    body += f".include {bench.COMMON / 'board.spice'}\n" + bench.supply()
    body += f"Vsource emf 0 dc 0 ac 1\n.param gcode={bench.MAX_CODE} acode=16\n.control\nop\n"
    body += 'echo "levels $&v(xdut.dmg_p) $&v(xdut.dmg_n) $&v(outp) $&v(outn) $&v(vdd)"\n'
    body += "ac lin 1 570e6 570e6\nwrdata crossing_gain.txt mag(v(outp)-v(outn)) mag(v(rfin))\n.endc\n"
    log = bench.run(environment, "DC levels and gain with slow transistors against fast passives", body, "crossing")
    levels = next(line for line in log.splitlines() if line.startswith("levels ")).split()[1:]
    dmg_p, dmg_n, out_p, out_n, supply = map(float, levels)
    drop = (dmg_p + dmg_n) / 2
    gain = measure.read_columns(environment.folder / "crossing_gain.txt", 4)
    print(f"crossed passives: {header.name}")
    bench.figure("dmgtr_drop_v", drop)
    bench.figure("switch_drive_v", supply - drop)
    bench.figure("buffer_headroom_v", supply - max(out_p, out_n))
    bench.figure("gain_db", 20 * math.log10(gain[0, 1] / gain[0, 3]))


if __name__ == "__main__":
    main()
