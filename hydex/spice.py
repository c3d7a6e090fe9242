"""Run ngspice decks for the command benches."""

import os
import pathlib
import re
import shutil
import subprocess
import threading

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
KIT_CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ROOT = pathlib.Path(__file__).resolve().parent.parent

# ngspice prints these on a voided run while still exiting 0
# ngspice lowercases the .model line, so a co-simulation image under a path with capitals is not found,
# and the deck runs on with its digital outputs stuck.
FATAL = re.compile(r"^[ \t]*(Error|ERROR)\b|doAnalyses: |Timestep too small|simulation\(s\) aborted|"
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
    """Kit's .spiceinit with a single solver thread.

    Runs side by side share a folder, and an ngspice that read the file while another run was
    rewriting it started without the kit's device models. So the file is written only when it
    differs, and then whole, by a rename.
    """
    text = "set num_threads=1\n" + KIT_SPICEINIT.read_text()
    path = pathlib.Path(folder) / ".spiceinit"
    try:
        if path.read_text() == text:
            return
    except OSError:
        pass
    part = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    part.write_text(text)
    os.replace(part, path)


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
    line = fatal(text)
    if line is not None:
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


# SESSIONS

# A transient stopped at a breakpoint reports itself through doAnalyses before it says that it was
# interrupted, as a pause or, in some builds, with the message of an iteration limit.
STOPPED = re.compile(r"condition met: stop[^\n]*\n"
                     r"(doAnalyses: (pause requested|Too many iterations without convergence)\n)"
                     r"\s*(\w+ )?simulation interrupted")


def fatal(output):
    """Line of OUTPUT from the first message that voids a run, or None. A transient stopped at a
    breakpoint is not voided."""
    stopped = STOPPED.search(output)
    if stopped:
        output = output[:stopped.start(1)] + output[stopped.end(1):]
    bad = FATAL.search(output)
    return output[bad.start():].split("\n", 1)[0].strip()[:200] if bad else None


class Session:
    """An ngspice process that takes its commands one at a time through a pipe, so that a transient
    can stop at a breakpoint, be measured and go on. close() returns its CPU time."""

    def __init__(self, deck, folder, name="session"):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder)
        deck_path = folder / f"{name}.sp"
        deck_path.write_text(deck)
        self.name = folder / name
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise SimulationError("ngspice is not on PATH")
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        env.setdefault("PDK_ROOT", "/opt/pdk")
        self.log = open(folder / f"{name}.log", "w")
        self.child = subprocess.Popen([ngspice, "-p", deck_path.name], cwd=folder, env=env, text=True,
                                      stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.cpu = None
        try:
            self.command("echo loaded")
        except SimulationError:
            self.end()
            raise

    def command(self, text):
        """Run one command and return what ngspice printed for it. Raise on any ngspice failure."""
        self.count += 1
        marker = f"@@{self.count}@@"
        try:
            self.child.stdin.write(f"{text}\necho {marker}\n")
            self.child.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice has ended before '{text}' in {self.name}.log") from None
        lines = []
        for line in self.child.stdout:
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.log.write("".join(lines))
            raise SimulationError(f"ngspice ended during '{text}', see {self.name}.log")
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        bad = fatal(output)
        if bad:
            raise SimulationError(f"ngspice reported '{bad}' on '{text}', see {self.name}.log")
        return output

    def close(self):
        """End the process, and return its CPU time in seconds. Raise when it did not end cleanly."""
        if self.cpu is None:
            try:
                self.child.stdin.write("quit\n")
                self.child.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.child.stdout.read())
            _, status, usage = os.wait4(self.child.pid, 0)
            self.child.returncode = os.waitstatus_to_exitcode(status)
            self.cpu = usage.ru_utime + usage.ru_stime
            self.log.close()
            if self.child.returncode != 0:
                raise SimulationError(f"ngspice exited {self.child.returncode}, see {self.name}.log")
        return self.cpu

    def __enter__(self):
        return self

    def end(self):
        """Stop the process after a failure, and keep its CPU time."""
        if self.cpu is None:
            self.child.kill()
            self.child.stdout.close()
            _, _, usage = os.wait4(self.child.pid, 0)
            self.cpu = usage.ru_utime + usage.ru_stime
            self.log.close()
        return self.cpu

    def __exit__(self, kind, value, trace):
        if kind is not None:
            self.end()
        return False
