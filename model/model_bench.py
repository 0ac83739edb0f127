"""Jujra model bench"""

import cmath
import datetime
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import simulate
from extract import (ExtractionError, amplitude, bandwidth, compression_point, fit_step,
                     input_noise_density, intercept_from_compression, intercept_from_tones,
                     noise_factor, phasor, quadrature_error, read_data_lines, read_table,
                     settling_time, step_response, window_average)

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
FREQUENCY = 3e9
LEVEL_DBM = -50.0
TWO_TONE_DBM = -35.0
TONES = (1.0e6, 1.2e6)
PRODUCTS = (0.8e6, 1.4e6)
NOISE_SAMPLES = 65536
TONE_SAMPLES = 20000
S11_POINTS = 141
SETTLE = 8e-9
TONE_FIRST = 16e-9
TONE_CHECK = 4e-9
TONE_ON = 40e-9
TAIL_STOP = 0.47
BAND = (("3G", 3e9), ("1G75", 1.75e9), ("3G5", 3.5e9))
ERRORS = re.compile(r"^\s*error|interrupted due to error|timestep too small|aborted", re.IGNORECASE)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def spice(folder, deck, cpu, label=""):
    """Copy a block deck into the run folder and run it, one thread."""
    shutil.copy(DECKS / deck, folder / deck)
    name = deck.replace(".sp", f"_{label}" if label else "")
    log = folder / f"{name}.log"
    print(f"Running {deck} {label}".rstrip(), flush=True)
    before = cpu_seconds()
    result = subprocess.run(["ngspice", "-b", deck, "-o", log.name], cwd=folder,
                            capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    cpu[name] = cpu_seconds() - before
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [line for line in text.splitlines() if ERRORS.search(line)]
    if result.returncode != 0 or bad or not text:
        raise ExtractionError(f"{deck} failed: " + (bad[0] if bad else result.stderr.strip()[-300:]))
    return log


def prepare(folder, header, netlist):
    """Write the corner include and an init file that loads the kit's compiled models."""
    text = pathlib.Path(header).read_text()
    match = re.search(r"(\S+/libs\.tech/ngspice)/models/", text)
    if not match:
        raise ExtractionError("the header names no kit model library")
    osdi = sorted(pathlib.Path(match.group(1), "osdi").glob("*.osdi"))
    if not osdi:
        raise ExtractionError("no compiled models in the kit")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    init += [f"osdi {path}" for path in osdi]
    init += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "corner.inc").write_text(f".include {header}\n.include {netlist}\n")


def measure_front(folder, cpu):
    log = spice(folder, "front.sp", cpu)
    scalars = read_data_lines(log, ["gate_on", "gate_off", "lna_level", "s_front", "s_third",
                                    "s_baseband", "h_front", "z_pad_re", "z_pad_im",
                                    "z_lna_re", "z_lna_im"])
    rf = read_table(folder / "front_rf.dat", ["frequency", "s11_re", "s11_im", "lna_re", "lna_im",
                                             "input_re", "input_im", "gm_re", "gm_im"])
    baseband_i = read_table(folder / "baseband_i.dat", ["frequency", "zt"])
    baseband_q = read_table(folder / "baseband_q.dat", ["frequency", "zt"])
    static = read_table(folder / "static_i.dat", ["i-sweep", "vout"])
    return scalars, rf, baseband_i, baseband_q, static


def at_frequency(rf, name, frequency):
    """Complex value of a swept pair of columns, interpolated."""
    real = np.interp(frequency, rf["frequency"], rf[name + "_re"])
    imaginary = np.interp(frequency, rf["frequency"], rf[name + "_im"])
    return complex(real, imaginary)


def write_drive(folder, scalars, rf):
    """The stimulus include of the block decks: the band in run order, 3 GHz first."""
    lines = [f".param tsettle={SETTLE:g}", f".param tfirst={TONE_FIRST:g}",
             f".param tcheck_step={TONE_CHECK:g}", f".param ton={TONE_ON:g}", f".param tail_stop={TAIL_STOP:g}",
             f".param drive_dc={scalars['lna_level']:.6f}", f".param drive_r={max(scalars['z_lna_re'], 1.0):.3f}"]
    for index, (_, frequency) in enumerate(BAND):
        suffix = str(index + 1) if index else ""
        drive = abs(at_frequency(rf, "lna", frequency)) * amplitude(LEVEL_DBM)
        lines += [f".param frf{suffix}={frequency:g}", f".param drive_pk{suffix}={drive:.6e}"]
    names = ["frf", "frf2", "frf3", "drive_pk", "drive_pk2", "drive_pk3", "drive_dc", "tsettle", "tfirst",
             "tcheck_step", "ton", "tail_stop"]
    lines += [f".csparam {name}={{{name}}}" for name in names]
    (folder / "drive.inc").write_text("\n".join(lines) + "\n")


