# ----------------------------------------------------------------------------
# sources.py: package copies for the builder digest tests
# ----------------------------------------------------------------------------

import shutil

from swegm import tables


def copy_package(folder, monkeypatch):
    """A copy of the package, which the builder digests then read."""
    root = folder / "swegm"
    shutil.copytree(tables.PACKAGE, root, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(tables, "PACKAGE", root)
    return root


def change(path):
    with open(path, "a") as stream:
        stream.write("\n# changed\n")
