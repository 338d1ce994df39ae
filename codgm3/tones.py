"""Two-tone and one-tone transients of the whole amplifier and of the DMGTR fixture."""

import math

import numpy as np

from codgm3 import bench, measure

PIN_DBM = -25.0
PAIRS = [(500e6, 505e6), (665e6, 670e6)]
SETTLE = 100e-9
WINDOW = 1e-6
STEP = 25e-12


def read_trace(path):
    """Time and the columns after it from a wrdata file of several vectors."""
    first = path.read_text().split("\n", 1)[0].split() if path.is_file() else []
    if not first or len(first) % 2:
        raise measure.MeasurementError(f"{path}: no simulator output")
    data = measure.read_columns(path, len(first), least_rows=2)
    return data[:, 0], [data[:, column] for column in range(1, data.shape[1], 2)]


def transient(settle=SETTLE, window=WINDOW, step=STEP):
    return f"tran {step:g} {settle + window:g} 0 {step:g}"


def top_two_tone(environment, f1, f2, aux_code, gain_code=bench.MAX_CODE, name="twotone"):
    """Tone gain and IIP3 of the whole amplifier for one tone pair, in one transient."""
    amplitude = measure.dbm_to_volts(PIN_DBM)
    body = bench.board(environment) + bench.supply()
    body += f"Vtone1 emf tone_mid dc 0 sin(0 {amplitude:.6g} {f1:g})\n"
    body += f"Vtone2 tone_mid 0 dc 0 sin(0 {amplitude:.6g} {f2:g})\n"
    body += f".param gcode={gain_code} acode={aux_code}\n"
    body += ".control\nsave v(outp) v(outn) v(rfin)\n" + transient() + "\n"
    body += f"wrdata {name}.txt v(outp)-v(outn) v(rfin)\n.endc\n"
    bench.run(environment, f"two tones at {f1 / 1e6:g} and {f2 / 1e6:g} MHz", body, name)
    time, (output, pin) = read_trace(environment.folder / f"{name}.txt")
    frequencies, spectrum = measure.spectrum(time, output, SETTLE, SETTLE + WINDOW)
    _, pin_spectrum = measure.spectrum(time, pin, SETTLE, SETTLE + WINDOW)
    result = measure.two_tone(frequencies, spectrum, f1, f2, PIN_DBM)
    inputs = [measure.tone(frequencies, pin_spectrum, f) for f in (f1, f2)]
    result["gain_db"] = measure.tone_gain_db(result["tones"], inputs)
    result["pair"] = (f1, f2)
    return result


def fixture_two_tone(environment, f1, f2, aux_code, name, settle=SETTLE, window=WINDOW, grid=1e6,
                     typical=False, step=STEP):
    """IIP3 of the DMGTR stage in its fixture, referred to the pin through the balun's nominal gain."""
    body = bench.dmgtr_fixture(environment, typical) + bench.supply()
    body += f".param f1={f1:g} f2={f2:g} acode={aux_code}\n"
    body += ".control\nsave v(dmgp) v(dmgn)\n"
    if typical:
        body += "option temp=27\n"
    body += transient(settle, window, step) + f"\nwrdata {name}.txt v(dmgp)-v(dmgn)\n.endc\n"
    bench.run(environment, f"DMGTR fixture, two tones at {f1 / 1e6:g} and {f2 / 1e6:g} MHz", body, name)
    time, (output,) = read_trace(environment.folder / f"{name}.txt")
    frequencies, spectrum = measure.spectrum(time, output, settle, settle + window, grid_hz=grid)
    result = measure.two_tone(frequencies, spectrum, f1, f2, PIN_DBM)
    result["pair"] = (f1, f2)
    return result


def harmonic_db(time, signal, frequency, periods):
    """Third harmonic over the fundamental, from the last whole periods of a one-tone transient."""
    stop = time[-1]
    start = stop - periods / frequency
    frequencies, amplitude = measure.spectrum(time, signal, start, stop, grid_hz=frequency, points=periods * 64)
    fundamental = measure.tone(frequencies, amplitude, frequency)
    third = measure.tone(frequencies, amplitude, 3 * frequency)
    if fundamental <= 0:
        raise measure.MeasurementError("no fundamental")
    return 20 * math.log10(max(third, 1e-30) / fundamental)
