from hydex import spice


def test_a_missing_cosimulation_image_is_fatal():
    log = ("/tmp/x/build/cosim/hydex_mash_cosim.vvp: Unable to open input file.\n"
           "Instance: amash   Message: Warning: mismatched XSPICE/co-simulator input counts: 30/0.\n")
    assert spice.FATAL.search(log)
    assert spice.FATAL.search(log.splitlines()[1])


def test_a_clean_log_is_not_fatal():
    log = "Note: Starting dynamic gmin stepping\nUsing KLU as Direct Linear Solver\nNo. of Data Rows : 14819\n"
    assert spice.FATAL.search(log) is None


def test_a_collapsed_step_is_named_in_the_failure_with_the_cpu_spent(tmp_path, monkeypatch):
    # A stand-in for ngspice that prints a stopped transient as ngspice 45 does, on one line with its progress
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nprintf ' Reference value :  1.0e-06doAnalyses: TRAN:  Timestep too small; "
                    "time = 1.19e-06, timestep = 1.25e-22: trouble with node \"mid\"\\n\\ntran simulation(s) aborted\\n'\n"
                    "exit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    try:
        spice.run("* deck\n.end\n", tmp_path / "run", name="settle")
    except spice.SimulationError as failure:
        assert "Timestep too small; time = 1.19e-06" in str(failure)
        assert failure.cpu_s >= 0
    else:
        raise AssertionError("a stopped transient passed")

def test_a_transient_stopped_at_a_breakpoint_is_not_fatal_but_an_aborted_one_is():
    for message in ("pause requested", "Too many iterations without convergence"):
        stopped = (" Reference value :  2.79220e-09\n5 : condition met: stop  when time > 2.8e-09\n"
                   f"doAnalyses: {message}\n\ntran simulation interrupted\n")
        assert spice.fatal(stopped) is None
        assert spice.fatal(stopped + "Error: no such vector v(tq)\n") == "Error: no such vector v(tq)"
    aborted = "doAnalyses: Too many iterations without convergence\n\ntran simulation(s) aborted\n"
    assert spice.fatal(aborted) == "doAnalyses: Too many iterations without convergence"


def test_an_error_after_a_blank_line_is_quoted_by_its_own_line():
    log = "Unknown model type psp103va - ignored\n\nError on line 2054 or its substitute:\n  n.xbias ...\n"
    assert spice.fatal(log) == "Error on line 2054 or its substitute:"
    assert spice.fatal("Note: no error here\n\n  Errors are counted below\n") is None


def test_the_spiceinit_is_written_whole_and_left_alone_when_it_is_the_same(tmp_path):
    spice.write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    text = path.read_text()
    assert text.startswith("set num_threads=1\n") and "osdi" in text
    inode = path.stat().st_ino
    spice.write_spiceinit(tmp_path)
    assert path.stat().st_ino == inode

    path.write_text("set num_threads=4\n")
    spice.write_spiceinit(tmp_path)
    assert path.read_text() == text
    assert sorted(item.name for item in tmp_path.iterdir()) == [".spiceinit"]
