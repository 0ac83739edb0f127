"""Jujra model runs in Icarus"""

import math
import pathlib
import subprocess

import numpy as np

from extract import ExtractionError, amplitude

MODEL = pathlib.Path(__file__).resolve().parent / "rx_model.sv"
SETTLE_NS = 300


def testbench(lines, seed):
    body = "\n".join("    " + line for line in lines)
    return f"""`timescale 1ns/1ps
module model_tb;
  logic clk = 0;
  real lo_freq_hz = 3.0e9, rf_re = 0.0, rf_im = 0.0;
  logic [3:0] lb_step = 4'b0000;
  real i_out, q_out, refl_re, refl_im;
  real sum_i, sum_q, t, level, tone1, tone2;
  integer file;

  rx_model #(.SEED({seed})) dut (.clk, .lo_freq_hz, .rf_re, .rf_im, .lb_step,
                               .i_out, .q_out, .refl_re, .refl_im);

  always #0.5 clk = ~clk;

  initial begin
{body}
    $finish;
  end
endmodule
"""


def run(folder, corner_folder, lines, seed, name="model"):
    """Compile the model with a corner's parameters and run a generated testbench."""
    folder = pathlib.Path(folder)
    bench = folder / f"{name}_tb.sv"
    binary = folder / f"{name}_tb.vvp"
    bench.write_text(testbench(lines, seed))
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(corner_folder), "-o", str(binary), str(bench), str(MODEL)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise ExtractionError("iverilog failed: " + compile_run.stderr.strip())
    simulation = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    if simulation.returncode != 0 or "error" in simulation.stderr.lower():
        raise ExtractionError("vvp failed: " + simulation.stderr.strip())
    results = {}
    for line in simulation.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "result":
            results[words[1]] = float(words[2])
    return results


def average_lines(name, nanoseconds):
    """Testbench lines that settle, then average I and Q over a window."""
    return [
        f"#{SETTLE_NS};",
        "sum_i = 0.0; sum_q = 0.0;",
        f"repeat ({nanoseconds}) begin @(posedge clk); sum_i += i_out; sum_q += q_out; end",
        f'$display("result {name}_i %.9e", sum_i / {nanoseconds});',
        f'$display("result {name}_q %.9e", sum_q / {nanoseconds});',
    ]


def gain_lines(frequency, level_dbm, nanoseconds=1000):
    """Offset with the input off, then the vector of a tone at phase 0."""
    lines = [f"lo_freq_hz = {frequency:.6e}; rf_re = 0.0; rf_im = 0.0;"]
    lines += average_lines("off", nanoseconds)
    lines += [f"rf_re = {amplitude(level_dbm):.9e};"]
    lines += average_lines("on", nanoseconds)
    lines += ["rf_re = 0.0;"]
    return lines


def gain_db(results, level_dbm):
    vector = math.hypot(results["on_i"] - results["off_i"], results["on_q"] - results["off_q"])
    return 20.0 * math.log10(vector / amplitude(level_dbm))


def reflection_lines(start, stop, points):
    """Reflection of a unit wave across the band."""
    lines = ["rf_re = 1.0; rf_im = 0.0;"]
    for index in range(points):
        frequency = start + (stop - start) * index / (points - 1)
        lines += [
            f"lo_freq_hz = {frequency:.6e}; @(posedge clk); @(posedge clk);",
            f'$display("result s11_{index} %.9e", 20.0 * $log10($sqrt(refl_re * refl_re + refl_im * refl_im)));',
        ]
    lines += ["rf_re = 0.0; lo_freq_hz = 3.0e9;"]
    return lines


def worst_reflection_db(results, points):
    values = [results[f"s11_{index}"] for index in range(points)]
    return max(values)


def record_lines(path, samples, tones=(), level_dbm=None):
    """Record I and Q at every nanosecond, with one or two tones offset from the LO."""
    lines = [f'file = $fopen("{path}", "w");', "#0.25;"]
    if tones:
        a = amplitude(level_dbm)
        lines += [f"level = {a:.9e}; tone1 = {tones[0]:.6e}; tone2 = {tones[1]:.6e};"]
    lines += [f"for (int k = 0; k < {SETTLE_NS + samples}; k++) begin"]
    if tones:
        lines += [
            "  t = k * 1e-9;",
            "  rf_re = level * ($cos(6.283185307179586 * tone1 * t) + $cos(6.283185307179586 * tone2 * t));",
            "  rf_im = level * ($sin(6.283185307179586 * tone1 * t) + $sin(6.283185307179586 * tone2 * t));",
        ]
    lines += [
        "  @(posedge clk);",
        f'  if (k >= {SETTLE_NS}) $fdisplay(file, "%.9e %.9e", i_out, q_out);',
        "end",
        "$fclose(file);",
        "rf_re = 0.0; rf_im = 0.0;",
    ]
    return lines


def read_record(path, samples):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape != (samples, 2):
        raise ExtractionError(f"{path}: expected {samples} samples of I and Q")
    return data[:, 0] + 1j * data[:, 1]


def tone_amplitude(record, frequency, step=1e-9):
    """Magnitude of a tone in a complex record, at an exact bin, both senses of rotation."""
    time = np.arange(len(record)) * step
    centred = record - np.mean(record)
    return math.hypot(*(abs(np.mean(centred * np.exp(sense * 2j * math.pi * frequency * time)))
                        for sense in (-1.0, 1.0)))


def noise_density(record, step=1e-9, low=0.2e6, high=5e6, segments=16):
    """One-sided density of the I channel, V^2/Hz, averaged over a band below the TIA pole."""
    channel = np.real(record)
    length = len(channel) // segments
    window = np.hanning(length)
    spectra = []
    for index in range(segments):
        piece = channel[index * length:(index + 1) * length]
        piece = (piece - np.mean(piece)) * window
        spectra.append(2.0 * step * np.abs(np.fft.rfft(piece)) ** 2 / np.sum(window ** 2))
    spectrum = np.mean(spectra, axis=0)
    frequency = np.fft.rfftfreq(length, step)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3:
        raise ExtractionError("record too short for the noise band")
    return float(np.mean(spectrum[band]))
