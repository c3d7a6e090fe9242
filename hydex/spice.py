"""Run ngspice decks for the command benches."""

import os
import pathlib
import re
import shutil
import subprocess

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
KIT_CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ROOT = pathlib.Path(__file__).resolve().parent.parent

# ngspice prints these on a voided run while still exiting 0
# ngspice lowercases the .model line, so a co-simulation image under a path with capitals is not found,
# and the deck runs on with its digital outputs stuck.
FATAL = re.compile(r"^\s*(Error|ERROR)\b|doAnalyses: |Timestep too small|simulation\(s\) aborted|"
                   r"could not find a valid modelname|unknown subckt|Unable to find definition|"
                   r"Unable to open input file|mismatched XSPICE/co-simulator", re.M)


class SimulationError(RuntimeError):
    """A run that failed, with the CPU seconds it spent where ngspice ran."""

    def __init__(self, message, cpu_s=0.0):
        super().__init__(message)
        self.cpu_s = cpu_s


def signoff_paths():
    """Header and cell netlist that signoff hands a command bench."""
    try:
        return pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def work_dir():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path.mkdir(parents=True, exist_ok=True)
    return path


def write_spiceinit(folder):
    """Kit's .spiceinit with a single solver thread."""
    text = KIT_SPICEINIT.read_text()
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + text)


def run(deck, folder, name="run"):
    """Run DECK (text) in FOLDER and return ngspice's CPU time in seconds. Raise on any ngspice failure."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")

    # The child is reaped here, so its CPU time stays its own when benches run decks side by side.
    with open(log_path, "w") as log:
        child = subprocess.Popen([ngspice, "-b", deck_path.name], cwd=folder, env=env,
                                 stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    bad = FATAL.search(text)
    if bad:
        line = text[bad.start():].split("\n", 1)[0].strip()[:200]
        raise SimulationError(f"ngspice reported '{line}' on {deck_path}, see {log_path}", cpu)
    if child.returncode != 0:
        raise SimulationError(f"ngspice exited {child.returncode} on {deck_path}, see {log_path}", cpu)
    return cpu


def header_and_cells(kit_cells=False):
    """Lines that pull in the corner's models and the listed cells.

    signoff's netlist holds only the kit cells that the listed cells use, so a bench that drives
    its own kit cells asks for the kit's library as well. ngspice keeps the first of two equal
    definitions.
    """
    header, cells = signoff_paths()
    text = f'.include "{header}"\n.include "{cells}"\n'
    if kit_cells:
        text += f'.include "{KIT_CELLS}"\n'
    return text


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt_1v20_27C"), float(os.environ.get("SIGNOFF_VDD", "1.2"))
