import math
import re
import time
from collections import namedtuple
from pathlib import Path

from . import retention
from .characterise import (LOADS, problem_lines, SETTLE_NS, SETTLE_NS_PER_PF, SLEW_HIGH, SLEW_LOW, SLEWS, THRESHOLD,
                           CharError, OUTPUT_NS, OUTPUT_NS_PER_PF, OUTPUT_SLEW_SHARE, STEP_SHARE,
                           deck_header, run_ngspice)

# clock transitions (20 to 80 %) of the constraint, pulse-width and pin-power tables, ns
CONSTRAINT_SLEWS = [0.01, 0.12, 1.0]
# data transitions of the constraint tables, ns; D's max_transition is the last
DATA_SLEWS = [0.01, 0.12, 0.35]
# clock transitions tried for max_transition; the sweep ends at 1 ns
CLOCK_SWEEP = [0.12, 0.35, 0.7, 1.0]
START_NS = 0.1
PHASE_NS = 0.3               # clock phase beyond the ramps and the load's settle
SETTLED = 0.1                # a captured value lies within this share of vdd from its rail
PUSH_OUT = 0.01              # a capture works while its clock-to-QN delay is at most this much over
                             # the relaxed reference's
PUSH_FLOOR_NS = 0.001        # least push-out allowed, for a reference delay near zero (slow clock edges)
MARGIN = 0.1                 # share of a constraint's magnitude added on its safe side, RESOLUTION_NS at least
RELAXED_NS = 0.5             # D edge or pulse beyond what the test needs, for the reference delay
KEEP = 0.2                   # QN stays within this share of vdd from its rail through the low phase
CAPTURE_STEP_SHARE = 0.3     # of the faster of clock ramp and expected output edge, for pass or fail runs
SEARCH_STEPS = 6             # bisections after the bracket
SCAN = [0.0, 0.1]            # first bracket of a constraint search, widened until it holds, ns
BRACKET_NS = 0.015           # half width of a bracket around the neighbouring point's result
RESOLUTION_NS = 0.002        # bisection stops at this bracket width, or after SEARCH_STEPS
PULSE_SCAN = [0.05, 0.15]    # first bracket of a pulse-width search, ns
PULSE_FLOOR = 0.001          # narrowest pulse drawn, ns


class Failure(CharError):
    pass


# STIMULUS

def ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def waveform(start, edges, vdd):
    """PWL points (ns, V) from level `start` (0 or 1) through straight ramps given by the time of
    their 50 % point, level and transition. A pulse narrower than its ramps turns before the rail,
    as the two ramps cross."""
    edges = sorted(edges)
    level = start
    for _, target, _ in edges:
        if target == level:
            raise CharError("stimulus edges must alternate")
        level = target

    def value(time):
        # the signal is high where some high pulse is: between a rise and the next fall
        level, high, rise = start, [], None
        for centre, target, slew in edges:
            share = (time - centre) / ramp(slew) + 0.5
            if target:
                rise = min(max(share, 0.0), 1.0)
            else:
                high.append(min(1.0 if rise is None else rise, min(max(1.0 - share, 0.0), 1.0)))
                rise = None
            level = target
        if rise is not None:
            high.append(rise)
        elif start and not edges:
            high.append(1.0)
        return max(high, default=0.0)

    times = {0.0}
    for index, (centre, _, slew) in enumerate(edges):
        times |= {centre - ramp(slew) / 2, centre + ramp(slew) / 2}
        if index:
            times.add((edges[index - 1][0] + centre) / 2)
    return [(time, value(time) * vdd) for time in sorted(time for time in times if time >= 0)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.7g}n {value:.6g}" for time, value in points) + ")"


class Copy:
    """One instance of the cell with its own clock, data and load. Measures name the copy's nodes
    as {D}, {CLK}, {QN} (the cell's pins) and its meters as {energy}, {clock}, {data}."""

    def __init__(self, name, clock, data, load, step, meters=False, follower=False):
        self.name, self.clock, self.data, self.load, self.step, self.meters = name, clock, data, load, step, meters
        self.follower = follower
        self.measures = []
        self.optional = set()
        self.stop = max(clock[-1][0], data[-1][0])

    def node(self, port):
        return f"{port}_{self.name}"

    def measure(self, name, text, optional=False):
        """optional: a measure that may find nothing, such as a crossing that never comes."""
        self.measures.append((name, text))
        if optional:
            self.optional.add(name)


