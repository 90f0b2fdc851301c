"""Placement of the pfet and nfet rows."""

import bisect
import math
import random
from dataclasses import dataclass

from busk.rules import CONTACT_HALF, DIFF_SPACE, IMPLANT_ENCLOSURE, OVERHANG
from busk.sticks import SPINE_EDGE_SPACE, SUPPLIES, Contact, Diff, Gate, Sticks, SticksError, nm, um

ROWS = ("p", "n")

# Search effort: a fixed seed and a fixed count of moves and candidates
SEED = 1
MOVES = 3000
CANDIDATES = 10
CHAIN_CANDIDATES = 15

# Pitches of the cost estimate, in nm
ESTIMATE_START = 1000
ESTIMATE_STEP = {"stack": 480, "contact": 520, "break": 1040}


@dataclass(frozen=True)
class Profile:
    """Weights of one cost estimate, in nm of width."""

    # A split column needs two gate contacts, which crowd the band between
    # the diffusions, and a net whose split gates face both ways needs a
    # second track
    split: int
    both_ways: int
    # A column may hold one device where pairing would break the diffusion
    single: int
    # Nets whose spans overlap at one x must find room on the tracks and
    # the li1 levels, so every net past this count at one place is charged
    tracks_free: int
    density: int
    # Hundredths of a nm of width for each nm of weighted wire
    wire: int = 15


# The search anneals many times, each time with weights drawn from these
# ranges, and pools what it finds, because no one set of weights ranks every
# slice as the router does
PROFILE_RANGES = {
    "split": (0, 1000),
    "both_ways": (0, 1500),
    "single": (0, 1000),
    "tracks_free": (4, 6),
    "density": (0, 1500),
    "wire": (2, 20),
}
RUNS = 8


def profiles(shuffler):
    return [Profile(**{name: shuffler.randint(*span) for name, span in PROFILE_RANGES.items()}) for _ in range(RUNS)]


SPARE_SLOTS = 4

# Walks of each row's diffusion graph, and the alignment costs of a split
# and a single-device column, in nm
CHAINS = 24
ALIGN_SPLIT = 300
ALIGN_SINGLE = 500

# Neighbouring gates of one net share a gate contact through a poly bar,
# which leaves the band beside them free
LINK_BONUS = 400

# A first contact that is no rail stands right of the data pins, and about
# two li1 levels are free for local nets beside the gate contacts
LEAD_COST = 780
LI1_LEVELS_FREE = 2


@dataclass(frozen=True)
class Hints:
    """What a slice may say about its placement: no column order."""

    # Nets whose wires count more in the estimate, and x positions that a net must reach
    short: tuple = ()
    anchors: tuple = ()
    # A net that, when it opens a row, puts its first contact on this x
    first_contact: tuple = ()


@dataclass
class Column:
    p: object
    n: object

    def device(self, row):
        return self.p if row == "p" else self.n


# Search

