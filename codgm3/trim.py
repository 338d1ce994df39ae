"""Auxiliary-code trim: rank every code by one-tone HD3 in one ngspice run, confirm the best by two tones.

The trim runs at the corner's process with 27 C, 1.8 V and mismatch forced, whatever the header says, so
its code is chosen once per process and holds over supply, temperature and every mismatch sample.
"""

import resource
import time as clock

from codgm3 import bench, measure, tones

# The scan tone is a third of 570 MHz, so its third harmonic lies in the band. A 570 MHz tone ranked the
# codes by a product at 1.71 GHz and put the best code two to four codes below the two-tone optimum.
TONE = 190e6
PERIODS = 3
SETTLE_PERIODS = 1
STEP = 100e-12
CONFIRM = 3
CONFIRM_PAIR = (570e6, 580e6)
CONFIRM_GRID = 10e6
CONFIRM_SETTLE = 30e-9
CONFIRM_WINDOW = 100e-9


def scan_deck(environment, codes, typical=True):
    body = bench.dmgtr_fixture(environment, typical) + bench.supply()
    # One tone at the two-tone envelope's peak.
    body += f".param f1={TONE:g} side_amplitude={{2*tone_level}} second_amplitude=0\n"
    stop = (PERIODS + SETTLE_PERIODS) / TONE
    body += ".control\nsave v(dmgp) v(dmgn)\n" + ("option temp=27\n" if typical else "")
    for code in codes:
        body += f"alterparam acode = {code}\nreset\n"
        body += f"tran {STEP:g} {stop:g} 0 {STEP:g}\n"
        body += f"wrdata hd3_{code}.txt v(dmgp)-v(dmgn)\ndestroy all\n"
    body += ".endc\n"
    return body


def scan(environment, codes=range(bench.AUX_CODES)):
    """HD3 in dB of every code."""
    bench.run(environment, "auxiliary code scan by one-tone HD3", scan_deck(environment, codes), "trim_scan")
    harmonics = {}
    for code in codes:
        time, (signal,) = tones.read_trace(environment.folder / f"hd3_{code}.txt")
        harmonics[code] = tones.harmonic_db(time, signal, TONE, PERIODS)
    return harmonics


def rank(harmonics):
    """Codes from the lowest HD3 up; a scan that cannot tell the codes apart raises."""
    if len(harmonics) < 2:
        raise measure.MeasurementError("too few codes to rank")
    values = sorted(harmonics.values())
    if values[-1] - values[0] < 3.0:
        raise measure.MeasurementError(f"HD3 spans only {values[-1] - values[0]:.2f} dB over the codes")
    return sorted(harmonics, key=harmonics.get)


def confirm(environment, candidates):
    """Short two-tone IIP3 of each candidate on a 10 MHz grid."""
    results = {}
    for code in candidates:
        results[code] = tones.fixture_two_tone(
            environment, *CONFIRM_PAIR, code, f"trim_confirm_{code}", settle=CONFIRM_SETTLE,
            window=CONFIRM_WINDOW, grid=CONFIRM_GRID, typical=True)["iip3_dbm"]
    return results


def trim(environment, log=print):
    start = _cpu_seconds()
    harmonics = scan(environment)
    order = rank(harmonics)
    confirmed = confirm(environment, order[:CONFIRM])
    code = max(confirmed, key=confirmed.get)
    seconds = _cpu_seconds() - start
    traces = [f"hd3_{c}.txt" for c in harmonics] + [f"trim_confirm_{c}.txt" for c in confirmed]
    timepoints = sum(len(tones.read_trace(environment.folder / name)[0]) for name in traces)
    log(f"trim: HD3 by code {', '.join(f'{c}:{harmonics[c]:.1f}' for c in sorted(harmonics))}")
    log(f"trim: confirmed {', '.join(f'{c}:{confirmed[c]:.2f} dBm' for c in confirmed)}; code {code}; "
        f"{seconds:.1f} s of CPU, {timepoints} time points")
    return {"code": code, "harmonics": harmonics, "confirmed": confirmed, "seconds": seconds,
            "timepoints": timepoints}



def _cpu_seconds():
    """CPU time of this process and its finished ngspice runs."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return clock.process_time() + children.ru_utime + children.ru_stime