def deck(cell, corner, netlist, ports, pins, rails, kit_root, copies):
    """Every copy in one transient. Supplies are shared unless a copy meters its own energy. A
    copy with a follower also drives D of a second cell on its own clock."""
    data, clock, output = pins
    step = min(copy.step for copy in copies)
    stop = max(copy.stop for copy in copies) + 10 * step
    lines = deck_header(cell, corner, netlist, kit_root)
    lines += [f"V{port.lower()}_all {port}_all 0 {value}" for port, value in rails.items()]
    for copy in copies:
        name = copy.name
        lines += [f"Vclk_{name} {copy.node(clock)} 0 {pwl(copy.clock)}",
                  f"Vd_{name} {copy.node(data)} 0 {pwl(copy.data)}"]
        if copy.load:
            lines.append(f"Cload_{name} {copy.node(output)} 0 {copy.load:.6g}p")
        supply = {port: f"{port}_all" for port in rails}
        if copy.meters:
            # Supply energy and pin charges go to 1 pF meters, as in the combinational deck.
            for port, value in rails.items():
                supply[port] = copy.node(port)
                lines.append(f"V{port.lower()}_{name} {supply[port]} 0 {value}")
            lines += [f"Fe_{port.lower()}_{name} 0 energy_{name} v{port.lower()}_{name} {-value}"
                      for port, value in rails.items() if value]
            lines += [f"Fc_{name} 0 clock_{name} vclk_{name} 1", f"Fd_{name} 0 data_{name} vd_{name} 1"]
            for meter in ("energy", "clock", "data"):
                lines += [f"C{meter}_{name} {meter}_{name} 0 1p", f"R{meter}_{name} {meter}_{name} 0 1T"]
        nodes = [copy.node(port) if port in pins else supply[port] for port in ports]
        lines.append(f"X{name} {' '.join(nodes)} {cell}")
        if copy.follower:
            follower = {data: copy.node(output), clock: copy.node(clock), output: f"follower_{name}"}
            lines.append(f"Xf{name} {' '.join(follower.get(port, supply.get(port)) for port in ports)} {cell}")
    meters = [f"v({meter}_{copy.name})=0" for copy in copies if copy.meters for meter in ("energy", "clock", "data")]
    if meters:
        lines.append(".ic " + " ".join(meters))
    lines += [".control", "set num_threads=1", f"tran {step:.6g}n {stop:.7g}n 0 {step:.6g}n"]
    # A measure named like a node (qn_x for node QN_x) would hide that node's vector from later
    # measures, since ngspice folds case, so every measure takes the m_ prefix.
    echoes = []
    for copy in copies:
        names = {data: copy.node(data), clock: copy.node(clock), output: copy.node(output),
                 "energy": f"energy_{copy.name}", "clock": f"clock_{copy.name}", "data": f"data_{copy.name}"}
        for name, text in copy.measures:
            lines.append(f"meas tran m_{name}_{copy.name} {text.format(**names)}")
            echoes.append(f'echo "VALUE {copy.name} {name} $&m_{name}_{copy.name}"')
    lines += echoes + [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, copies):
    """{(copy, measure): value}; an error line, a gap or an unparsed value fails, except for an
    optional measure that found nothing, which is left out."""
    optional = {f"m_{name}_{copy.name}" for copy in copies for name in copy.optional}
    for line in problem_lines(text):
        words = set(re.findall(r"[\w.]+", line.lower()))
        if not words & optional:
            raise CharError(f"ngspice: {line.strip()}")
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["VALUE"]:
            if len(fields) == 3 and fields[2] in {name for copy in copies for name in copy.optional}:
                continue
            if len(fields) != 4:
                raise CharError(f"unparsed line {line!r}")
            try:
                values[(fields[1], fields[2])] = float(fields[3])
            except ValueError:
                raise CharError(f"garbled value in {line!r}") from None
    missing = [(copy.name, name) for copy in copies for name, _ in copy.measures
               if (copy.name, name) not in values and name not in copy.optional]
    if missing:
        raise CharError(f"{len(missing)} measurements missing, first {missing[0]}")
    if any(not math.isfinite(value) for value in values.values()):
        raise CharError("a measurement is not finite")
    return values


class Bench:
    """Runs of one cell at one corner, each in its own numbered folder."""

    def __init__(self, cell, corner, netlist, ports, pins, rails, kit_root, folder, retention=None):
        """retention: (deck, {figure: least value}) of the configuration's retention bench."""
        self.cell, self.corner, self.netlist, self.ports, self.pins = cell, corner, netlist, ports, pins
        self.rails, self.kit_root, self.folder = rails, kit_root, Path(folder)
        self.retention = retention
        self.vdd = corner["vdd"]
        self.runs = 0
        self.seconds = 0.0

    def run(self, copies):
        started = time.monotonic()
        folder = self.folder / f"run{self.runs:03d}"
        self.runs += 1
        text = deck(self.cell, self.corner, self.netlist, self.ports, self.pins, self.rails, self.kit_root,
                    copies)
        status, log = run_ngspice(folder, text, self.kit_root)
        if status != 0:
            raise CharError(f"{self.cell} {self.corner['name']}: ngspice exit {status}, see {folder}/ngspice.log")
        try:
            values = parse(log, copies)
        except CharError as error:
            raise CharError(f"{self.cell} {self.corner['name']}: {error} (see {folder}/ngspice.log)") from None
        self.seconds += time.monotonic() - started
        return values

    def retention_failing(self, clock_slew):
        """Rows of the retention bench that fail after edges of this transition."""
        if self.retention is None:
            raise CharError(f"{self.cell}: the configuration has no retention bench for the clock transition limit")
        started = time.monotonic()
        deck, rows = self.retention
        folder = self.folder / f"run{self.runs:03d}"
        self.runs += 1
        values = retention.simulate(deck, rows, self.cell, self.corner, self.netlist, self.kit_root, folder,
                                    clock_slew, retention.characteriser_window(rows))
        self.seconds += time.monotonic() - started
        return retention.failing(values, rows)