def search(found: dict, hints: Hints, template, ports: set) -> list:
    """The best column orders of an annealing search, each with oriented rows."""
    rows = {row: sorted((d for d in found.values() if d.row == row), key=lambda d: d.name) for row in ROWS}
    if not rows["p"] and not rows["n"]:
        raise SticksError("no device to place")
    count = max(len(rows["p"]), len(rows["n"]))
    uses = _uses(found)
    pooled = []
    taken = set()

    for number, profile in enumerate(profiles(random.Random(SEED))):
        shuffler = random.Random(SEED + 1 + number)
        estimate = _Estimate(hints, ports, uses, profile)
        seen = {}
        columns = _pair(rows, count)
        cost, oriented = estimate(columns)
        seen.setdefault(order_key(columns), (cost, list(columns), oriented))
        temperature = 2000.0
        cooling = (20.0 / temperature) ** (1.0 / MOVES)
        for _ in range(MOVES):
            trial = _move(columns, shuffler)
            trial_cost, trial_oriented = estimate(trial)
            if trial_cost <= cost or shuffler.random() < math.exp((cost - trial_cost) / temperature):
                columns, cost, oriented = trial, trial_cost, trial_oriented
                key = order_key(columns)
                if key not in seen:
                    seen[key] = (cost, list(columns), oriented)
            temperature *= cooling

        # Take this profile's best orders that no earlier profile gave
        ranked = sorted(seen.items(), key=lambda item: (item[1][0], item[0]))
        kept = 0
        for key, (_, columns, oriented) in ranked:
            if kept == CANDIDATES:
                break
            if key in taken:
                continue
            taken.add(key)
            kept += 1
            filled = _filled(columns)
            pooled.append({"columns": [(c.p, c.n) for c in columns[:filled]], **{row: oriented[row][:filled] for row in ROWS}})
    # Add orders built from diffusion chains: each row is walked into chains
    # of shared diffusion, and the two rows are aligned column by column
    estimate = _Estimate(hints, ports, uses, Profile(split=ALIGN_SPLIT, both_ways=0, single=ALIGN_SINGLE, tracks_free=5, density=0))
    shuffler = random.Random(SEED)
    chains = {row: [_chain(rows[row], shuffler) for _ in range(CHAINS)] for row in ROWS}
    aligned = {}
    for p_chain in chains["p"]:
        for n_chain in chains["n"]:
            columns = _align(p_chain, n_chain)
            key = order_key(columns)
            if key not in taken and key not in aligned:
                aligned[key] = (estimate(columns), columns)
    ranked = sorted(aligned.items(), key=lambda item: (item[1][0][0], item[0]))
    for key, ((_, oriented), columns) in ranked[:CHAIN_CANDIDATES]:
        taken.add(key)
        pooled.append({"columns": [(c.p, c.n) for c in columns], **oriented})
    return pooled


def _chain(devices_, shuffler):
    """One walk of a row's diffusion graph into trails, in a shuffled order."""
    left = list(devices_)
    shuffler.shuffle(left)
    trails = []
    while left:
        degree = {}
        for device in left:
            for net in (device.source, device.drain):
                degree[net] = degree.get(net, 0) + 1
        odd = sorted(net for net, count in degree.items() if count % 2)
        start = shuffler.choice(odd) if odd else shuffler.choice(sorted(degree))
        trail = []
        net = start
        while True:
            step = next((d for d in left if net in (d.source, d.drain)), None)
            if step is None:
                break
            left.remove(step)
            trail.append(step)
            net = step.drain if step.source == net else step.source
        trails.append(trail)
    shuffler.shuffle(trails)
    return [device for trail in trails for device in trail]


def _align(p_chain, n_chain):
    """Columns that pair the two chains, by the fewest split and single columns."""
    rows = len(p_chain), len(n_chain)
    cost = [[None] * (rows[1] + 1) for _ in range(rows[0] + 1)]
    cost[0][0] = (0, None)
    for i in range(rows[0] + 1):
        for j in range(rows[1] + 1):
            if i == 0 and j == 0:
                continue

            # On a tie keep the pair, then the lone pfet, then the lone nfet
            best = None
            if i and j:
                pair = 0 if p_chain[i - 1].gate == n_chain[j - 1].gate else ALIGN_SPLIT
                best = (cost[i - 1][j - 1][0] + pair, (i - 1, j - 1))
            if i:
                value = cost[i - 1][j][0] + ALIGN_SINGLE
                if best is None or value < best[0]:
                    best = (value, (i - 1, j))
            if j:
                value = cost[i][j - 1][0] + ALIGN_SINGLE
                if best is None or value < best[0]:
                    best = (value, (i, j - 1))
            cost[i][j] = best
    columns = []
    at = rows
    while at != (0, 0):
        before = cost[at[0]][at[1]][1]
        p = p_chain[at[0] - 1] if before[0] < at[0] else None
        n = n_chain[at[1] - 1] if before[1] < at[1] else None
        columns.append(Column(p, n))
        at = before
    return columns[::-1]


def _filled(columns):
    return sum(1 for c in columns if c.p is not None or c.n is not None)


def _uses(found):
    uses = {}
    for device in found.values():
        for net in (device.source, device.drain, device.gate):
            uses[net] = uses.get(net, 0) + 1
    return uses


def order_key(columns):
    # Fingers of one stage are interchangeable, so an order is known by what
    # its devices do, not by their names
    return tuple((signature(c.p), signature(c.n)) for c in columns if c.p or c.n)


def signature(device):
    if device is None:
        return ()
    return (device.gate, *sorted((device.source, device.drain)), device.width)


