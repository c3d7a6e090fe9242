from hydex import spice


def test_a_missing_cosimulation_image_is_fatal():
    log = ("/tmp/x/build/cosim/hydex_mash_cosim.vvp: Unable to open input file.\n"
           "Instance: amash   Message: Warning: mismatched XSPICE/co-simulator input counts: 30/0.\n")
    assert spice.FATAL.search(log)
    assert spice.FATAL.search(log.splitlines()[1])


def test_a_clean_log_is_not_fatal():
    log = "Note: Starting dynamic gmin stepping\nUsing KLU as Direct Linear Solver\nNo. of Data Rows : 14819\n"
    assert spice.FATAL.search(log) is None