# CAPTURE
def settle(load):
    return SETTLE_NS + SETTLE_NS_PER_PF * load


def expected(clock_slew, load):
    """Expected output transition, as the combinational step rule takes it for one unit of drive."""
    return OUTPUT_NS + OUTPUT_SLEW_SHARE * clock_slew + OUTPUT_NS_PER_PF * load


def holds(level, value, vdd, share=SETTLED):
    """Whether QN lies within the share of vdd from the rail that a captured D value gives."""
    return level < share * vdd if value else level > (1 - share) * vdd


Times = namedtuple("Times", "lead first fall second")


def capture_copy(name, test_slews, low, high, start, data_edges, captured, vdd, data_slew, load, follower=False,
                 history=None):
    """A first rising edge stores !captured, then a low phase and a high phase of the given widths
    (50 % to 50 %) end at the test edge's fall. Only the test pulse's edges take the slews given
    (fall before the test edge, test rise, fall after it); the first edge is fast, so that no slow
    edge has moved QN before the test. Each D edge is given by a function of the clock's 50 %
    times (Times). history: the high phase (ns) of a leading fast pulse and of the first one, in
    which D's earlier edges come. follower: QN also drives D of a second cell on the same clock."""
    fast = CONSTRAINT_SLEWS[0]
    fall_slew, rise_slew, end_slew = test_slews
    lead = first = START_NS + ramp(data_slew) + ramp(fast)
    edges = []
    if history:
        edges = [(lead, 1, fast), (lead + history, 0, fast)]
        first = lead + history + ramp(fast) + PHASE_NS
    fall = first + (history or ramp(fast) + PHASE_NS + settle(load))
    second = fall + low
    end = second + high
    clock = waveform(0, edges + [(first, 1, fast), (fall, 0, fall_slew), (second, 1, rise_slew), (end, 0, end_slew)],
                     vdd)
    times = Times(lead if history else None, first, fall, second)
    edges = [(time(times), level, slew) for time, level, slew in data_edges]
    slowest = max(test_slews)
    step = CAPTURE_STEP_SHARE * min(ramp(min(test_slews)), expected(rise_slew, load))
    copy = Copy(name, clock, waveform(start, edges, vdd), load, step, follower=follower)
    copy.stop = end + ramp(slowest) / 2 + PHASE_NS
    after = f"td={second - ramp(rise_slew) / 2:.7g}n"
    half = THRESHOLD * vdd
    copy.measure("delay", f"trig v({{CLK}}) val={half} {after} rise=1 targ v({{QN}}) val={half} {after} cross=1",
                 optional=True)
    copy.measure("kept", f"find v({{QN}}) at={copy.stop:.7g}n")
    copy.captured = captured
    copy.edges = (first, fall, second, end)
    return copy


def in_time(delay, reference):
    """Whether a clock-to-QN delay (s) lies at most PUSH_OUT of the reference's magnitude, and
    PUSH_FLOOR_NS at least, over the reference."""
    return delay is not None and reference is not None and \
        delay - reference <= max(PUSH_OUT * abs(reference), PUSH_FLOOR_NS * 1e-9)


def works(copy, values, vdd, reference):
    """The test edge stored D in time (in_time), and QN still holds it after the clock falls."""
    return in_time(values.get((copy.name, "delay")), reference) and \
        holds(values[(copy.name, "kept")], copy.captured, vdd)


# The searched time t of each constraint, in ns: a setup moves D's edge t before the test edge,
# a hold t after it (50 % to 50 %). Each kind gives D's level before the test edge's low phase,
# the level to be captured, and the level after.
KINDS = {
    ("setup_rising", "rise"): (0, 1, 1),
    ("setup_rising", "fall"): (1, 0, 0),
    ("hold_rising", "rise"): (1, 0, 1),
    ("hold_rising", "fall"): (0, 1, 0),
}
REACH = 4.0                  # largest constraint the bench draws, ns
# Largest time step of a constraint run. Its phases are long and flat, and ngspice's own error
# control places the steps at the edges. 25 ps put the setup of a rising D at central tt_zb, 10 ps
# D and 1 ns clock, 7 ps short of the finer runs, where the second deck failed it.
CONSTRAINT_STEP_NS = 0.01
HISTORY_NS = 1.5             # D's previous edge after a rising clock edge, as on a path from another
                             # flip-flop
ARC_LEAD_NS = 1.0            # D's edge ends this long before a measured clock edge begins; every
                             # setup entry must be shorter