def _pair(rows, count):
    # Pair devices of one gate net first, then the rest in name order
    count += SPARE_SLOTS
    p_left = list(rows["p"]) + [None] * (count - len(rows["p"]))
    n_left = list(rows["n"]) + [None] * (count - len(rows["n"]))
    columns = []
    for p in list(p_left):
        if p is None:
            continue
        match = next((n for n in n_left if n is not None and n.gate == p.gate), None)
        if match is not None:
            columns.append(Column(p, match))
            p_left.remove(p)
            n_left.remove(match)
    columns += [Column(p, n) for p, n in zip(p_left, n_left)]
    return _compact(columns)


def _compact(columns):
    # Keep empty columns at the end, where they take no room
    return [c for c in columns if c.p is not None or c.n is not None] + [c for c in columns if c.p is None and c.n is None]


def _move(columns, shuffler):
    trial = list(columns)
    size = len(trial)
    if size < 2:
        return trial
    first, second = shuffler.sample(range(size), 2)
    kind = shuffler.randrange(5)
    if kind == 0:
        trial[first], trial[second] = trial[second], trial[first]
    elif kind == 1:
        trial.insert(second, trial.pop(first))
    elif kind == 2:
        low, high = sorted((first, second))
        trial[low : high + 1] = reversed(trial[low : high + 1])
    elif kind == 3:
        trial[first], trial[second] = Column(trial[second].p, trial[first].n), Column(trial[first].p, trial[second].n)
    else:
        trial[first], trial[second] = Column(trial[first].p, trial[second].n), Column(trial[second].p, trial[first].n)
    return _compact(trial)


