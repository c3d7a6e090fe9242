import dataclasses
import itertools
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from model import fit, monitor

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "monitor_rtl_tb.sv"
RTL = ROOT / "rtl" / "hydex_monitor.sv"

# Testbench phases are integers in 2^-16 of a delay-line LSB.
UNIT = 2**16
TRIM_STEP = 3 * UNIT // 4          # 1.5 ps a trim step on a 2 ps LSB
KP_SHIFT, KI_SHIFT = 5, 12         # type-2 loop, fn 0.311 MHz and zeta 1 at 125 MHz
MID_TRIM = 16
OFFSET = round(3.3 * UNIT)         # the null stops at trim 21, 0.45 LSB past the crossing
OFFSET_TRIM = 21
CAPTURE_LIMIT = 135_000            # reference edges from reset, capture and pipeline included
NULL_LIMIT = 3_200                 # 6 us wait and the longest null of 16 windows
CLK_Q_PS = 366                     # the sampler's latest answer, near balance
INSERTION_PS = 400                 # clock tree to the monitor, later than that answer
STATUS = ("edges", "done", "rail", "busy", "trim", "code") + fit.REGISTERS


# REFERENCE
# The logic's dither: x^31 + x^28 + 1 from a seed of 1, 12 steps a cycle, and the low 12 bits
# scaled to +-2995/256 LSB. The first code of a capture takes the value after the first advance.
def logic_dither(cycles):
    lfsr = 1
    values = np.empty(cycles, dtype=np.int64)
    for n in range(cycles):
        lfsr = ((lfsr << 12) & 0x7FFF_FFFF) | (((lfsr >> 19) ^ (lfsr >> 16)) & 0xFFF)
        values[n] = ((lfsr & 0xFFF) * 1497 >> 10) - 2995
    return values


def reference_codes(cycles=fit.CAPTURE_CYCLES, amplitudes=fit.AMPLITUDES_LSB):
    swing = monitor.drive(cycles, amplitudes) + logic_dither(cycles) / 256
    return monitor.MID_CODE + np.floor(swing + 0.5).astype(np.int64)


def loop_decisions(codes, offset):
    """Decisions of the testbench's loop and sampler, +1 where fb rose first."""
    fb_delay = integral = 0
    decisions = np.empty(len(codes), dtype=np.int64)
    for n, code in enumerate(codes):
        error = (int(code) - monitor.MID_CODE) * UNIT - fb_delay
        decisions[n] = 1 if error + offset > 0 else -1
        fb_delay += (error >> KP_SHIFT) + integral
        integral += error >> KI_SHIFT
    return decisions


def loop_error(frequency_hz):
    w = np.exp(2j * np.pi * np.asarray(frequency_hz) / fit.REFERENCE_HZ) - 1
    return w**2 / (w**2 + w / 2**KP_SHIFT + 1 / 2**KI_SHIFT)


# ICARUS

@dataclasses.dataclass
class Run:
    status: dict
    codes: np.ndarray
    decisions: np.ndarray

    def capture(self):
        return fit.Capture.from_registers({name: self.status[name] for name in fit.REGISTERS})


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH, the monitor logic cannot be simulated")
    path = tmp_path_factory.mktemp("monitor_rtl") / "monitor.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "monitor_rtl_tb", "-o", str(path), str(BENCH), str(RTL)],
                              capture_output=True, text=True)
    if compiled.returncode:
        pytest.fail(f"iverilog failed:\n{compiled.stderr}")
    return path


def simulate(image, folder, offset, limit, clk_q_ps=CLK_Q_PS, insertion_ps=INSERTION_PS):
    log = folder / f"decisions_{offset}.txt"
    amplitude = sum(value << (8 * tone) for tone, value in enumerate(fit.AMPLITUDES_LSB))
    arguments = ["vvp", "-n", str(image), f"+offset={offset}", f"+trim_step={TRIM_STEP}", f"+kp={KP_SHIFT}",
                 f"+ki={KI_SHIFT}", f"+amplitude={amplitude}", f"+limit={limit}", f"+log={log}",
                 f"+clk_q_ps={clk_q_ps}", f"+insertion_ps={insertion_ps}"]
    ran = subprocess.run(arguments, capture_output=True, text=True)
    if ran.returncode:
        pytest.fail(f"vvp exited with {ran.returncode}:\n{ran.stdout}\n{ran.stderr}")

    lines = ran.stdout.splitlines()
    if "END" not in lines or any(line.startswith("ERROR") for line in lines):
        pytest.fail(f"testbench did not finish:\n{ran.stdout}")
    status = {}
    for line in lines[:lines.index("END")]:
        fields = line.split()
        if len(fields) != 2 or not fields[1].lstrip("-").isdigit():
            pytest.fail(f"unreadable testbench line: {line!r}")
        status[fields[0]] = int(fields[1])
    if sorted(status) != sorted(STATUS):
        pytest.fail(f"testbench printed {sorted(status)}, expected {sorted(STATUS)}")

    table = np.loadtxt(log, dtype=np.int64, ndmin=2)
    if table.shape != (status["edges"], 2) or not np.all((table[:, 1] == 0) | (table[:, 1] == 1)):
        pytest.fail(f"decision log {log} has shape {table.shape} after {status['edges']} edges")
    return Run(status, table[:, 0], 2 * table[:, 1] - 1)