def constraint_copy(name, kind, value, data_slew, clock_slew, vdd, load, phase):
    """value None: D moves RELAXED_NS beyond its ramp away from the test edge, for the reference.
    Sold conditions: QN on `load` (pF, or None for a D pin of the cell on the same clock), `phase`
    ns high after the test edge, and D's previous edge HISTORY_NS after a rising edge, in the high
    phase before the test edge's low phase (a hold) or the one before that (a setup, whose D must
    hold its old value at the edge between)."""
    timing, _ = kind
    if value is None:
        value = ramp(data_slew) + RELAXED_NS
    if abs(value) > REACH:
        raise Failure(f"{kind}: {value:.3f} ns lies beyond the bench's reach of {REACH:.2f} ns")
    before, captured, after = KINDS[kind]
    # Every copy of a point, the reference too, keeps the reference's phases, so that each meets
    # the test edge from the same state. A low phase cut to the value under test moved the delay by
    # 0.4 ps, which at tt_fb, where the delay falls only 0.02 ps per ps of setup, moved the setup
    # boundary of a rising D from 45 to 85 ps.
    wide = ramp(data_slew) + ramp(clock_slew) + max(abs(value), ramp(data_slew) + RELAXED_NS) + PHASE_NS
    fast = CONSTRAINT_SLEWS[0]
    history = HISTORY_NS + ramp(data_slew) + PHASE_NS

    def moved(times):
        return times.second - value if timing == "setup_rising" else times.second + value

    def previous(times):
        return (times.lead if timing == "setup_rising" else times.first) + HISTORY_NS

    if timing == "setup_rising":
        start, edges = captured, [(previous, before, data_slew), (moved, captured, data_slew)]
    else:
        start, edges = before, [(previous, captured, data_slew), (moved, after, data_slew)]
    copy = capture_copy(name, (fast, clock_slew, fast), wide, phase, start, edges, captured, vdd, data_slew,
                        load=load or 0.0, follower=load is None, history=history)
    copy.step = max(copy.step, CONSTRAINT_STEP_NS)
    return copy


def search(bench, points, make, scan, bracket, floor=None):
    """For each point in order, the least value that works, found between a failing and a working
    value: a scan at the first point, then a bracket around the neighbouring result widened until
    it holds, then bisections down to RESOLUTION_NS, SEARCH_STEPS at most. Every kind of a point
    runs in the same decks, and the first deck of a point holds each kind's relaxed reference. A
    kind that works at the floor, where one is given, takes the floor."""
    results = {}
    previous = None
    for point in points:
        kinds = list(make)
        pending = {kind: list(scan) if previous is None else [previous[kind] - bracket, previous[kind] + bracket]
                   for kind in kinds}
        tested = {kind: {} for kind in kinds}
        references, edges = {}, {}
        for _ in range(8):
            copies = {(kind, value): make[kind](f"k{index}v{position}", value, point)
                      for index, kind in enumerate(kinds) for position, value in enumerate(pending[kind])}
            if not references:
                copies.update({(kind, None): make[kind](f"r{index}", None, point) for index, kind in enumerate(kinds)})
            values = bench.run(list(copies.values()))
            if not references:
                for kind in kinds:
                    copy = copies.pop((kind, None))
                    delay = values.get((copy.name, "delay"))
                    if delay is None or not holds(values[(copy.name, "kept")], copy.captured, bench.vdd):
                        raise Failure(f"{kind} at {point}: the relaxed reference does not capture")
                    references[kind] = delay
            for (kind, value), copy in copies.items():
                tested[kind][value] = works(copy, values, bench.vdd, references[kind])
            for kind in kinds:
                pending[kind] = []
                passing = [value for value, good in tested[kind].items() if good]
                failing = [value for value, good in tested[kind].items() if not good]
                width = max(max(tested[kind]) - min(tested[kind]), bracket)
                if floor is not None and passing and min(passing) <= floor:
                    edges[kind] = [floor, floor]
                elif passing and failing:
                    # A value that works below one that fails (partial swings of slow edges) is
                    # passed over: the entry is the least value above every failure.
                    above = [value for value in passing if value > max(failing)]
                    if above:
                        edges[kind] = [max(failing), min(above)]
                    else:
                        pending[kind] = [max(failing) + width]
                elif passing:
                    pending[kind] = [min(passing) - width if floor is None else max(min(passing) - width, floor)]
                else:
                    pending[kind] = [max(failing) + width]
            if len(edges) == len(kinds):
                break
        missing = [kind for kind in kinds if kind not in edges]
        if missing:
            raise Failure(f"no bracket for {missing[0]} at {point}")
        for _ in range(SEARCH_STEPS):
            copies = {kind: make[kind](f"k{index}", sum(edges[kind]) / 2, point) for index, kind in enumerate(kinds)
                      if edges[kind][1] - edges[kind][0] > RESOLUTION_NS}
            if not copies:
                break
            values = bench.run(list(copies.values()))
            for kind, copy in copies.items():
                edges[kind][0 if not works(copy, values, bench.vdd, references[kind]) else 1] = sum(edges[kind]) / 2
        previous = {kind: edges[kind][1] for kind in kinds}
        results[point] = {kind: safe(value) for kind, value in previous.items()}
    return results