class _Estimate:
    """Width and weighted wire length of a column order, in nm."""

    def __init__(self, hints, ports, uses, profile):
        self.hints = hints
        self.profile = profile
        self.ports = ports
        self.uses = uses
        self.anchors = {}
        for net, x in hints.anchors:
            self.anchors.setdefault(net, []).append(nm(x))
        self.internals = {net for net in uses if net not in ports and net not in SUPPLIES and uses[net] == 2}
        self.opening = SUPPLIES + self.first_nets
        self.free_firsts = set(SUPPLIES) | set(self.first_nets)
        self.orientations = {}
        self.costs = {}

    @property
    def first_nets(self):
        return tuple(net for net, _ in self.hints.first_contact)

    def internal(self, net):
        return net in self.internals

    def __call__(self, columns):
        # Estimate each order once, because a move often leaves the filled
        # columns as they were or returns to an order seen before
        columns = columns[: _filled(columns)]
        p_devices = [c.p for c in columns]
        n_devices = [c.n for c in columns]
        p_key = tuple(map(id, p_devices))
        n_key = tuple(map(id, n_devices))
        found = self.costs.get((p_key, n_key))
        if found is None:
            found = self.costs[(p_key, n_key)] = self._cost(columns, self._orient(p_key, p_devices), self._orient(n_key, n_devices))
        cost, p_ends, n_ends = found
        return cost, {"p": list(p_ends), "n": list(n_ends)}

    def _cost(self, columns, p_ends, n_ends):
        internals = self.internals

        # Step from column to column by what each row needs between them
        x = ESTIMATE_START
        places = {}
        splits = []
        singles = 0
        links = 0
        facing = {}
        ties = {}
        half = ESTIMATE_STEP["contact"] // 2
        last = len(columns) - 1
        previous = None
        for index, column in enumerate(columns):
            p, n = column.p, column.n
            if index:
                # Take the widest step that either row needs: a break, a contact or a stack
                step = 0
                for ends in (p_ends, n_ends):
                    before, here = ends[index - 1], ends[index]
                    if before is None or here is None:
                        step = max(step, 1)
                    elif before[1] != here[0]:
                        step = 2
                        break
                    elif here[0] not in internals:
                        step = 1
                x += _STEPS[step]
            if p is not None and n is not None:
                if p.gate == n.gate:
                    if previous is not None and previous.p is not None and previous.n is not None and previous.p.gate == previous.n.gate == p.gate:
                        links += 1
                else:
                    splits.append((x, p.gate, n.gate))
                    facing.setdefault(p.gate, set()).add("p")
                    facing.setdefault(n.gate, set()).add("n")
            else:
                singles += 1
            previous = column
            for device, ends in ((p, p_ends), (n, n_ends)):
                if device is None:
                    continue
                if device.gate in SUPPLIES:
                    ties.setdefault(device.gate, []).append(x)
                else:
                    places.setdefault(device.gate, []).append(x)
                left, right = ends[index]
                before = ends[index - 1] if index else None
                after = ends[index + 1] if index < last else None

                # A net shared with the neighbour needs no wire when it is internal
                if before is None or before[1] != left or left not in internals:
                    places.setdefault(left, []).append(x - half)
                if after is None or after[0] != right or right not in internals:
                    places.setdefault(right, []).append(x + half)
        width = x - ESTIMATE_START + 2 * ESTIMATE_STEP["contact"]

        # Charge a first contact that is not a rail, since its strap must
        # stand clear of the data pins
        firsts = {ends[0][0] for ends in (p_ends, n_ends) if ends and ends[0]}
        lead = 0 if firsts <= self.free_firsts else LEAD_COST

        # Weigh each net's span, with its fixed anchors. A net takes met1 where
        # it reaches a fixed place or crosses a split column, whose two gate
        # contacts leave no room for li1 to pass, and li1 otherwise.
        wire = 0.0
        metal = []
        local = []
        short = self.hints.short
        split_xs = [at for at, _, _ in splits]
        for net, found in places.items():
            if net in SUPPLIES:
                continue
            anchors = self.anchors.get(net)
            low, high = min(found), max(found)
            if anchors:
                low, high = min(low, *anchors), max(high, *anchors)
            wire += (3.0 if net in short else 1.0) * (high - low)
            if high == low:
                continue
            # Splits stand in x order, so only those strictly inside the span are looked at
            inside = splits[bisect.bisect_right(split_xs, low) : bisect.bisect_left(split_xs, high)]
            walled = any(net != p_gate and net != n_gate for _, p_gate, n_gate in inside)
            copies = max(len(facing.get(net, ())), 1)
            target = metal if anchors or walled or copies > 1 else local
            target += [(low, high)] * copies

        # Reach each gate tied to a rail from the nearest contact of that rail
        for supply, gates in ties.items():
            rail = sorted(places.get(supply, ()))
            for at in gates:
                nearest = _nearest(rail, at)
                wire += 3.0 * nearest
                local.append((at, at + nearest))
        crowding = _excess(metal, self.profile.tracks_free) + _excess(local, LI1_LEVELS_FREE)
        both = sum(1 for sides in facing.values() if len(sides) == 2)
        profile = self.profile
        cost = width + lead - LINK_BONUS * links + profile.single * singles + profile.split * len(splits) + profile.both_ways * both
        return cost + profile.density * crowding + profile.wire / 100 * wire, p_ends, n_ends

    def _orient(self, key, devices_):
        # Orient each row once, because a move often leaves one row as it was
        found = self.orientations.get(key)
        if found is None:
            found = self.orientations[key] = orient_row(devices_, self.opening)
        return found


# Pitch of the estimate for each kind of step: stack, contact, break
_STEPS = (ESTIMATE_STEP["stack"], ESTIMATE_STEP["contact"], ESTIMATE_STEP["break"])


def _nearest(rail, at):
    # Distance from at to the closest sorted rail place other than at itself
    below = bisect.bisect_left(rail, at)
    above = bisect.bisect_right(rail, at)
    distances = []
    if below:
        distances.append(at - rail[below - 1])
    if above < len(rail):
        distances.append(rail[above] - at)
    return min(distances, default=LEAD_COST * 4)


def _full(column):
    return column.p is not None and column.n is not None and column.p.gate == column.n.gate


def _excess(spans, free):
    # Sum, over the places where spans begin, of the spans past the free
    # count. A span holds a place when it begins at or before it and ends
    # past it, so the count is the spans begun less the spans ended.
    lows = sorted(low for low, _ in spans)
    highs = sorted(high for _, high in spans)
    excess = 0
    for start, _ in spans:
        crossing = bisect.bisect_right(lows, start) - bisect.bisect_right(highs, start)
        if crossing > free:
            excess += crossing - free
    return excess


