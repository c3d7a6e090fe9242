import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("reset_run", ROOT / "benches" / "reset" / "run.py")
reset_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_run)


def read(name):
    return reset_run.read_result((CASES / name).read_text())


def test_clean_log_reads_zero():
    assert read("reset_log_clean.txt") == 0


def test_unknown_band_reads_five():
    assert read("reset_log_band.txt") == 5


@pytest.mark.parametrize("name", ["reset_log_disagree.txt", "reset_log_truncated.txt", "reset_log_garbled.txt"])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        read(name)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        reset_run.read_result("")