def safe(value):
    """An entry MARGIN of its magnitude beyond the boundary on the side where the cell works, so
    that it still works there in another simulator's numerics and fails some way short of it."""
    return value + max(RESOLUTION_NS, MARGIN * abs(value))


def snake(rows, columns):
    """Grid points in an order where each follows a neighbour."""
    return [(i, j if i % 2 == 0 else columns - 1 - j) for i in range(rows) for j in range(columns)]


def arc_lead_holds(found):
    """Every setup entry (ns) lies inside the lead that the delay tables give D."""
    longest = max(value for (timing, _), table in found.items() if timing == "setup_rising"
                  for row in table for value in row)
    if longest >= ARC_LEAD_NS:
        raise Failure(f"a setup of {longest:.3f} ns reaches the delay tables' D lead of {ARC_LEAD_NS:g} ns")


def constraints(bench, clock_slews, loads, phase):
    """Setup and hold tables, [D slew][clock slew], in ns, the larger entry of the loads (pF, or
    None for a D pin of the cell on the same clock), with `phase` ns high after the test edge."""
    slews = DATA_SLEWS
    make = {(kind, number): (lambda name, value, point, kind=kind, load=load:
                             constraint_copy(name, kind, value, slews[point[0]], clock_slews[point[1]], bench.vdd,
                                             load, phase))
            for kind in KINDS for number, load in enumerate(loads)}
    found = search(bench, snake(len(slews), len(clock_slews)), make, SCAN, BRACKET_NS)
    return {kind: [[max(found[(i, j)][(kind, number)] for number in range(len(loads)))
                    for j in range(len(clock_slews))] for i in range(len(slews))]
            for kind in KINDS}


# PULSE WIDTHS
def pulse_copy(name, phase, captured, width, clock_slew, vdd, load):
    """The test edge's high phase, or the low phase before it, is `width` ns wide (50 % to 50 %),
    its two edges at the table's slew; width None gives the relaxed reference. D takes the
    captured value right after the first edge, so the low phase must both precharge Y and let X
    follow D."""
    fast = CONSTRAINT_SLEWS[0]
    wide = PHASE_NS + ramp(clock_slew) + settle(load)
    width = wide + RELAXED_NS if width is None else max(width, PULSE_FLOOR)
    if phase == "low":
        low, high, slews = width, wide, (clock_slew, clock_slew, fast)
    else:
        low, high, slews = wide, width, (fast, clock_slew, clock_slew)

    def after_first(times):
        return times.first + ramp(fast) + 0.05

    return capture_copy(name, slews, low, high, 1 - captured, [(after_first, captured, fast)], captured, vdd, fast,
                        load=load)


def pulse_widths(bench, clock_slews, load):
    """Least high and low clock pulse, the worse of both captured values, for each clock slew, with
    QN at the load given (pF)."""
    make = {(phase, captured): (lambda name, value, point, phase=phase, captured=captured:
                                pulse_copy(name, phase, captured, value, clock_slews[point], bench.vdd, load))
            for phase in ("high", "low") for captured in (0, 1)}
    found = search(bench, list(range(len(clock_slews))), make, PULSE_SCAN, BRACKET_NS, floor=PULSE_FLOOR)
    return {phase: [max(found[point][(phase, 0)], found[point][(phase, 1)]) for point in range(len(clock_slews))]
            for phase in ("high", "low")}


# CLOCK TRANSITION
def sweep_copy(name, clock_slew, captured, vdd, load=LOADS[0]):
    """Slow clock edges round the test edge: it must store D, and QN must stay within KEEP of its
    rail through the following low phase."""
    fast = CONSTRAINT_SLEWS[0]
    wide = PHASE_NS + ramp(clock_slew) + settle(load)

    def after_first(times):
        return times.first + ramp(fast) + 0.05

    copy = capture_copy(name, (clock_slew,) * 3, wide, wide, 1 - captured, [(after_first, captured, fast)],
                        captured, vdd, fast, load=load)
    first, fall, second, end = copy.edges
    worst = "min" if captured == 0 else "max"
    copy.measure("low_phase", f"{worst} v({{QN}}) from={end + ramp(clock_slew) / 2:.7g}n to={copy.stop:.7g}n")
    return copy


def max_clock_transition(bench, loads):
    """The largest clock transition of the sweep at and below which every capture works at each
    load, QN keeps its band and every row of the retention bench holds; 0 if the fastest fails.
    Each transition runs alone, at its own step."""
    best = 0.0
    for index, slew in enumerate(CLOCK_SWEEP):
        copies = {(captured, load): sweep_copy(f"s{index}c{captured}l{number}", slew, captured, bench.vdd, load)
                  for captured in (0, 1) for number, load in enumerate(loads)}
        values = bench.run(list(copies.values()))
        good = all((copy.name, "delay") in values and holds(values[(copy.name, "kept")], captured, bench.vdd)
                   and holds(values[(copy.name, "low_phase")], captured, bench.vdd, KEEP)
                   for (captured, _), copy in copies.items())
        if not good or bench.retention_failing(slew):
            break
        best = slew
    return best


