#!/usr/bin/env python3
import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
TARGET_HZ = 24.9375 * 125e6
NEARER_COUNT_HZ = 16 * 125e6 / 512          # one count of the 512-cycle comparison at ratio 16

# name, parameter set in tests/cases, testbench case, extra plusargs
CASES = [
    ("startup_low_gain", "logic_low_gain", "startup", []),
    ("startup_high_gain", "logic_high_gain", "startup", []),
    ("band_edge", "logic_band_edge", "startup", []),
    ("gain_step_top_code", "logic_kvco_low", "startup", ["+expect_icp=7"]),
    ("gain_step_bottom_code", "logic_kvco_high", "startup", ["+expect_icp=0"]),
    ("cal_fail", "logic_out_of_range", "cal_fail", []),
    ("ref_loss_search", "logic_tt", "ref_loss_search", []),
    ("ref_loss_locked", "logic_low_gain", "ref_loss_locked", []),
    ("ref_never", "logic_tt", "ref_never", []),
    ("slip", "logic_tt", "slip", []),
    ("spread", "logic_tt", "spread", []),
    ("monitor", "logic_tt", "monitor", []),
    ("monitor_rail", "logic_offset_rail", "monitor_rail", []),
    ("railed", "logic_railed", "railed", ["+forced_band=14"]),
    ("railed_trough", "logic_railed_trough", "railed_trough", ["+forced_band=18"]),
    ("registers", "logic_tt", "registers", []),
]

RESULT = re.compile(r"^RESULT case (\S+) checks (\d+) failed (\d+)$", re.M)
ERROR = re.compile(r"^(MODEL ERROR|TB ERROR)", re.M)


def read_parameters(path):
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ValueError(f"{path} line {number} does not read as 'name value'")
        values[words[0]] = float(words[1])
    return values


def right_bands(values):
    """Bands whose frequency at the search's preset lies within half a step and one count of the target."""
    volts = [values[f"vco_v_{k}"] for k in range(int(values["vco_points"]))]
    preset_v = values["cp_tap_v_0"]
    k = 1
    while k < len(volts) - 1 and preset_v > volts[k]:
        k += 1

    def centre(band):
        low = values[f"vco_ghz_{band}_{k - 1}"]
        high = values[f"vco_ghz_{band}_{k}"]
        return 1e9 * (low + (high - low) * (preset_v - volts[k - 1]) / (volts[k] - volts[k - 1]))

    freqs = [centre(b) for b in range(32)]
    good = []
    for b in range(32):
        step = (freqs[min(b + 1, 31)] - freqs[max(b - 1, 0)]) / (min(b + 1, 31) - max(b - 1, 0))
        if abs(freqs[b] - TARGET_HZ) <= step / 2 + NEARER_COUNT_HZ:
            good.append(b)
    return (min(good), max(good)) if good else (-1, -1)


def compile_bench(work):
    sources = [ROOT / "model" / "hydex_param_pkg.sv"]
    sources += sorted(p for p in (ROOT / "model").glob("*.sv") if p.name != "hydex_param_pkg.sv")
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    sources += [ROOT / "benches" / "logic" / "hydex_logic_tb.sv"]
    image = work / "logic.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-s", "hydex_logic_tb", "-o", str(image)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        sys.stdout.write(result.stdout + result.stderr)
        return None
    return image


def run_case(image, work, case):
    name, parameter_set, bench_case, extra = case
    parameters = ROOT / "tests" / "cases" / f"{parameter_set}.txt"
    low, high = right_bands(read_parameters(parameters))
    forced = [int(arg.split("=")[1]) for arg in extra if arg.startswith("+forced_band=")]
    if forced:
        low = high = forced[0]
    log = work / f"{name}.log"
    command = ["vvp", "-n", str(image), f"+params={parameters}", f"+case={bench_case}",
               f"+band_low={low}", f"+band_high={high}"] + extra
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, cwd=work)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    checks, failed, misses, problem = read_log(log.read_text(), bench_case)
    if code != 0:
        problem = f"vvp exited with {code}"
    return name, parameter_set, checks, failed, misses, problem, log, cpu


def read_log(text, bench_case):
    """Checks, failed checks, the failed ones' lines, and what makes the log unreadable (or None)."""
    found = RESULT.findall(text)
    misses = [line[5:] for line in text.splitlines() if line.startswith("FAIL ")]
    problem = None
    if ERROR.search(text):
        problem = ERROR.search(text).group(1)
    elif len(found) != 1 or found[0][0] != bench_case:
        problem = "no result line"
    elif int(found[0][2]) != len(misses) or int(found[0][1]) < int(found[0][2]):
        problem = "result line disagrees with the checks printed"
    checks, failed = (int(found[0][1]), int(found[0][2])) if found else (0, 0)
    return checks, failed, misses, problem


def main():
    target = os.environ.get("SIGNOFF_DIR")
    work = pathlib.Path(target) if target else pathlib.Path(tempfile.mkdtemp(prefix="hydex_logic_"))
    work.mkdir(parents=True, exist_ok=True)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    image = compile_bench(work)
    if image is None:
        print("logic bench: compilation failed, see compile.log in", work)
        return 1

    jobs = int(os.environ.get("HYDEX_LOGIC_JOBS", "2"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: run_case(image, work, case), CASES))
    end = resource.getrusage(resource.RUSAGE_CHILDREN)

    total = 0
    broken = []
    for name, parameter_set, checks, failed, misses, problem, log, case_cpu in results:
        if problem:
            broken.append(name)
            print(f"case {name} ({parameter_set}): run failed, {problem}, log {log}, {case_cpu:.1f} s CPU")
            continue
        total += failed
        print(f"case {name} ({parameter_set}): {checks} checks, {failed} failed, {case_cpu:.1f} s CPU")
        for miss in misses:
            print(f"    missed: {miss}")
    cpu = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    print(f"logic bench: logs in {work}")
    if broken:
        print(f"logic bench: {len(broken)} runs failed: {' '.join(broken)}")
        print(f"cpu_s = {cpu:.1f}")
        return 1
    print(f"failures = {total}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
