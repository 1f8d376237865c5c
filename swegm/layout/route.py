# ----------------------------------------------------------------------------
# route.py: metal3 risers and metal4 tracks between blocks
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from statistics import median

from .devices import LayoutError

# ----------------------------------------------------------------------------
# Rules (nm)
# ----------------------------------------------------------------------------

RISER_PITCH = 800           # metal3, 400 wide, on a grid mirrored about x = 0
RISER_HALF  = 200
RISER_END   = 200           # past the via centre
RISER_SPACE = 300
RISER_MIN   = 600           # metal3 minimum area at 400 wide
VIA2_HALF   = 140
VIA3_HALF   = 160
M4_PITCH    = 800
M4_HALF     = 200
M4_MIN      = 600


@dataclass
class Riser:
    net:   str
    x:     int
    low:   int
    high:  int
    track: object


@dataclass
class Routing:
    risers: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)      # net: metal4 y
    spans:  dict = field(default_factory=dict)      # net: metal4 x0, x1

    def extend(self, net, x):
        x0, x1 = self.spans[net]
        self.spans[net] = (min(x0, x - M4_HALF), max(x1, x + M4_HALF))

    def shapes(self):
        for riser in self.risers:
            x = riser.x
            yield "m3", x - RISER_HALF, riser.low, x + RISER_HALF, riser.high
            y = riser.track.y
            yield "via2", x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF
            y = self.levels[riser.net]
            yield "via3", x - VIA3_HALF, y - VIA3_HALF, x + VIA3_HALF, y + VIA3_HALF
        for net, (x0, x1) in self.spans.items():
            y = self.levels[net]
            if x1 - x0 < M4_MIN:
                middle = (x0 + x1) // 2
                x0, x1 = middle - M4_MIN // 2, middle + M4_MIN // 2
            yield "m4", x0, y - M4_HALF, x1, y + M4_HALF


# ----------------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------------

def route(tracks, ports=(), pairs=(), bounds=None):
    """Joins every net's tracks through risers to one metal4 track.

    bounds maps a net to the y range its metal4 track must lie in.
    """
    bounds = bounds or {}
    nets = {}
    for track in tracks:
        nets.setdefault(track.net, []).append(track)
    wired = sorted((net for net, group in nets.items() if len(group) > 1 or net in ports),
                   key=lambda net: (-len(nets[net]), net))
    missing = [net for net in ports if net not in nets]
    if missing:
        raise LayoutError(f"ports {missing} have no device pin")

    routing = Routing()

    # Metal4 levels
    taken = set()
    partner = {a: b for a, b in pairs} | {b: a for a, b in pairs}
    for net in wired:
        if net in routing.levels:
            continue
        group = [net] + ([partner[net]] if partner.get(net) in wired else [])
        wanted = median(track.y for name in group for track in nets[name])
        low, high = bounds.get(net, (-10 ** 9, 10 ** 9))
        for name in group:
            routing.levels[name] = level(wanted, low, high, taken)
            taken.add(routing.levels[name])

    # Risers, the tracks with the fewest columns first, mirrored pairs together
    jobs = []
    paired = set()
    for a, b in pairs:
        if a not in wired or b not in wired:
            continue
        for track in nets[a]:
            mirror = [other for other in nets[b] if other.block is track.block]
            if len(mirror) == 1:
                jobs.append((track, mirror[0]))
                paired.update((id(track), id(mirror[0])))
    jobs += [(track, None) for net in wired for track in nets[net] if id(track) not in paired]
    jobs.sort(key=lambda job: (len(columns(job[0])), job[0].net, job[0].y))

    placed = []
    for track, mirror in jobs:
        x = choose(track, routing, placed, mirror) if mirror else None
        if x is not None:
            add(track, x, routing, placed)
            add(mirror, -x, routing, placed)
            continue
        for single in (track, mirror) if mirror else (track,):
            x = choose(single, routing, placed)
            if x is None:
                raise LayoutError(f"no free riser column for {single.net} "
                                  f"in block {single.block.name}")
            add(single, x, routing, placed)

    routing.risers = placed
    for net in wired:
        xs = [riser.x for riser in placed if riser.net == net]
        routing.spans[net] = (min(xs) - M4_HALF, max(xs) + M4_HALF)
    return routing


def level(wanted, low, high, taken):
    start = round(wanted / M4_PITCH) * M4_PITCH
    for step in range(400):
        for sign in (1, -1):
            y = start + sign * step * M4_PITCH
            if low <= y - M4_HALF and y + M4_HALF <= high and y not in taken:
                return y
    raise LayoutError("no free metal4 level")


def extent(track, routing):
    y, target = track.y, routing.levels[track.net]
    low, high = min(y, target) - RISER_END, max(y, target) + RISER_END
    if high - low < RISER_MIN:
        middle = (low + high) // 2
        low, high = middle - RISER_MIN // 2, middle + RISER_MIN // 2
    return low, high


def free(x, net, low, high, placed):
    for riser in placed:
        if riser.x == x and riser.net != net:
            if riser.low < high + RISER_SPACE and low < riser.high + RISER_SPACE:
                return False
    return True


def columns(track):
    first = -(-track.lo // RISER_PITCH)
    last = track.hi // RISER_PITCH
    return [k * RISER_PITCH for k in range(first, last + 1)]


def choose(track, routing, placed, mirror=None):
    x0, x1 = min(track.xs), max(track.xs)
    wanted = (x0 + x1) // 2
    low, high = extent(track, routing)
    if mirror is not None:
        mirror_low, mirror_high = extent(mirror, routing)
        allowed = set(columns(mirror))
    for x in sorted(columns(track), key=lambda x: (abs(x - wanted), x)):
        if not free(x, track.net, low, high, placed):
            continue
        if mirror is not None:
            if -x not in allowed or x == 0:
                continue
            if not free(-x, mirror.net, mirror_low, mirror_high, placed):
                continue
        return x
    return None


def add(track, x, routing, placed):
    low, high = extent(track, routing)
    track.riser = x
    placed.append(Riser(track.net, x, low, high, track))
