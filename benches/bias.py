import re

from codgm3 import bench, currents, tones, trim

LINES = ("ib_bal", "ib_dmg", "ib_buf", "ib_dac")
STOP = 300e-9
STEP = 1e-9

# name: cell, transistor kind, gate net, channel net, scale to the printed unit
DEVICES = {
    "balun_xmn2": ("balun", "nfet", "IB", "PBIAS", 1e6),
    "balun_xmp2": ("balun", "pfet", "PBIAS", "GBIAS", 1e6),
    "balun_xmp3": ("balun", "pfet", "PBIAS", "GREP", 1e6),
    "xmcs": ("balun", "nfet", "GCS", "MID", 1e3),
    "xmcg": ("balun", "nfet", "GCG", "RFIN", 1e3),
    "tail": ("dmgtr", "pfet", "IB", "TAIL", 1e3),
    "aux_p": ("dmgtr", "nfet", "GAN", "OUTP", 1e6),
    "aux_n": ("dmgtr", "nfet", "GAP", "OUTN", 1e6),
    "source_p": ("obuf", "pfet", "IB", "OUTP", 1e3),
    "source_n": ("obuf", "pfet", "IB", "OUTN", 1e3),
}
INSTANCE = {"balun": "xbalun", "dmgtr": "xdmgtr", "obuf": "xobuf"}


def metered_top():
    """The top level with a meter in every IB line, at the block that takes it."""
    lines = []
    for line in bench.TOP.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[0].lower() != "xbias":
            words = [f"{word}_metered" if word.lower() in LINES else word for word in words]
            line = " ".join(words)
        lines.append(line)
        if words and words[0].lower() == ".subckt":
            lines += [f"Vmeter_{name} {name} {name}_metered 0" for name in LINES]
    return "\n".join(lines) + "\n"


def probes(environment):
    """ngspice vectors of every metered current, summed over the fingers or parts that carry it."""
    netlist = environment.netlist.read_text()
    vectors = {name: [f"i(v.xdut.vmeter_{name})"] for name in LINES}
    for name, (cell, kind, gate, channel, _) in DEVICES.items():
        vectors[name] = [currents.probe(f"xdut.{INSTANCE[cell]}.{device}", model)
                         for device, model in currents.transistors(netlist, cell, kind, gate, channel)]
    return vectors


def deck(environment, vectors, code, nominal):
    body = bench.models(environment) + ".param MC_MM_SWITCH=0\n" * nominal
    body += metered_top() + f".include {bench.COMMON / 'board.spice'}\n" + bench.supply()
    body += f"Vsource emf 0 0\n.param gcode={bench.MAX_CODE} acode={code}\n.control\n"
    every = [vector for group in vectors.values() for vector in group]
    body += "save " + " ".join(every) + f"\ntran {STEP:g} {STOP:g} 0 {STEP:g}\n"
    name = "nominal" if nominal else "sample"
    body += f"wrdata {name}.txt " + " ".join(every) + "\n.endc\n"
    return body, name


def read(environment, vectors, code, nominal=False):
    body, name = deck(environment, vectors, code, nominal)
    title = "bias currents at maximum gain" + (", mismatch off" if nominal else "")
    bench.run(environment, title, body, name)
    _, traces = tones.read_trace(environment.folder / f"{name}.txt")
    values, position = {}, 0
    for group, members in vectors.items():
        values[group] = sum(abs(currents.settled(traces[position + index], f"{group} ({name})"))
                            for index in range(len(members)))
        position += len(members)
    return values


def main():
    environment = bench.Environment()
    code = trim.trim(environment)["code"]
    bench.figure("aux_code", code)
    vectors = probes(environment)
    sample = read(environment, vectors, code)
    nominal = read(environment, {"aux_p": vectors["aux_p"], "aux_n": vectors["aux_n"]}, code, nominal=True)
    for name in LINES:
        bench.figure(f"{name}_ua", sample[name] * 1e6)
    for name, (*_, scale) in DEVICES.items():
        unit = "ua" if scale == 1e6 else "ma"
        bench.figure(f"{name}_{unit}", sample[name] * scale)
    bench.figure("balun_nmirror", sample["balun_xmn2"] / sample["ib_bal"])
    bench.figure("balun_pmirror_cs", sample["balun_xmp2"] / sample["balun_xmn2"])
    bench.figure("balun_pmirror_cg", sample["balun_xmp3"] / sample["balun_xmn2"])
    for side in ("aux_p", "aux_n"):
        bench.figure(f"{side}_lsb", currents.in_lsb(sample[side], nominal[side], code))


if __name__ == "__main__":
    main()
