# ----------------------------------------------------------------------------
# test_guard_ring.py: guard ring check on small GDS cells
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from swegm.layout import guard_ring
from swegm.layout.guard_ring import GuardRingError

ROOT = Path(__file__).resolve().parent.parent
OTA_GDS = ROOT / "build" / "gds" / "sh_ota.gds"

# ----------------------------------------------------------------------------
# Test cells (nm)
# ----------------------------------------------------------------------------

HALF    = 5100              # ring centre line, 30 contact pitches a side
PITCH   = 340
CUT     = 170
WIDTHS  = {"tap": 170, "li": 170, "met1": 300}
IMPLANT = 590
LAYERS  = {"tap": guard_ring.TAP, "li": guard_ring.LI, "met1": guard_ring.MET1,
           "licon": guard_ring.LICON, "mcon": guard_ring.MCON}
STACK   = {"licon": ("tap", "li"), "mcon": ("li", "met1")}


class Cell:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("small")

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    def device(self, x=0, y=0):
        self.box(guard_ring.DIFF, x - 2000, y - 1000, x + 2000, y + 1000)
        self.box(guard_ring.POLY, x - 250, y - 1500, x + 250, y + 1500)

    def ring(self, implant=guard_ring.PSDM, half=HALF, layers=("tap", "li", "met1"),
             opening=0, gaps=None):
        """Square ring; opening cuts its right side, gaps spaces its right contacts."""
        for layer in layers:
            for corners in sides(half, WIDTHS[layer] // 2, opening):
                self.box(LAYERS[layer], *corners)
        if "tap" in layers:
            for corners in sides(half, IMPLANT // 2, opening):
                self.box(implant, *corners)
        for cut, (lower, upper) in STACK.items():
            if lower in layers and upper in layers:
                for x, y in contacts(half, opening, (gaps or {}).get(cut)):
                    self.box(LAYERS[cut], x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)

    def write(self, folder):
        path = folder / "small.gds"
        self.layout.write(str(path))
        return path


def sides(half, edge, opening):
    yield -half - edge, -half - edge, half + edge, -half + edge
    yield -half - edge, half - edge, half + edge, half + edge
    yield -half - edge, -half - edge, -half + edge, half + edge
    if opening:
        yield half - edge, -half - edge, half + edge, -opening // 2
        yield half - edge, opening // 2, half + edge, half + edge
    else:
        yield half - edge, -half - edge, half + edge, half + edge


def contacts(half, opening, gap):
    steps = range(-half, half + 1, PITCH)
    points = [(x, y) for x in steps for y in (-half, half)]
    points += [(-half, y) for y in steps]
    if gap is None:
        points += [(half, y) for y in steps if abs(y) > opening // 2 + CUT // 2]
    else:
        edge = gap // 2 + CUT // 2
        points += [(half, y) for step in range(0, 2 * half, PITCH)
                   for y in (-edge - step, edge + step) if abs(y) <= half]
    return points


def ringed(tmp_path, **options):
    cell = Cell()
    cell.device()
    cell.ring(**options)
    return cell.write(tmp_path)


# ----------------------------------------------------------------------------
# Closed rings
# ----------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    results = guard_ring.check(ringed(tmp_path), "small")
    assert results == ["p-tap ring closed on tap, li and met1 around 1 diff and poly shapes"]


@pytest.mark.parametrize("cut", ["licon", "mcon"])
def test_contact_gap_at_the_limit_passes(tmp_path, cut):
    guard_ring.check(ringed(tmp_path, gaps={cut: 1000}), "small")


def test_pfet_in_its_own_ring_passes(tmp_path):
    cell = Cell()
    cell.device()
    cell.box(guard_ring.NWELL, -3900, -3900, 3900, 3900)
    cell.ring(implant=guard_ring.NSDM, half=3400)
    cell.device(0, -6500)
    cell.ring(half=2 * HALF)
    results = guard_ring.check(cell.write(tmp_path), "small")
    assert results == ["p-tap ring closed on tap, li and met1 around 2 diff and poly shapes",
                       "n-tap ring closed on tap, li and met1 around 1 diff and poly shapes"]


def test_committed_ota_passes():
    assert OTA_GDS.is_file(), f"{OTA_GDS} is missing, make layout draws it"
    results = guard_ring.check(OTA_GDS, "sh_ota")
    assert [result.split(" ring")[0] for result in results] == ["p-tap", "n-tap"]


# ----------------------------------------------------------------------------
# Broken rings
# ----------------------------------------------------------------------------

def test_fails_on_cut_side(tmp_path):
    with pytest.raises(GuardRingError, match=r"p-tap ring: tap 65/44 in 94/20 does not close"):
        guard_ring.check(ringed(tmp_path, opening=1000), "small")


@pytest.mark.parametrize("layers, message", [
    ((), "no tap 65/44 in 94/20"),
    (("tap",), "no li 67/20 on the tap"),
    (("tap", "li"), "no met1 68/20 on the li"),
    (("li", "met1"), "no tap 65/44 in 94/20"),
])
def test_fails_on_missing_layer(tmp_path, layers, message):
    with pytest.raises(GuardRingError, match=f"p-tap ring: {message}$"):
        guard_ring.check(ringed(tmp_path, layers=layers), "small")


@pytest.mark.parametrize("cut, layer", [("licon", "66/44"), ("mcon", "67/44")])
def test_fails_on_contact_gap_past_the_limit(tmp_path, cut, layer):
    with pytest.raises(GuardRingError, match=f"{cut} {layer} on the ring leaves a gap over 1 um"):
        guard_ring.check(ringed(tmp_path, gaps={cut: 1010}), "small")


def test_fails_on_device_outside(tmp_path):
    cell = Cell()
    cell.device()
    cell.device(8000, 0)
    cell.ring()
    with pytest.raises(GuardRingError, match=r"1 of 2 diff and poly shapes outside, "
                                             r"one at \(8\.00, 0\.00\) um"):
        guard_ring.check(cell.write(tmp_path), "small")


def test_fails_on_pfet_without_its_own_ring(tmp_path):
    cell = Cell()
    cell.device()
    cell.box(guard_ring.NWELL, -3000, -2000, 3000, 2000)
    cell.ring()
    with pytest.raises(GuardRingError, match="n-tap ring: no tap 65/44 in 93/44"):
        guard_ring.check(cell.write(tmp_path), "small")


def test_fails_on_cell_without_devices(tmp_path):
    cell = Cell()
    cell.ring()
    with pytest.raises(GuardRingError, match="no devices on diff 65/20 or poly 66/20"):
        guard_ring.check(cell.write(tmp_path), "small")


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_fails_on_missing_file(tmp_path):
    with pytest.raises(GuardRingError, match="no_such.gds: no such GDS file"):
        guard_ring.check(tmp_path / "no_such.gds", "small")


def test_fails_on_missing_cell(tmp_path):
    with pytest.raises(GuardRingError, match="has no cell absent"):
        guard_ring.check(ringed(tmp_path), "absent")


def test_fails_on_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is no stream\n")
    with pytest.raises(GuardRingError, match="garbled.gds: not a GDS stream"):
        guard_ring.check(path, "small")


def test_fails_on_truncated_file(tmp_path):
    whole = ringed(tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(GuardRingError, match="truncated.gds: unreadable GDS"):
        guard_ring.check(path, "small")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_passes(tmp_path, capsys):
    assert guard_ring.main([str(ringed(tmp_path)), "small"]) == 0
    assert capsys.readouterr().out.startswith("guard_ring: small: p-tap ring closed")


def test_command_line_fails_with_one_line(tmp_path):
    path = ringed(tmp_path, layers=("tap", "li"))
    result = subprocess.run([sys.executable, "-m", "swegm.layout.guard_ring", str(path), "small"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == "guard_ring: small: p-tap ring: no met1 68/20 on the li\n"
