# ----------------------------------------------------------------------------
# conftest.py: listed failing tests from signoff/pending
# ----------------------------------------------------------------------------

import pytest

from swegm import pending

PENDING = "signoff/pending"
EXPECTED = pytest.StashKey[dict]()


def pytest_configure(config):
    try:
        rows = pending.read(config.rootpath / PENDING)
    except pending.PendingError as error:
        raise pytest.UsageError(str(error)) from None
    config.stash[EXPECTED] = pending.expected_failures(rows)


# Runs before -k and -m deselect, so a row is matched against every test
# collected, not only the selected ones.
@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    expected = config.stash[EXPECTED]
    matched = set()

    # Strict marks. A listed test may fail only by its assertion, so a tool
    # that is missing or a deck that crashes still fails the run.
    for item in items:
        for node_id in (item.nodeid, item.nodeid.split("[")[0]):
            if node_id in expected:
                item.add_marker(pytest.mark.xfail(
                    reason=f"{PENDING}: {expected[node_id]}", strict=True,
                    raises=AssertionError))
                matched.add(node_id)
                break

    # Stale rows
    collected = {item.nodeid.split("::")[0] for item in items}
    for node_id in expected.keys() - matched:
        path = node_id.split("::")[0]
        if path in collected or not (config.rootpath / path).is_file():
            raise pytest.UsageError(
                f"{PENDING}: tests:{node_id} names no test, remove the row")