def measure_core(folder, scalars, rf, cpu):
    """Run the balun, core and logen through the band in one transient, and the couplers at 3 GHz."""
    write_drive(folder, scalars, rf)
    log = spice(folder, "core.sp", cpu)
    run, core = read_core(folder / "core_tran.dat", log)
    spice(folder, "loopback.sp", cpu)
    loopback = read_table(folder / "loopback_tran.dat", ["time", "step1", "step2", "step3", "step4"])
    return run, core, loopback


def read_core(table, log):
    """The core run's waveforms, and the start and end of each tone by band label."""
    names = [f"segment{index}_{end}" for index in range(1, len(BAND) + 1) for end in ("start", "stop")]
    found = read_data_lines(log, names)
    run = read_table(table, ["time", "vi", "vq", "vin", "irf", "g0", "g90", "g180", "g270"])
    core = {}
    for index, (label, frequency) in enumerate(BAND, start=1):
        start, stop = found[f"segment{index}_start"], found[f"segment{index}_stop"]
        if not SETTLE <= start < stop <= run["time"][-1]:
            raise ExtractionError(f"core run: tone {index} from {start:g} to {stop:g} s lies outside the run")
        core[label] = (start, stop)
    return run, core


def tail_reads(time, vi, vq, start, stop, frequency):
    """The I/Q vector at a half, three quarters and the whole of a tone, each over whole LO periods."""
    average = math.floor(4e-9 * frequency) / frequency
    quarter = (stop - start) / 4.0
    if quarter < average * (1.0 - 1e-6):
        raise ExtractionError(f"a tone of {stop - start:g} s is too short for its reads")
    return [complex(window_average(time, vi, end - average, end), window_average(time, vq, end - average, end))
            for end in (stop - 2 * quarter, stop - quarter, stop)]


def settled(values):
    """Final value of a vector read at three equally spaced times of a geometric tail."""
    first, second, third = values
    change = third - second
    ratio = change / (second - first) if second != first else 0.0
    if abs(ratio) >= 0.8:
        raise ExtractionError(f"the core's output does not settle (tail ratio {abs(ratio):.2f})")
    return third + change * ratio / (1.0 - ratio)


def measure_receiver(folder, cpu):
    """Whole-receiver gain at 3 GHz, and its step response after the tone starts."""
    log = spice(folder, "receiver.sp", cpu)
    found = read_data_lines(log, ["receiver_gain_db", "receiver_i_off", "receiver_q_off",
                                  "receiver_i_on", "receiver_q_on", "receiver_tail_ratio",
                                  "receiver_tone_start", "receiver_tone_stop"])
    if abs(found["receiver_tail_ratio"]) >= 0.8:
        raise ExtractionError(f"the receiver's output does not settle (tail ratio {found['receiver_tail_ratio']:.2f})")
    run = read_table(folder / "receiver_tran.dat", ["time", "vi", "vq"])
    offset = complex(found["receiver_i_off"], found["receiver_q_off"])
    final = complex(found["receiver_i_on"], found["receiver_q_on"]) - offset
    delays, shares = step_response(run["time"], run["vi"], run["vq"], offset, final,
                                   found["receiver_tone_start"], found["receiver_tone_stop"], FREQUENCY)
    found["step"] = fit_step(delays, shares)
    found["receiver_tone_ns"] = 1e9 * (found["receiver_tone_stop"] - found["receiver_tone_start"])
    return found


