"""Build and run the real-number model of the port under Verilator."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "scupl_pulse_tb.sv", ROOT / "model" / "scupl_pulse.sv"]
TOP = "scupl_pulse_tb"

PARAMETERS = ("fc_hz", "kick_v", "limit_v", "growth_s", "enable_s", "decay_s", "leakage", "launch_s")
STEP = 20e-12
PRBS_PERIOD = 32767

# output file
MAGIC = b"SCUPLWAV"
HEADER = np.dtype([("magic", "S8"), ("step", "<f8"), ("count", "<u8")])
SAMPLE = np.dtype("<f8")


class ModelError(RuntimeError):
    pass


def build(out_dir):
    """Verilate and compile the testbench into out_dir, returning the executable."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator is not on PATH")
    version = subprocess.run([verilator, "--version"], capture_output=True, text=True).stdout.strip()
    if not version.startswith("Verilator 5"):
        raise ModelError(f"the model needs Verilator 5 with timing, PATH gives {version!r}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    # Every delay in the model and the bench is a positive step, which
    # --no-sched-zero-delay needs.
    command = [verilator, "--binary", "-j", "1", "--no-sched-zero-delay",
               "--Mdir", str(out_dir), "--top-module", TOP, "-o", TOP,
               *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    executable = out_dir / TOP
    if result.returncode != 0 or not executable.is_file():
        raise ModelError(f"verilator build failed with code {result.returncode}\n"
                         f"{result.stdout[-4000:]}\n{result.stderr[-4000:]}")
    return executable


def plusargs(parameters):
    keys = set(parameters)
    missing = [name for name in PARAMETERS if name not in keys]
    extra = sorted(keys - set(PARAMETERS))
    if missing or extra:
        raise ModelError(f"model parameters missing {missing}, unknown {extra}")
    arguments = []
    for name in PARAMETERS:
        value = float(parameters[name])
        if not np.isfinite(value):
            raise ModelError(f"model parameter {name} is {value}")
        arguments.append(f"+{name}={value!r}")
    return arguments


def run(executable, parameters, out_path, pattern=None, prbs_bits=None, step=STEP, bits_out=None):
    """Run the model on a pattern or a PRBS15 stream and return (step, samples)."""
    arguments = [str(executable), *plusargs(parameters), f"+out={out_path}", f"+step_s={float(step)!r}"]
    if pattern is not None and prbs_bits is not None:
        raise ModelError("give a pattern or a PRBS length, not both")
    if pattern is not None:
        if not pattern or set(pattern) - {"0", "1"}:
            raise ModelError(f"pattern {pattern!r} is not a string of 0 and 1")
        arguments.append(f"+pattern={pattern}")
    if prbs_bits is not None:
        if int(prbs_bits) < 1:
            raise ModelError(f"PRBS length {prbs_bits} is not positive")
        arguments.append(f"+prbs_bits={int(prbs_bits)}")
    if bits_out is not None:
        arguments.append(f"+bits_out={bits_out}")

    Path(out_path).unlink(missing_ok=True)
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run failed with code {result.returncode}\n"
                         f"{result.stdout[-4000:]}\n{result.stderr[-4000:]}")
    return read_output(out_path)


def read_output(path):
    """Step and port samples from a model output file."""
    try:
        raw = Path(path).read_bytes()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from error
    if len(raw) < HEADER.itemsize:
        raise ModelError(f"{path}: {len(raw)} bytes, shorter than the header")
    header = np.frombuffer(raw, HEADER, count=1)[0]
    if header["magic"] != MAGIC:
        raise ModelError(f"{path}: not a model output file")
    step, count = float(header["step"]), int(header["count"])
    if not (np.isfinite(step) and step > 0):
        raise ModelError(f"{path}: step {step} is not a positive time")
    expected = HEADER.itemsize + count * SAMPLE.itemsize
    if len(raw) != expected:
        raise ModelError(f"{path}: {len(raw)} bytes for {count} samples, expected {expected}")
    samples = np.frombuffer(raw, SAMPLE, offset=HEADER.itemsize).astype(float)
    if not np.all(np.isfinite(samples)):
        index = int(np.nonzero(~np.isfinite(samples))[0][0])
        raise ModelError(f"{path}: sample {index} is not finite")
    return step, samples


def prbs15(count):
    """x^15 + x^14 + 1 from a seed of all ones, as the testbench makes it."""
    state = (1 << 15) - 1
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bits[index] = (state >> 14) & 1
        feedback = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | feedback) & 0x7FFF
    return bits


def read_bits(path):
    text = Path(path).read_text().strip()
    if not text or set(text) - {"0", "1"}:
        raise ModelError(f"{path}: not a string of 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m scupl.model OUT_DIR")
    print(build(sys.argv[1]))
