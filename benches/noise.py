from codgm3 import bench, measure, trim


def main():
    environment = bench.Environment()
    code = trim.trim(environment)["code"]
    bench.figure("aux_code", code)
    body = bench.board(environment) + bench.supply()
    body += f"Vsource emf 0 dc 0 ac 1\n.param gcode={bench.MAX_CODE} acode={code}\n.control\n"
    body += "noise v(outp,outn) vsource lin 21 470e6 670e6\nsetplot noise1\nwrdata noise.txt inoise_spectrum\n.endc\n"
    bench.run(environment, "noise figure at maximum gain", body, "noise")
    data = measure.read_columns(environment.folder / "noise.txt", 2)
    figures = measure.noise_figure_db(data[:, 1])
    print(f"NF {figures.min():.2f} to {figures.max():.2f} dB over 470-670 MHz")
    bench.figure("nf_db", float(figures.max()))


if __name__ == "__main__":
    main()