# CLOCK TO OUTPUT
def clocked_copy(name, clock_slew, data_slew, load, data_levels, vdd, fall_slew=None, lead=0.0):
    """A rising clock edge for each level of data_levels, with its high phase; D takes the level
    in the middle of the low phase before the edge, at least `lead` ns between the end of D's ramp
    and the start of the clock's. The falling edges take fall_slew where it is given. Meters on."""
    fall_slew = fall_slew or clock_slew
    high = (ramp(clock_slew) + ramp(fall_slew)) / 2 + PHASE_NS + settle(load)
    low = max((ramp(clock_slew) + ramp(fall_slew)) / 2 + ramp(data_slew) + PHASE_NS,
              2 * lead + ramp(data_slew) + ramp(clock_slew))
    first = START_NS + ramp(data_slew) + ramp(clock_slew)
    rises = [first + k * (high + low) for k in range(len(data_levels))]
    edges = []
    for rise in rises:
        edges += [(rise, 1, clock_slew), (rise + high, 0, fall_slew)]
    data = []
    level = data_levels[0]
    for rise, target in zip(rises[1:], data_levels[1:]):
        if target != level:
            data.append((rise - low / 2, target, data_slew))
            level = target
    step = STEP_SHARE * min(ramp(clock_slew), ramp(data_slew), expected(clock_slew, load))
    copy = Copy(name, waveform(0, edges, vdd), waveform(data_levels[0], data, vdd), load, step, meters=True)
    copy.stop = rises[-1] + high + ramp(fall_slew) / 2 + PHASE_NS
    copy.rises, copy.high, copy.fall_slew = rises, high, fall_slew
    return copy


def window(copy, name, start, stop):
    """Energy and the charges of both pins between two times, each as a meter difference."""
    for meter in ("energy", "clock", "data"):
        copy.measure(f"{name}_{meter}0", f"find v({{{meter}}}) at={start:.7g}n")
        copy.measure(f"{name}_{meter}1", f"find v({{{meter}}}) at={stop:.7g}n")


def windowed(values, copy, name):
    """{meter: difference} in J and C of a window (the meters hold 1 pF)."""
    return {meter: 1e-12 * (values[(copy.name, f"{name}_{meter}1")] - values[(copy.name, f"{name}_{meter}0")])
            for meter in ("energy", "clock", "data")}


def arc_copy(name, clock_slew, load, vdd):
    """D = 0, 1, 0 at three edges: QN rises at the first (from whatever the start left), falls at
    the second and rises at the third, which are measured."""
    # D leads each measured edge by more than any setup, or its delay is pushed out: with the
    # low phase of the energy windows alone, a falling D reached the 10 ps edge 0.17 ns before it
    # and slowed CLK to a rising QN at ss_zb from 78 to 120 ps.
    copy = clocked_copy(name, clock_slew, clock_slew, load, [0, 1, 0], vdd, fall_slew=CONSTRAINT_SLEWS[0],
                        lead=ARC_LEAD_NS)
    copy.windows = {}
    half, low, high = THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    for edge, sense in ((1, "fall"), (2, "rise")):
        rise = copy.rises[edge]
        start = rise - ramp(clock_slew) / 2
        stop = rise + copy.high - ramp(copy.fall_slew) / 2
        after = f"td={start:.7g}n"
        copy.measure(f"cell_{sense}", f"trig v({{CLK}}) val={half} {after} rise=1 targ v({{QN}}) val={half} {after} {sense}=1")
        first, second = (high, low) if sense == "fall" else (low, high)
        copy.measure(f"{sense}_transition", f"trig v({{QN}}) val={first} {after} {sense}=1 "
                                            f"targ v({{QN}}) val={second} {after} {sense}=1")
        window(copy, f"{sense}_edge", start, stop)
        copy.windows[sense] = stop - start
    return copy


def arc_tables(bench, slews, loads, leakage):
    """CLK to QN delay, transition and internal energy tables [clock slew][load] in ns and pJ,
    and the clock pin's charge per rising edge."""
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
    tables = {name: [[0.0] * len(loads) for _ in slews] for name in names}
    for i, slew in enumerate(slews):
        copies = {j: arc_copy(f"a{i}l{j}", slew, load, bench.vdd) for j, load in enumerate(loads)}
        values = bench.run(list(copies.values()))
        for j, copy in copies.items():
            for name in names[:4]:
                value = values[(copy.name, name)]
                if value <= 0:
                    raise Failure(f"clock slew {slew} ns, load {loads[j]} pF: {name} is not positive")
                tables[name][i][j] = value * 1e9
            for sense in ("rise", "fall"):
                meters = windowed(values, copy, f"{sense}_edge")
                energy = internal(meters, "clock", bench.vdd, leakage * copy.windows[sense] * 1e-9)
                if sense == "rise":
                    energy -= loads[j] * 1e-12 * bench.vdd ** 2
                tables[f"{sense}_power"][i][j] = energy * 1e12
    return tables


