from codgm3 import bench, measure, tones, trim


def worst(environment, code, label):
    results = [tones.fixture_two_tone(environment, f1, f2, code, f"dmgtr_{label}_{number}")
               for number, (f1, f2) in enumerate(tones.PAIRS)]
    for result in results:
        print(f"aux {label} (code {code}), pair {result['pair'][0] / 1e6:g} MHz: IIP3 {result['iip3_dbm']:.2f} dBm")
    return measure.worst_iip3(results)["iip3_dbm"]


def main():
    environment = bench.Environment()
    code = trim.trim(environment)["code"]
    bench.figure("aux_code", code)
    on = worst(environment, code, "on")
    off = worst(environment, 0, "off")
    bench.figure("iip3_on_dbm", on)
    bench.figure("iip3_off_dbm", off)
    bench.figure("improvement_db", on - off)


if __name__ == "__main__":
    main()