def orient_row(devices_: list, opening=SUPPLIES) -> list:
    """Left and right nets of each device, for the fewest diffusion breaks.

    On a tie the row opens on a rail, whose contact needs no strap, or on a
    net that the slice lets open the row, and then keeps each device's
    netlist order.
    """
    present = [d for d in devices_ if d is not None]
    if not present:
        return [None] * len(devices_)
    breaking = 4 * (len(present) + 1)
    first = present[0]
    cost_0 = 2 * (first.source not in opening)
    cost_1 = 1 + 2 * (first.drain not in opening)
    choices = []
    previous = first
    for device in present[1:]:
        # Keep the cheaper way in from either orientation of the device
        # before, the unturned one on a tie
        source, drain = device.source, device.drain
        from_0 = cost_0 + breaking * (previous.drain != source)
        from_1 = cost_1 + breaking * (previous.source != source)
        best_0, way_0 = (from_0, 0) if from_0 <= from_1 else (from_1, 1)
        from_0 = cost_0 + breaking * (previous.drain != drain)
        from_1 = cost_1 + breaking * (previous.source != drain)
        best_1, way_1 = (from_0, 0) if from_0 <= from_1 else (from_1, 1)
        cost_0, cost_1 = best_0, best_1 + 1
        choices.append((way_0, way_1))
        previous = device
    picked = [0 if cost_0 <= cost_1 else 1]
    for row_choices in reversed(choices):
        picked.append(row_choices[picked[-1]])
    picked.reverse()
    chosen = [(d.source, d.drain) if way == 0 else (d.drain, d.source) for d, way in zip(present, picked)]
    if len(present) == len(devices_):
        return chosen
    chosen.reverse()
    return [chosen.pop() if d is not None else None for d in devices_]


# Walk

