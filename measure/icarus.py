# ==============================================================================
# icarus.py    compile and play sampled records through the model
# ==============================================================================
import json
import math
import subprocess
from pathlib import Path

import numpy as np

from measure.signals import MeasureError

ROOT        = Path(__file__).resolve().parents[1]
SOURCES     = [ROOT / "model" / "gain_block_model.sv", ROOT / "model" / "gain_block_model_tb.sv"]
TESTBENCH   = "gain_block_model_tb"
TIMEOUT     = 600

# Module parameters of the model and whether each is an integer
PARAMETERS = {
    "A1":           False,
    "A3":           False,
    "POLE1_HZ":     False,
    "POLE2_HZ":     False,
    "NOISE_V_RTHZ": False,
    "SAMPLE_RATE":  False,
    "SEED":         True,
}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def check_parameters(parameters):
    """The model's parameters, complete, finite and of the right kind."""
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise MeasureError(f"model parameters: missing {' '.join(missing) or 'none'}, "
                           f"unknown {' '.join(unknown) or 'none'}")
    for name, integer in PARAMETERS.items():
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"model parameter {name} is {value!r}, not a number")
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is {value}, not finite")
        if integer and value != int(value):
            raise MeasureError(f"model parameter {name} is {value}, not a whole number")
    for name in ("A1", "POLE1_HZ", "POLE2_HZ", "SAMPLE_RATE"):
        if not parameters[name] > 0:
            raise MeasureError(f"model parameter {name} is {parameters[name]}, not positive")
    if parameters["NOISE_V_RTHZ"] < 0:
        raise MeasureError("model parameter NOISE_V_RTHZ is negative")
    return dict(parameters)


def write_parameters(path, parameters):
    check_parameters(parameters)
    Path(path).write_text(json.dumps(parameters, indent=2) + "\n")


def read_parameters(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasureError(f"cannot read model parameters {path}: {error}") from None
    if not isinstance(parameters, dict):
        raise MeasureError(f"{path}: model parameters must be one object")
    return check_parameters(parameters)


# ------------------------------------------------------------------------------
# Compile and play
# ------------------------------------------------------------------------------

def run_tool(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{what} did not run: {error}") from None
    if result.returncode != 0:
        lines = (result.stderr + result.stdout).strip().splitlines()
        raise MeasureError(f"{what} failed: {lines[-1] if lines else 'no message'}")
    return result


def compile_model(parameters, folder, name="model"):
    """Compile the model testbench with the given parameters; return the vvp file."""
    check_parameters(parameters)
    folder = Path(folder).resolve()
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    for key, value in parameters.items():
        text = str(int(value)) if PARAMETERS[key] else repr(float(value))
        command.append(f"-P{TESTBENCH}.{key}={text}")
    run_tool(command + [str(source) for source in SOURCES], folder, "iverilog")
    return image


def play(image, samples, folder, name):
    """Output samples of the model for the input samples, one per clock."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise MeasureError(f"{name}: the stimulus must be a non-empty list of finite samples")
    folder = Path(folder).resolve()
    stimulus = folder / f"{name}_in.txt"
    response = folder / f"{name}_out.txt"
    response.unlink(missing_ok=True)
    np.savetxt(stimulus, samples, fmt="%.12e")

    run_tool(["vvp", "-n", str(image), f"+stimulus={stimulus.name}",
              f"+response={response.name}"], folder, f"vvp {name}")
    try:
        output = np.loadtxt(response, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{name}: cannot read the model's response: {error}") from None
    if output.shape != samples.shape:
        raise MeasureError(f"{name}: {output.size} output samples for {samples.size} inputs")
    return output