def fit(scalars, rf, baseband_i, baseband_q, static, run, core, loopback, celsius):
    """Fit the model's parameters from the block runs."""
    parameters = {}
    figures = {}

    # Chain the LNA's sweep onto the balun and core conversion at each band frequency
    # Each tone's reads average whole LO periods and extrapolate the tail, against the offset read
    # at the end of the lead-in. The vector turns against the drive's phase, so the gain multiplies
    # the conjugate envelope.
    time = run["time"]
    lead = math.floor(4e-9 * FREQUENCY) / FREQUENCY
    offset = complex(window_average(time, run["vi"], SETTLE - lead, SETTLE),
                     window_average(time, run["vq"], SETTLE - lead, SETTLE))
    for label, frequency in BAND:
        start, stop = core[label]
        periods = math.floor(4e-9 * frequency)
        readings = [reading - offset for reading in tail_reads(time, run["vi"], run["vq"], start, stop, frequency)]
        vector = settled(readings)
        drive = phasor(time, run["vin"], frequency, stop, periods)
        conversion = vector / drive.conjugate()
        gain = at_frequency(rf, "lna", frequency).conjugate() * conversion
        parameters[f"GAIN_{label}_DB"] = 20.0 * math.log10(abs(gain))
        parameters[f"PHASE_{label}_DEG"] = math.degrees(cmath.phase(gain))
        figures[f"core_tail_{label.lower()}_db"] = 20.0 * math.log10(abs(vector) / abs(readings[-1]))
        figures[f"core_tone_{label.lower()}_ns"] = 1e9 * (stop - start)
        if label == "3G":
            current = phasor(time, run["irf"], frequency, stop, periods)
            figures["core_conversion_kohm"] = 1e-3 * abs(vector / current)
            parameters["IQ_PHASE_ERROR_DEG"] = quadrature_error(time, run["g0"], run["g90"], run["g180"],
                                                                run["g270"], frequency, stop, periods)
    parameters["OFFSET_I_V"] = offset.real
    parameters["OFFSET_Q_V"] = offset.imag
    gain_3g = 10.0 ** (parameters["GAIN_3G_DB"] / 20.0)
    figures["lna_gain"] = abs(at_frequency(rf, "lna", FREQUENCY))
    figures["balun_gm_ms"] = 1e3 * abs(at_frequency(rf, "gm", FREQUENCY))

    # Take the TIA pole, transimpedance and I/Q gain error
    figures["tia_bandwidth_mhz"] = 1e-6 * bandwidth(baseband_i["frequency"], baseband_i["zt"])
    figures["transimpedance_kohm"] = 1e-3 * baseband_i["zt"][0]
    parameters["IQ_GAIN_ERROR_DB"] = 20.0 * math.log10(baseband_i["zt"][0] / baseband_q["zt"][0])

    # Match the cubic to the 1 dB compression of the TIA's static transfer
    # The TIA clips hard, so a cubic fitted to the nearly linear part would move with its range.
    output_1db = compression_point(static["i-sweep"], static["vout"])
    parameters["IIP3_V"] = intercept_from_compression(output_1db, gain_3g)
    figures["tia_output_1db_v"] = output_1db

    # Estimate the noise as the noise bench combines it
    factor = noise_factor(scalars["s_front"], scalars["s_third"], scalars["h_front"],
                          scalars["s_baseband"], gain_3g / 2.0, celsius)
    parameters["NOISE_DENSITY"] = input_noise_density(factor)
    figures["nf_estimate_db"] = 10.0 * math.log10(factor)

    # Refer each coupler's short-circuit current into the input node back to the antenna
    # The square drive's harmonics are left out. At typical the levels read 0.6 to 0.9 dB below
    # those of the loopback bench.
    node = complex(scalars["z_pad_re"], scalars["z_pad_im"])
    transfer = at_frequency(rf, "input", FREQUENCY)
    parameters["LOOPBACK"] = []
    for step in range(1, 5):
        injected = phasor(loopback["time"], loopback[f"step{step}"], FREQUENCY,
                         loopback["time"][-1], 4)
        level = injected * node / transfer
        parameters["LOOPBACK"].append(level)
        figures[f"loopback_step{step}_dbv"] = 20.0 * math.log10(abs(level))

    parameters["S11"] = list(zip(rf["frequency"], rf["s11_re"], rf["s11_im"]))
    return parameters, figures


