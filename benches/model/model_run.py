import math
import pathlib
import re
import shutil
import subprocess

import numpy as np

from hydex import spice
from hydex.edges import WaveformError
from model import fit as monitor_fit
from model import loop
from benches.model.common import BenchError

# The real-number models close around the RTL in Icarus, as the logic testbench compiles them.
RELOCK_PHASES = 8
POSITION_PHASES = 2  # at each band position
FIGURE = re.compile(r"^FIGURE ([a-z][a-z0-9_]*) (\S+)$", re.M)
MONITOR_LINE = re.compile(r"^MON (MON_[IQ][0-2]) (-?\d+)$", re.M)
TB_ERROR = re.compile(r"^(TB ERROR|MODEL ERROR).*$", re.M)


def compile_model(folder):
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not on PATH")
    sources = [spice.ROOT / "model/hydex_param_pkg.sv"]
    sources += sorted(path for path in (spice.ROOT / "model").glob("*.sv") if path.name != "hydex_param_pkg.sv")
    sources += sorted((spice.ROOT / "rtl").glob("*.sv"))
    sources += [spice.ROOT / "benches/model/hydex_pulse_watch.sv", spice.ROOT / "benches/model/hydex_model_tb.sv"]
    command = [tools["iverilog"], "-g2012", "-I", str(spice.ROOT / "benches"), "-s", "hydex_model_tb", "-o", "model.vvp"]
    compiled = subprocess.run(command + [str(path) for path in sources], cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the model and RTL, see {folder / 'compile.log'}")
    return tools["vvp"]


def run_model(vvp, folder, params, case, extra=(), name=None):
    log = folder / f"{name or case}.log"
    with open(log, "w") as out:
        ran = subprocess.run([vvp, "-n", "model.vvp", f"+params={params}", f"+case={case}", *extra], cwd=folder,
                             stdout=out, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited {ran.returncode} on the {name or case} run, see {log}")
    return read_model_log(log)


def read_model_log(path):
    """Figures and monitor registers of a model run. An error line or a missing DONE fails the run."""
    text = pathlib.Path(path).read_text(errors="replace")
    error = TB_ERROR.search(text)
    if error:
        raise BenchError(f"{path}: {error.group(0)}")
    if not re.search(r"^DONE$", text, re.M):
        raise BenchError(f"{path}: the run ended before DONE")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise WaveformError(f"{path}: {name} {value} is not a number") from None
    registers = {}
    for name, value in MONITOR_LINE.findall(text):
        if name in registers:
            raise WaveformError(f"{path} prints {name} twice")
        registers[name] = int(value)
    return figures, registers


# LOCK FIGURES

def relock_worst(figures, phases=RELOCK_PHASES):
    times = []
    for k in range(phases):
        if f"relock_us_{k}" not in figures:
            raise BenchError(f"the relock run gave no time for return phase {k}")
        times.append(figures[f"relock_us_{k}"])
    worst = int(np.argmax(times))
    return times[worst], figures.get(f"relock_shift_ns_{worst}", math.nan)


def position_figures(found, phases=POSITION_PHASES):
    """Lock time, worst relock time, band and lock voltage of one band position's run."""
    missing = [name for name in ("lock_us", "band", "vctrl_lock_v") if name not in found]
    if missing:
        raise BenchError(f"the run gave no {', '.join(missing)}")
    relock, _ = relock_worst(found, phases)
    return {"lock_us": found["lock_us"], "relock_us": relock, "band": found["band"], "vctrl_v": found["vctrl_lock_v"]}


def sweep_worst(sweep, name):
    """Position with the largest NAME over SWEEP, a dict of position to figures, and that value."""
    if not sweep:
        raise BenchError("the band position sweep has no run")
    position = max(sweep, key=lambda each: sweep[each][name])
    return position, sweep[position][name]


# MONITOR

def monitor_error(registers, params_at_monitor):
    """Largest difference in dB between the monitor's fitted |H| at its three tones and the model's."""
    capture = monitor_fit.Capture.from_registers(registers)
    result = monitor_fit.fit(capture)
    expected = 20 * np.log10(np.abs(loop.jitter_transfer(params_at_monitor, np.array(result.tones_hz))))
    differences = np.array(result.jitter_db) - expected
    return float(np.max(np.abs(differences))), result, expected
