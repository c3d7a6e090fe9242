from hydex import spice


def test_a_missing_cosimulation_image_is_fatal():
    log = ("/tmp/x/build/cosim/hydex_mash_cosim.vvp: Unable to open input file.\n"
           "Instance: amash   Message: Warning: mismatched XSPICE/co-simulator input counts: 30/0.\n")
    assert spice.FATAL.search(log)
    assert spice.FATAL.search(log.splitlines()[1])


def test_a_clean_log_is_not_fatal():
    log = "Note: Starting dynamic gmin stepping\nUsing KLU as Direct Linear Solver\nNo. of Data Rows : 14819\n"
    assert spice.FATAL.search(log) is None


def test_a_transient_stopped_at_a_breakpoint_is_not_fatal_but_an_aborted_one_is():
    for message in ("pause requested", "Too many iterations without convergence"):
        stopped = (" Reference value :  2.79220e-09\n5 : condition met: stop  when time > 2.8e-09\n"
                   f"doAnalyses: {message}\n\ntran simulation interrupted\n")
        assert spice.fatal(stopped) is None
        assert spice.fatal(stopped + "Error: no such vector v(tq)\n") == "Error: no such vector v(tq)"
    aborted = "doAnalyses: Too many iterations without convergence\n\ntran simulation(s) aborted\n"
    assert spice.fatal(aborted) == "doAnalyses: Too many iterations without convergence"
