#!/usr/bin/env python3
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = pathlib.Path(__file__).resolve().parent


def fail(message):
    print(f"reset: {message}", file=sys.stderr)
    sys.exit(1)


def read_result(text):
    """Unknown output count from the simulation log, or ValueError when it can't be read."""
    counts = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    bits = re.findall(r"^unknown_bits = ([01]+)$", text, re.MULTILINE)
    if len(counts) != 1 or len(bits) != 1:
        raise ValueError("the simulation printed no single result")
    count = int(counts[0])
    if count != bits[0].count("1"):
        raise ValueError("the count and the bit map disagree")
    return count


def run(command, log):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        print(pathlib.Path(log).read_text(), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="hydex_reset_")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no RTL in rtl/")
    image = folder / "tb_reset.vvp"
    run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image), str(BENCH / "tb_reset.sv"), *sources],
        folder / "iverilog.log")
    run(["vvp", "-n", str(image)], folder / "vvp.log")

    try:
        count = read_result((folder / "vvp.log").read_text())
    except ValueError as bad:
        fail(f"{bad}, see {folder / 'vvp.log'}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"unknown_outputs = {count}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
