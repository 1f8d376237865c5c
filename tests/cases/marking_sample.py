# ----------------------------------------------------------------------------
# marking_sample.py: one passing and one failing test
# ----------------------------------------------------------------------------

def test_passes():
    assert True


def test_fails():
    assert False
