from codgm3 import bench, measure, tones, trim


def main():
    environment = bench.Environment()
    code = trim.trim(environment)["code"]
    bench.figure("aux_code", code)

    results = []
    for number, (f1, f2) in enumerate(tones.PAIRS):
        result = tones.top_two_tone(environment, f1, f2, code, name=f"twotone_{number}")
        print(f"pair {f1 / 1e6:g}/{f2 / 1e6:g} MHz: IIP3 {result['iip3_dbm']:.2f} dBm ({result['side']} side), "
              f"gain {result['gain_db']:.2f} dB")
        results.append(result)
    bench.figure("iip3_dbm", measure.worst_iip3(results)["iip3_dbm"])
    bench.figure("gain_db", min(result["gain_db"] for result in results))


if __name__ == "__main__":
    main()