@pytest.fixture(scope="module")
def capture_run(image, tmp_path_factory):
    return simulate(image, tmp_path_factory.mktemp("capture"), OFFSET, CAPTURE_LIMIT)


@pytest.fixture(scope="module")
def capture_start(capture_run):
    """Edge of the log at which the capture's first code reaches the sampler."""
    codes = reference_codes()
    return int(np.argmax(capture_run.codes != monitor.MID_CODE) - np.argmax(codes != monitor.MID_CODE))


@pytest.fixture(scope="module")
def expected():
    residual = OFFSET - TRIM_STEP * (OFFSET_TRIM - MID_TRIM)
    return loop_decisions(reference_codes(), residual)


# CAPTURE

def test_capture_ends_done_and_off_the_rails(capture_run):
    status = capture_run.status
    assert (status["done"], status["rail"], status["busy"]) == (1, 0, 0)
    assert status["trim"] == OFFSET_TRIM
    assert status["code"] == monitor.MID_CODE


def test_code_is_the_tones_over_the_logic_dither(capture_run, capture_start):
    codes = reference_codes()
    assert capture_start > 0
    end = capture_start + codes.size
    assert np.array_equal(capture_run.codes[capture_start:end], codes)
    assert np.all(capture_run.codes[:capture_start] == monitor.MID_CODE)
    assert np.all(capture_run.codes[end:] == monitor.MID_CODE)


def test_testbench_loop_matches_its_reference(capture_run, capture_start, expected):
    window = capture_run.decisions[capture_start:capture_start + expected.size]
    assert np.array_equal(window, expected)


def test_accumulators_equal_the_model_correlator(capture_run, expected):
    # Decision n answers the code that tone phase n set, so it is paired with phase n.
    model = fit.correlate(expected, fit.tone_phases(expected.size))
    assert capture_run.capture() == model


def test_stream_tells_apart_slips_swaps_signs_and_tones(expected):
    cycles = expected.size
    right = fit.correlate(expected, fit.tone_phases(cycles))
    words = np.array(right.i + right.q)
    wrong = {
        "correlator phase one cycle behind": fit.correlate(expected, fit.tone_phases(cycles, start=-1)),
        "correlator phase one cycle ahead": fit.correlate(expected, fit.tone_phases(cycles, start=1)),
        "I and Q swapped": dataclasses.replace(right, i=right.q, q=right.i),
        "I negated": dataclasses.replace(right, i=tuple(-v for v in right.i)),
        "Q negated": dataclasses.replace(right, q=tuple(-v for v in right.q)),
    }
    for order in itertools.permutations(range(3)):
        if order != (0, 1, 2):
            steps = tuple(fit.TONE_STEPS[k] for k in order)
            wrong[f"tones in order {order}"] = fit.correlate(expected, fit.tone_phases(cycles, steps))

    # Every accumulator is large, so each mistake moves one of them by over 3% of the largest.
    assert np.min(np.abs(words)) > 0.2 * np.max(np.abs(words))
    for name, capture in wrong.items():
        change = np.max(np.abs(np.array(capture.i + capture.q) - words))
        assert change > 0.03 * np.max(np.abs(words)), name


def test_logic_capture_fits_the_testbench_loop(capture_run):
    # The testbench's loop has neither C2 nor a third pole
    result = fit.fit(capture_run.capture(), shape=fit.SECOND_ORDER)
    wn_t = 2.0 ** (-KI_SHIFT / 2)
    assert result.fn_hz == pytest.approx(wn_t * fit.REFERENCE_HZ / (2 * np.pi), rel=0.05)
    assert result.zeta == pytest.approx(2.0 ** -KP_SHIFT / (2 * wn_t), rel=0.15)
    truth = 20 * np.log10(np.abs(1 - loop_error(fit.tone_hz())))
    assert np.all(np.abs(np.array(result.jitter_db) - truth) < 1.5)


# NULL ON A RAIL
# 20 LSB runs the trim into a rail. 10.9 LSB reverses between trims 30 and 31, and the null keeps
# the later trim because both windows are equally uneven. 10.2 LSB reverses one step earlier.

@pytest.mark.parametrize("offset_lsb, trim", [(20.0, 31), (10.9, 31), (-20.0, 0), (-11.6, 0)])
def test_null_on_a_rail_refuses_the_capture(image, tmp_path, offset_lsb, trim):
    run = simulate(image, tmp_path, round(offset_lsb * UNIT), NULL_LIMIT)
    status = run.status
    assert (status["done"], status["rail"], status["busy"], status["trim"]) == (1, 1, 0, trim)
    assert all(status[name] == 0 for name in fit.REGISTERS)
    assert np.all(run.codes == monitor.MID_CODE)


@pytest.mark.parametrize("offset_lsb, trim", [(10.2, 30), (-11.0, 1)])
def test_null_next_to_a_rail_starts_the_capture(image, tmp_path, offset_lsb, trim):
    run = simulate(image, tmp_path, round(offset_lsb * UNIT), NULL_LIMIT)
    status = run.status
    assert (status["done"], status["rail"], status["busy"], status["trim"]) == (0, 0, 1, trim)
    assert np.any(run.codes != monitor.MID_CODE)