def corner_file(parameters, corner, path, run="no run folder"):
    """Write the corner's parameters as SystemVerilog."""
    today = datetime.date.today().isoformat()
    lines = [
        f"// Generated by model/model_bench.py (model bench of signoff/jujra.toml) at corner {corner}",
        f"// on {today}, {run}. Fitted to block benches at the same corner. Do not edit.",
        "",
    ]
    for name in ("GAIN_1G75_DB", "GAIN_3G_DB", "GAIN_3G5_DB", "PHASE_1G75_DEG", "PHASE_3G_DEG",
                 "PHASE_3G5_DEG", "STEP_FAST_S", "STEP_SLOW_S", "STEP_SLOW_SHARE", "IIP3_V", "NOISE_DENSITY", "IQ_GAIN_ERROR_DB",
                 "IQ_PHASE_ERROR_DEG", "OFFSET_I_V", "OFFSET_Q_V"):
        lines.append(f"localparam real {name} = {parameters[name]:.6e};")
    for part, attribute in (("re", "real"), ("im", "imag")):
        lines += ["", f"function automatic real loopback_{part}(input int k);", "  case (k)"]
        for index, level in enumerate(parameters["LOOPBACK"][:3]):
            lines.append(f"    {index}: return {getattr(level, attribute):.6e};")
        lines += [f"    default: return {getattr(parameters['LOOPBACK'][3], attribute):.6e};",
                  "  endcase", "endfunction"]
    table = parameters["S11"]
    lines += ["", f"localparam int S11_POINTS = {len(table)};"]
    for column, name in ((0, "s11_frequency_hz"), (1, "s11_re"), (2, "s11_im")):
        lines += ["", f"function automatic real {name}(input int k);", "  case (k)"]
        for index, row in enumerate(table[:-1]):
            lines.append(f"    {index}: return {row[column]:.6e};")
        lines += [f"    default: return {table[-1][column]:.6e};", "  endcase", "endfunction"]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, seed):
    """Gain, reflection, noise and two tones on the model."""
    figures = {}
    noise_path = folder / "model_noise.dat"
    tone_path = folder / "model_tones.dat"
    lines = []
    for frequency in (1.75e9, 3e9, 3.5e9):
        lines += [line.replace("result off", f"result off{frequency:.0f}")
                  .replace("result on", f"result on{frequency:.0f}")
                  for line in simulate.gain_lines(frequency, LEVEL_DBM, 4000)]
    lines += simulate.reflection_lines(1.75e9, 3.5e9, S11_POINTS)
    lines += simulate.record_lines(noise_path.name, NOISE_SAMPLES)
    lines += simulate.record_lines(tone_path.name, TONE_SAMPLES, TONES, TWO_TONE_DBM)
    print("Running the model in Icarus", flush=True)
    results = simulate.run(folder, folder, lines, seed)

    for frequency, label in ((1.75e9, "1g75"), (3e9, "3g"), (3.5e9, "3g5")):
        key = f"{frequency:.0f}"
        picked = {name.replace(key, ""): value for name, value in results.items() if key in name}
        if len(picked) != 4:
            raise ExtractionError(f"model gave no gain at {frequency:g} Hz")
        figures[f"model_gain_{label}_db"] = simulate.gain_db(picked, LEVEL_DBM)
        if label == "3g":
            figures["model_offset_i_mv"] = 1e3 * picked["off_i"]
            figures["model_offset_q_mv"] = 1e3 * picked["off_q"]
            figures["model_vector_deg"] = math.degrees(math.atan2(picked["on_q"] - picked["off_q"],
                                                                  picked["on_i"] - picked["off_i"]))
    if len([name for name in results if name.startswith("s11_")]) != S11_POINTS:
        raise ExtractionError("model gave no reflection sweep")
    figures["s11_db"] = simulate.worst_reflection_db(results, S11_POINTS)

    # Refer the noise floor in 1 MHz to the input through the model's own gain
    gain = 10.0 ** (figures["model_gain_3g_db"] / 20.0)
    density = simulate.noise_density(simulate.read_record(noise_path, NOISE_SAMPLES)) / gain ** 2
    floor_dbm = 10.0 * math.log10(density * 1e6 / (2.0 * 50.0) / 1e-3)
    figures["noise_floor_dbm"] = floor_dbm
    figures["dynamic_range_db"] = -30.0 - floor_dbm

    # Compare the two tones with their products either side
    record = simulate.read_record(tone_path, TONE_SAMPLES)
    fundamental = np.mean([simulate.tone_amplitude(record, tone) for tone in TONES])
    product = np.mean([simulate.tone_amplitude(record, tone) for tone in PRODUCTS])
    figures["iip3_dbm"] = intercept_from_tones(TWO_TONE_DBM, fundamental, product)
    return figures


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    celsius = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    cpu = {}
    prepare(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    scalars, rf, baseband_i, baseband_q, static = measure_front(folder, cpu)
    core_run, core, loopback = measure_core(folder, scalars, rf, cpu)
    parameters, figures = fit(scalars, rf, baseband_i, baseband_q, static, core_run, core, loopback, celsius)
    receiver = measure_receiver(folder, cpu)

    # Settle the model as the receiver settles after the tone starts
    fast, slow, share = receiver["step"]
    parameters.update(STEP_FAST_S=fast, STEP_SLOW_S=slow, STEP_SLOW_SHARE=share)
    figures["step_fast_ns"] = 1e9 * fast
    figures["step_slow_ns"] = 1e9 * slow
    figures["step_slow_share"] = share
    figures["model_settle_ns"] = 1e9 * settling_time(fast, slow, share)
    figures["receiver_tone_ns"] = receiver["receiver_tone_ns"]

    run = (f"run folder {os.path.relpath(folder, ROOT)} ({os.environ.get('SIGNOFF_PROCESS', '')}, "
           f"{os.environ.get('SIGNOFF_VDD', '')} V, {os.environ['SIGNOFF_TEMP']} C)")
    corner_file(parameters, corner, folder / "rx_corner.svh", run)
    print("Wrote rx_corner.svh", flush=True)

    before = cpu_seconds()
    figures.update(run_model(folder, seed))
    cpu["model"] = cpu_seconds() - before
    figures["gain_db"] = figures["model_gain_3g_db"]
    figures["receiver_gain_db"] = receiver["receiver_gain_db"]
    figures["receiver_tail_ratio"] = receiver["receiver_tail_ratio"]
    figures["agreement_db"] = abs(figures["gain_db"] - receiver["receiver_gain_db"])

    # Compare the vector's direction for the receiver bench's sine, whose envelope is -j
    # The model turns against the input's phase, so its vector for -j lies 90 degrees above that for 1.
    receiver_deg = math.degrees(math.atan2(receiver["receiver_q_on"] - receiver["receiver_q_off"],
                                           receiver["receiver_i_on"] - receiver["receiver_i_off"]))
    difference = figures.pop("model_vector_deg") + 90.0 - receiver_deg
    figures["phase_agreement_deg"] = abs((difference + 180.0) % 360.0 - 180.0)
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds

    for name in ("agreement_db", "iip3_dbm", "dynamic_range_db", "gain_db", "s11_db"):
        print(f"{name} = {figures.pop(name):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def reflection_main():
    """The model's input reflection alone, from the front-end sweep at the corner.

    Every other parameter is left neutral, since the reflection depends on none of them. This
    short run carries the model_s11 row, so that a fault aimed at it reruns no transient.
    """
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    cpu = {}
    prepare(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    scalars, rf, baseband_i, baseband_q, static = measure_front(folder, cpu)
    parameters = {name: 0.0 for name in ("GAIN_1G75_DB", "GAIN_3G_DB", "GAIN_3G5_DB",
                                         "PHASE_1G75_DEG", "PHASE_3G_DEG", "PHASE_3G5_DEG",
                                         "NOISE_DENSITY", "IQ_GAIN_ERROR_DB", "IQ_PHASE_ERROR_DEG",
                                         "OFFSET_I_V", "OFFSET_Q_V")}
    parameters.update(STEP_FAST_S=1e-8, STEP_SLOW_S=1e-8, STEP_SLOW_SHARE=0.0, IIP3_V=1.0, LOOPBACK=[0j] * 4)
    parameters["S11"] = list(zip(rf["frequency"], rf["s11_re"], rf["s11_im"]))
    run = f"run folder {os.path.relpath(folder, ROOT)}, input reflection alone, other parameters neutral"
    corner_file(parameters, corner, folder / "rx_corner.svh", run)

    print("Running the model's reflection sweep in Icarus", flush=True)
    results = simulate.run(folder, folder, simulate.reflection_lines(1.75e9, 3.5e9, S11_POINTS), seed)
    if len([name for name in results if name.startswith("s11_")]) != S11_POINTS:
        raise ExtractionError("model gave no reflection sweep")
    print(f"s11_db = {simulate.worst_reflection_db(results, S11_POINTS):.4f}")
    print(f"cpu_front_s = {cpu['front']:.4f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["reflection"]:
            reflection_main()
        elif sys.argv[1:]:
            raise ValueError(f"unknown mode {' '.join(sys.argv[1:])}")
        else:
            main()
    except (ExtractionError, OSError, KeyError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
