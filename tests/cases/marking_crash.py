# ----------------------------------------------------------------------------
# marking_crash.py: one failing test and one that crashes
# ----------------------------------------------------------------------------

def test_fails():
    assert False


def test_crashes():
    raise RuntimeError("ngspice is not on PATH")