def walk(cell: str, columns: list, oriented: dict, found: dict, template, ports: set, gaps: list, hints: Hints, lead: int = 0, check: bool = True) -> Sticks:
    """Gates, contacts and diffusion of one column order at the given contact gaps.

    Without check, the diffusion overhang is not checked, which gives the
    width that the order could have at these gaps.
    """
    sticks = Sticks(cell, 0, nm(template.site.height))
    uses = _uses(found)

    def internal(net):
        return net not in ports and net not in SUPPLIES and uses.get(net, 0) == 2

    x = None
    last_right = {"p": None, "n": None}
    for position, column in enumerate(columns):
        gap = gaps[position]
        gate = Gate(0, column.p, column.n)
        ends = {row: oriented[row][position] for row in ROWS}

        # Decide what each row needs before this gate
        needs = {}
        for row in ROWS:
            here = ends[row]
            before = last_right[row]
            if here is None and before is None:
                needs[row] = "none"
            elif here is None:
                following = _next_left(oriented[row], position)
                needs[row] = "through" if following == before else "end"
            elif before is None:
                needs[row] = "start"
            elif before == here[0]:
                needs[row] = "plain" if internal(here[0]) else "contact"
            else:
                needs[row] = "break"

        # Pick the pitch from the gate before
        breaks = any(need == "break" for need in needs.values())
        if x is None:
            x = max(first_diff(template) + CONTACT_HALF, lead) + gap
            lefts = {ends[row][0] for row in ROWS if ends[row]}
            for net, line in hints.first_contact:
                if net in lefts:
                    x = max(x, nm(getattr(template.stitch, line)) + gap)
            left_contact = None
        else:
            if breaks:
                step = 2 * gap + 2 * CONTACT_HALF + DIFF_SPACE
            elif any(need in ("contact", "start", "end") for need in needs.values()):
                step = 2 * gap
            else:
                step = nm(template.devices.stack_pitch)
            previous_x = x
            x += step
            left_contact = previous_x + gap

        gate.x = x
        for row in ROWS:
            need = needs[row]
            if need in ("end", "break"):
                sticks.contacts.append(Contact(left_contact, row, last_right[row], 0))
            if need in ("contact", "start", "break"):
                sticks.contacts.append(Contact(x - gap, row, ends[row][0], 0))
        for row in ROWS:
            if ends[row] is not None:
                last_right[row] = ends[row][1]
            elif needs[row] in ("none", "end"):
                last_right[row] = None
        gate.ends = ends
        sticks.gates.append(gate)

    # Close each row with a contact
    for row in ROWS:
        if last_right[row] is not None:
            sticks.contacts.append(Contact(x + gaps[-1], row, last_right[row], 0))

    # Fix the widths of shared contacts from both neighbours
    contact_widths(sticks)
    if check:
        check_overhang(sticks)
    diffusion(sticks)

    # Close the cell on the site grid, past the last spine too
    right = max(c.x for c in sticks.contacts) + CONTACT_HALF + DIFF_SPACE // 2
    spines = max(nm(template.spine_x(name)) for name in template.spine_names)
    right = max(right, spines + nm(template.spines.width) // 2 + SPINE_EDGE_SPACE)
    site = nm(template.site.width)
    sticks.width = -(-right // site) * site
    return sticks


def implant_edge(template) -> int:
    # The tap's implants end one enclosure past its diffusion; the devices' begin there
    return nm(template.tap.x) + nm(template.tap.width) // 2 + IMPLANT_ENCLOSURE


def first_diff(template) -> int:
    # Keep the first diffusion inside its implant and clear of the tap
    tap_right = nm(template.tap.x) + nm(template.tap.width) // 2
    return max(implant_edge(template) + IMPLANT_ENCLOSURE, tap_right + DIFF_SPACE)


def _next_left(row, position):
    for ends in row[position + 1 :]:
        if ends is not None:
            return ends[0]
    return None


def contact_widths(sticks):
    # A contact takes the narrower of the devices on its two sides
    for contact in sticks.contacts:
        row = [(gate.x, gate.p if contact.row == "p" else gate.n) for gate in sticks.gates]
        row = [(x, device) for x, device in row if device is not None]
        left = max(((x, d) for x, d in row if x < contact.x), default=None, key=lambda item: item[0])
        right = min(((x, d) for x, d in row if x > contact.x), default=None, key=lambda item: item[0])
        widths = [side[1].width for side in (left, right) if side and contact.net in (side[1].source, side[1].drain)]
        if not widths:
            raise SticksError(f"{sticks.cell}: contact of {contact.net} at {um(contact.x)} touches no device")
        contact.width = min(widths)


def check_overhang(sticks):
    # A wider device next to a narrower one needs its full overhang before the contact
    for contact in sticks.contacts:
        for gate in sticks.gates:
            device = gate.p if contact.row == "p" else gate.n
            if device is None or abs(gate.x - contact.x) >= OVERHANG:
                continue
            if device.width > contact.width:
                raise SticksError(f"{sticks.cell}: {device.name} is too close to its contact at {um(contact.x)}")


def _midpoint(gate, other):
    return set() if other is None else {(other + gate.x) // 2}


def diffusion(sticks):
    # Draw each row as rectangles from boundary to boundary, one width each
    for row in ROWS:
        contacts = sorted((c for c in sticks.contacts if c.row == row), key=lambda c: c.x)
        gates = [g for g in sticks.gates if (g.p if row == "p" else g.n) is not None]
        for gate in gates:
            device = gate.p if row == "p" else gate.n
            left = max((c.x for c in contacts if c.x < gate.x), default=None)
            right = min((c.x for c in contacts if c.x > gate.x), default=None)
            neighbours = [g.x for g in gates]
            before = max((x for x in neighbours if x < gate.x), default=None)
            after = min((x for x in neighbours if x > gate.x), default=None)
            if before is not None and (left is None or before > left):
                left = (before + gate.x) // 2
            if after is not None and (right is None or after < right):
                right = (after + gate.x) // 2
            if left is None or right is None:
                raise SticksError(f"{sticks.cell}: {device.name} has an open diffusion end")

            # Carry a wider device past its gate by the overhang rule, where its contact is near
            left = min(left, gate.x - OVERHANG) if left not in _midpoint(gate, before) else left
            right = max(right, gate.x + OVERHANG) if right not in _midpoint(gate, after) else right
            sticks.diffs.append(Diff(row, left, right, device.width))
        for contact in contacts:
            sticks.diffs.append(Diff(row, contact.x - CONTACT_HALF, contact.x + CONTACT_HALF, contact.width))
    sticks.diffs.sort(key=lambda d: (d.row, d.x0, d.x1))
