import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))


# LISTED MISSES
# Print every expected failure with its reason, because -q hides them and each one is a
# case that the project keeps open.
def pytest_terminal_summary(terminalreporter):
    misses = terminalreporter.stats.get("xfailed", []) + terminalreporter.stats.get("xpassed", [])
    if misses:
        terminalreporter.section("listed misses")
        for report in misses:
            state = "now passes" if report.outcome == "passed" else "misses"
            terminalreporter.write_line(f"{report.nodeid} {state}: {report.wasxfail}")
