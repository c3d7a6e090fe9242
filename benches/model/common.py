import math
import pathlib
import re
import threading

from hydex import bandsearch, spice
from hydex.edges import WaveformError


# LOOP PLAN
F_REF = 125e6
T_REF = 1 / F_REF
RATIO = bandsearch.TARGET_RATIO  # spread centre
F_TARGET = RATIO * F_REF
ICP_NOMINAL_CODE = 3
WINDOW_MARGIN = 0.3  # control window 0.3 V to vdd - 0.3 V
NOMINAL_RATIO = 25


class BenchError(RuntimeError):
    pass


def rail(bit):
    """Net of a static logic level. A brace expression in a node's place would name a new node."""
    return "vdd" if bit else "0"


# SUBCIRCUIT PORTS
# Instances of our own cells are wired by port name, so a changed port list fails loudly.

def subcircuit_ports(netlist, name):
    text = re.sub(r"\n\+", " ", netlist.read_text())
    match = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)$", text, re.M | re.I)
    if match is None:
        raise BenchError(f"{netlist} holds no subcircuit {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def instance(label, cell, ports, nets):
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"{cell} has ports {', '.join(unknown)} that this bench does not wire")
    return f"{label} " + " ".join(nets[port] for port in ports) + f" {cell}"


def controls(names, levels, vdd):
    """Static control lines, each from its own source behind about 1 kohm of rppd."""
    lines = []
    for name in names:
        level = vdd if levels.get(name, 0) else 0.0
        lines += [f"v{name} {name}_src 0 dc {level}", f"xr{name} {name}_src {name} 0 rppd w=1u l=3u b=0"]
    return lines


# PFD INPUT LOADS
# hydex_pfd's ref pin drives a flip-flop's clock and the wide register's delay chain, its fb pin a
# flip-flop's clock. Those kit cells stand for the PFD on a clock net, because the whole PFD's
# latches leave every operating point to gmin stepping.

def pfd_pin_loads(net, pin):
    lines = [f"xpfd_{pin}_ff {pin}_q {pin}_qn {net} vdd vdd vdd 0 sg13g2_dfrbp_1"]
    if pin == "ref":
        lines.append(f"xpfd_{pin}_late {pin}_late {net} vdd 0 sg13g2_dlygate4sd3_1")
    return lines


# CPU OF EACH DECK
DECK_CPU = {}


def spice_slots(jobs):
    """Semaphore that lets at most JOBS ngspice runs go at once, whatever the thread pools hold."""
    if not jobs.isdigit() or int(jobs) < 1:
        raise BenchError(f"HYDEX_SPICE_JOBS is '{jobs}', not a whole number of at least 1")
    return threading.BoundedSemaphore(int(jobs))


SPICE_SLOTS = spice_slots("2")


def simulate(deck, folder, name):
    with SPICE_SLOTS:
        cpu = spice.run(deck, folder, name=name)
    DECK_CPU[str(pathlib.Path(folder).name)] = cpu
    return cpu


# ECHOED FIGURES

ECHOED = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)


def echoed(path, names):
    """Values that a deck echoed as 'name = number', every one of NAMES present once and finite."""
    text = pathlib.Path(path).read_text(errors="replace")
    found = {}
    for name, value in ECHOED.findall(text):
        if name in found:
            raise WaveformError(f"{path} echoes {name} twice")
        found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise WaveformError(f"{path} echoes no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise WaveformError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise WaveformError(f"{path}: {name} is {values[name]}")
    return values


def bits(name, count, value):
    return {f"{name}{bit}": value >> bit & 1 for bit in range(count)}


def alter_lines(levels, vdd):
    return [f"alter v{name} dc={vdd if level else 0}" for name, level in levels.items()]