def internal(meters, pin, vdd, leaked):
    """Internal energy of a window: the supplies' energy plus half of vdd times the charge into
    the switching pin, less leakage (the kit's definition, as for the inverters)."""
    return meters["energy"] + 0.5 * vdd * -meters[pin] - leaked


# PIN ENERGY AND CAPACITANCE
def pin_copies(slew, vdd):
    """Clock toggling with QN held (D at the stored value) and D toggling with the clock high and low."""
    load = LOADS[0]
    copies = {}
    for when, level in (("D & !QN", 1), ("!D & QN", 0)):
        copy = clocked_copy(f"c{level}", slew, slew, load, [level, level], vdd)
        rise = copy.rises[1]
        window(copy, "rise", rise - ramp(slew) / 2, rise + copy.high - ramp(slew) / 2)
        window(copy, "fall", rise + copy.high - ramp(slew) / 2, copy.stop)
        copy.spans = {"rise": copy.high, "fall": copy.stop - rise - copy.high + ramp(slew) / 2}
        copies[("CLK", when)] = copy
    for when, clock_high in (("CLK", True), ("!CLK", False)):
        # the clock stores 0 at one edge and stays there; D pulses while the clock is high or low
        high = ramp(slew) + PHASE_NS
        first = START_NS + 2 * ramp(slew)
        clock_edges = [(first, 1, slew)] if clock_high else [(first, 1, slew), (first + high, 0, slew)]
        start = first + high + (0 if clock_high else ramp(slew))
        up = start + ramp(slew) / 2 + 0.1
        down = up + ramp(slew) + PHASE_NS
        step = STEP_SHARE * min(ramp(slew), expected(slew, load))
        copy = Copy(f"d{int(clock_high)}", waveform(0, clock_edges, vdd),
                    waveform(0, [(up, 1, slew), (down, 0, slew)], vdd), load, step, meters=True)
        copy.stop = down + ramp(slew) + PHASE_NS
        window(copy, "rise", up - ramp(slew) / 2, down - ramp(slew) / 2)
        window(copy, "fall", down - ramp(slew) / 2, copy.stop)
        copy.spans = {"rise": down - up, "fall": copy.stop - down + ramp(slew) / 2}
        copies[("D", when)] = copy
    return copies


