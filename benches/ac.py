import math

import numpy as np

from codgm3 import bench, measure, tones, trim

CMRR_FREQUENCY = 570e6
BAND_TOP = 670e6


def gain_and_match(environment, code):
    body = bench.board(environment) + bench.supply()
    body += f"Vsource emf 0 dc 0 ac 1\n.param acode={code}\n.control\n"
    for gain_code in range(bench.MAX_CODE + 1):
        body += f"alterparam gcode = {gain_code}\nreset\nac lin 21 470e6 670e6\n"
        body += (f"wrdata ac_{gain_code}.txt mag(v(outp)-v(outn)) mag(v(rfin)) "
                 f"real(2*v(rfin_board)-1) imag(2*v(rfin_board)-1) mag(v(xdut.bal_p)-v(xdut.bal_n))\n"
                 "destroy all\n")
    body += ".endc\n"
    bench.run(environment, "gain and input match over 470-670 MHz at every gain code", body, "ac")
    gains, reflections, balun = {}, [], {}
    for gain_code in range(bench.MAX_CODE + 1):
        data = measure.read_columns(environment.folder / f"ac_{gain_code}.txt", 10, least_rows=21)
        gains[gain_code] = 20 * np.log10(data[:, 1] / data[:, 3])
        reflections.append(20 * np.log10(np.hypot(data[:, 5], data[:, 7])))
        if not np.isclose(data[-1, 8], BAND_TOP):
            raise measure.MeasurementError(f"ac_{gain_code}.txt ends at {data[-1, 8]:g} Hz, not at the band's top")
        balun[gain_code] = 20 * np.log10(data[:, 9] / data[:, 3])
    return gains, reflections, balun


def cmrr(environment, code, name="cmrr"):
    body = bench.dmgtr_fixture(environment) + bench.supply()
    body += f".param acode={code}\n.control\n"
    for common in (0, 1):
        body += f"alterparam common = {common}\nreset\nac lin 1 {CMRR_FREQUENCY:g} {CMRR_FREQUENCY:g}\n"
        body += f"wrdata {name}_{common}.txt mag(v(dmgp)-v(dmgn)) mag((v(dmgp)+v(dmgn))/2)\ndestroy all\n"
    body += ".endc\n"
    bench.run(environment, f"DMGTR stage at auxiliary code {code}, differential and common-mode drive", body, name)
    differential = measure.read_columns(environment.folder / f"{name}_0.txt", 4)[0, 1] / 1.0
    common = measure.read_columns(environment.folder / f"{name}_1.txt", 4)[0, 3] / 0.5
    return 20 * math.log10(differential / common)


def main():
    environment = bench.Environment()
    code = trim.trim(environment)["code"]
    bench.figure("aux_code", code)
    gains, reflections, balun = gain_and_match(environment, code)
    top = gains[bench.MAX_CODE]
    print(f"gain at code {bench.MAX_CODE}: {top.min():.2f} to {top.max():.2f} dB over 470-670 MHz")
    bench.figure("gain_db", float(top.min()))
    bench.figure("flat_db", float(top.max() - top.min()))
    # The balun in the chain, from RFIN to its differential output with the DMGTR input as its load
    bench.figure("balun_gain_db", float(balun[bench.MAX_CODE][-1]))
    bench.figure("s11_db", float(max(reflection.max() for reflection in reflections)))
    bench.figure("cmrr_db", cmrr(environment, code))
    bench.figure("cmrr_off_db", cmrr(environment, 0, "cmrr_off"))


if __name__ == "__main__":
    main()
