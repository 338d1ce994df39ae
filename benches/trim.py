from codgm3 import bench, tones, trim

GOOD_DB = 6.0


def longest_run(codes):
    best, run, previous = [], [], None
    for code in sorted(codes):
        run = run + [code] if previous is not None and code == previous + 1 else [code]
        best = run if len(run) > len(best) else best
        previous = code
    return best


def main():
    environment = bench.Environment()
    code = trim.trim(environment)["code"]

    # FULL TWO-TONE SCAN
    iip3 = {}
    for scan_code in range(bench.AUX_CODES):
        iip3[scan_code] = tones.fixture_two_tone(
            environment, *trim.CONFIRM_PAIR, scan_code, f"scan_{scan_code}", settle=trim.CONFIRM_SETTLE,
            window=trim.CONFIRM_WINDOW, grid=trim.CONFIRM_GRID)["iip3_dbm"]
    improvement = {scan_code: iip3[scan_code] - iip3[0] for scan_code in iip3}
    print("improvement by code: " + ", ".join(f"{c}:{improvement[c]:.1f}" for c in improvement))
    window = longest_run([c for c in improvement if improvement[c] >= GOOD_DB])
    print(f"window: {window}")
    bench.figure("window_codes", len(window))
    bench.figure("aux_code", code)
    bench.figure("trimmed_in_window", int(code in window))
    bench.figure("best_scan_code", max(improvement, key=improvement.get))


if __name__ == "__main__":
    main()