def pin_tables(bench, slews, leakage):
    """Internal energy of each pin edge with QN held, [slew] in pJ by (pin, when), and the
    capacitance of each pin edge in pF (charge over swing, medians over the slews)."""
    energy = {}
    charges = {("CLK", "rise"): [], ("CLK", "fall"): [], ("D", "rise"): [], ("D", "fall"): []}
    for slew in slews:
        copies = pin_copies(slew, bench.vdd)
        values = bench.run(list(copies.values()))
        for (pin, when), copy in copies.items():
            meter = "clock" if pin == "CLK" else "data"
            entry = energy.setdefault((pin, when), {"rise_power": [], "fall_power": []})
            for sense in ("rise", "fall"):
                meters = windowed(values, copy, sense)
                leaked = leakage * copy.spans[sense] * 1e-9
                entry[f"{sense}_power"].append(internal(meters, meter, bench.vdd, leaked) * 1e12)
                charges[(pin, sense)].append(abs(meters[meter]) / bench.vdd * 1e12)
    capacitance = {key: sorted(values)[len(values) // 2] for key, values in charges.items()}
    return energy, capacitance


# LEAKAGE
def leakage_states(bench):
    """Supply power in pW at the operating point of each input state, as for the inverters. QN is
    left to the operating point, since it floats while the clock is low."""
    data, clock, _ = bench.pins
    # the operating point keeps ngspice's default tolerance, as the committed tables were made
    lines = [line for line in deck_header(bench.cell, bench.corner, bench.netlist, bench.kit_root)
             if not line.startswith(".options")]
    states = {}
    for clock_level in (0, 1):
        for data_level in (0, 1):
            name = f"c{clock_level}d{data_level}"
            when = f"{'' if clock_level else '!'}{clock} & {'' if data_level else '!'}{data}"
            nodes = {clock: f"{clock}_{name}", data: f"{data}_{name}"}
            lines += [f"Vclk_{name} {nodes[clock]} 0 {clock_level * bench.vdd}",
                      f"Vd_{name} {nodes[data]} 0 {data_level * bench.vdd}"]
            for port, value in bench.rails.items():
                nodes[port] = f"{port}_{name}"
                lines.append(f"V{port.lower()}_{name} {nodes[port]} 0 {value}")
            nodes.update({port: f"{port}_{name}" for port in bench.ports if port not in nodes})
            lines.append(f"X{name} {' '.join(nodes[port] for port in bench.ports)} {bench.cell}")
            power = " + ".join(f"{value}*i(v{port.lower()}_{name})" for port, value in bench.rails.items() if value)
            states[name] = (when, power)
    lines += [".control", "set num_threads=1", "op"]
    for name, (_, power) in states.items():
        lines += [f"let leak_{name} = -({power})", f'echo "VALUE {name} leak $&leak_{name}"']
    lines += [".endc", ".end", ""]
    folder = bench.folder / "leakage"
    status, log = run_ngspice(folder, "\n".join(lines), bench.kit_root)
    if status != 0:
        raise CharError(f"{bench.cell} {bench.corner['name']}: ngspice exit {status}, see {folder}/ngspice.log")
    probes = [Copy(name, [(0.0, 0.0)], [(0.0, 0.0)], 0.0, 1.0) for name in states]
    for probe in probes:
        probe.measure("leak", "")
    try:
        values = parse(log, probes)
    except CharError as error:
        raise CharError(f"{bench.cell} {bench.corner['name']}: {error} (see {folder}/ngspice.log)") from None
    found = []
    for name, (when, _) in states.items():
        power = values[(name, "leak")]
        if power <= 0:
            raise Failure(f"leakage of {when} is {power:.3g} W, not positive")
        found.append({"when": when, "value": power * 1e12})
    return found


# RECORD
def capped(slews, limit):
    """The slews up to the limit, ending at it when the limit cuts them."""
    kept = [slew for slew in slews if slew < limit - 1e-12]
    return kept + [limit]


def median(values):
    return sorted(values)[len(values) // 2]


def sold_load(params):
    """QN's max_capacitance from the operating table, pF: above the lightest table load and no
    heavier than the last."""
    value = params.get("operating", {}).get("max_capacitance_pf")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not LOADS[0] < value <= LOADS[-1]:
        raise CharError(f"[operating] max_capacitance_pf {value!r} must be a load in pF above {LOADS[0]} "
                        f"and at most {LOADS[-1]}")
    return float(value)


def longest_phase(params):
    """The longest clock phase sold, ns, from the operating table."""
    value = params.get("operating", {}).get("longest_phase_ns")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise CharError(f"[operating] longest_phase_ns {value!r} must be a time in ns above 0")
    return float(value)


def characterise_ff(bench, params):
    """Record fields of a positive-edge flip-flop: pins, ff, arcs, constraints, pin powers, leakage."""
    ff = params["ff"]
    data, clock, output = ff["next_state"], ff["clocked_on"], ff["output"]
    spent = {}

    def timed(name, function, *args):
        before = time.monotonic()
        result = function(bench, *args)
        spent[name] = round(time.monotonic() - before, 1)
        return result

    sold = sold_load(params)
    leakage = timed("leakage", leakage_states)
    leaked = median([state["value"] for state in leakage]) * 1e-12
    limit = timed("clock_transition", max_clock_transition, [LOADS[0], sold])
    if limit <= 0:
        raise Failure(f"no clock transition of {CLOCK_SWEEP} works")
    clock_slews = capped(SLEWS, limit)
    constraint_slews = capped(CONSTRAINT_SLEWS, limit)
    arcs = timed("arcs", arc_tables, clock_slews, LOADS, leaked)
    found = timed("constraints", constraints, constraint_slews, [None, sold], longest_phase(params))
    arc_lead_holds(found)
    widths = timed("pulse_widths", pulse_widths, constraint_slews, sold)
    energy, capacitance = timed("pins", pin_tables, constraint_slews, leaked)

    def input_pin(pin, **extra):
        rise, fall = capacitance[(pin, "rise")], capacitance[(pin, "fall")]
        return dict(direction="input", capacitance=(rise + fall) / 2, rise_capacitance=rise,
                    fall_capacitance=fall, **extra)

    return {
        "ff": {"clocked_on": clock, "next_state": data},
        "pins": {data: input_pin(data, max_transition=DATA_SLEWS[-1]),
                 clock: input_pin(clock, clock=True, max_transition=limit),
                 output: {"direction": "output", "function": ff["function"], "max_capacitance": sold}},
        "arcs": [dict(pin=output, related_pin=clock, timing_sense="non_unate", timing_type="rising_edge",
                      index_1=clock_slews, index_2=LOADS, **arcs)],
        "constraints": [
            *(dict(pin=data, related_pin=clock, timing_type=timing, index_1=DATA_SLEWS,
                   index_2=constraint_slews, rise_constraint=found[(timing, "rise")],
                   fall_constraint=found[(timing, "fall")]) for timing in ("setup_rising", "hold_rising")),
            dict(pin=clock, related_pin=clock, timing_type="min_pulse_width", index_1=constraint_slews,
                 rise_constraint=widths["high"], fall_constraint=widths["low"]),
        ],
        "pin_power": [dict(pin=pin, when=when, index_1=constraint_slews, **tables)
                      for (pin, when), tables in energy.items()],
        "leakage": leakage,
        "seconds_by_part": spent,
    }
