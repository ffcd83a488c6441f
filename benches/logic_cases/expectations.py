import re

from pcl import kit, model
from pcl.model import (BAND_SEARCH, FAIL, FINE_LONG, FINE_SHORT, GAIN_CALC, GAIN_HIGH, GAIN_LOW, GO, HOLD_SHORT, IDLE,
                       LOCKED, LOL_BAND, LOL_HOLD, OPEN_LOOP, PIPE, PRESET, REF_PERIOD, RELOCK, RESET, RIDE, START,
                       SWITCH, TRACK)

from .common import (ACQUISITION_WAIT, CAL_TIMEOUT, CALIBRATING, CARRY, HOLD_WINDOWS, JUMP_WAIT, LOCK_SPAN, MOVE,
                     MOVE_SETTLE, RELOCK_SETTLE, STEP_WAIT, hertz)


# EXPECTED BEHAVIOUR
# The documented supply rules, taken from the window records, the commands and the register
# writes alone: the band trial, the integrator's law (the fine code moves against a window's
# error by gain x error / 1024 codes on a short window and / 4096 on a long one, within one LSB of
# the fine word), rides and their ends, the hold running out, away, the reference codes, the
# acquisition, carries and the band ends, lock earned and lost, lol and its cause, the time-out,
# TARGET changes and their jumps. The acquisition's step, the landing window's step and the jump
# are exact words, since the rules give them as shifts of integer products.

FINE_TOP = 16383
LSB = 1 / 256
LOCK_ERROR = 16            # sixteenths over four long windows that earn lock
AGREEMENT = 32             # sixteenths within which acquisition windows agree
QUICK_AGREEMENT = 16       # and those of a carry of a calibration from cold
ONE_COUNT = 16             # sixteenths of a count
ACQUIRED_LIMIT = 511       # an acquisition window's error is clamped to 32 counts
STEP_SIZE_OPEN = 2047      # step size after a carry's landing, which bounds no single step
STEP_TOTAL = 3 * ACQUIRED_LIMIT + 3 * (256 >> 5)   # largest step word, three clamped windows and the aim
CARRY_OVERSHOOT = 0.005
BLOCK_WINDOWS = 8          # integrated windows in lock whose sum is bound
GAIN_INIT = 73             # gain word from reset
GAIN_DIVIDEND = 2688       # gain word times the gain step's span plus one
ERROR_SPAN = 1 << 15       # a window error is a signed 16-bit word

SEQUENCER = kit.ROOT / "rtl" / "pcl_sequencer.sv"


def window_error(record, target):
    """Error of a closed window in sixteenths of a cycle."""
    return 16 * record.window_count - (16 if record.window_long else 4) * target


def hold_threshold(target):
    """T: a long window beyond it is large."""
    return target / 4


def wide_threshold(target):
    """W: a long window at or beyond it is wide."""
    return target


def clamped(error):
    return max(-2047, min(2047, error))


def law_step(fine_word, gain, error, divisor, scale=1):
    """Fine word in codes after a step of scale x gain x error / divisor codes, before clamping."""
    return fine_word / 256 - scale * gain * clamped(error) / divisor


def law_codes(before, record, target):
    """(fine code the law gives, in codes, before clamping) for the window that record closes."""
    return law_step(before.fine_word, before.gain, window_error(record, target), 4096 if record.window_long else 1024)


def law_holds(before, record, target):
    """The fine word followed the law within one LSB, clamped to the DAC's range."""
    return step_holds(before, record, law_codes(before, record, target))


def step_holds(before, record, codes):
    expected = min(max(codes, 0.0), FINE_TOP / 256)
    return record.band == before.band and abs(record.fine_word / 256 - expected) <= LSB + 1e-9


def pushed(before, codes):
    """(up, down, certain) for a step that ends at codes from a fine rail; certain is False within
    one LSB of the rail, where either outcome is accepted."""
    up, down = before.fine == 63 and codes > FINE_TOP / 256, before.fine == 0 and codes < 0
    certain = not (before.fine == 63 and abs(codes - FINE_TOP / 256) <= LSB
                   or before.fine == 0 and abs(codes) <= LSB)
    return up, down, certain


def hold_large(record, target):
    """A long window off by more than 1/64 of its target count."""
    return abs(window_error(record, target)) > hold_threshold(target)


def acquired_error(error):
    return max(-ACQUIRED_LIMIT, min(ACQUIRED_LIMIT, error_of(error)))


def agreeing(errors, limit=AGREEMENT, windows=3):
    """The last `windows` errors, clamped as the acquisition takes them, lie within limit of each other."""
    taken = [acquired_error(error) for error in errors[-windows:]]
    return len(errors) >= windows and max(taken) - min(taken) <= limit


def three_sum(errors):
    return sum(acquired_error(error) for error in errors[-3:])


def pair_sum(errors):
    return sum(acquired_error(error) for error in errors[-2:])


def pair_limit(target):
    """Largest sum of two agreeing windows that steps, in sixteenths: 17/16 N16, a mean of 17/512 of target."""
    return target + (target >> 4)


def gate_credit(windows, step):
    """Sixteenths a step down (3-window scale, positive) adds to gate_bound for `windows` windows: 9/16
    of its aim on each."""
    return (step * 3 * windows) >> 4 if step > 0 else 0


def gate_bound(windows, target):
    """Sixteenths within which the summed error of `windows` long windows in a row at the same codes
    shows the ring at most 0.5% above target: 0.08 windows N16, less a count and a quarter."""
    return (41 * windows * target >> 9) - 20


def aim_of(target, waiting):
    """Sixteenths added to each window's error in a step while the gate waits, a step aimed T/512 low."""
    return target >> 5 if waiting else 0


def dead_zone(windows, target, waiting):
    """(low, high): sums of two or three windows inside them take no step, and three end the
    acquisition: 3/16 or 9/64 of N16 below or above target (0.29% a window), or for three while the
    gate waits up to gate_bound above it."""
    if windows == 2:
        low = max(ONE_COUNT, 3 * target >> 5)
    else:
        low = max(ONE_COUNT, 9 * target >> 6)
    return -low, gate_bound(windows, target) if waiting and windows == 3 else low


def step_scale(total, waiting):
    """Sixteenths of the step word taken: 15 from a steady gate, 16 down and 14 up while it waits."""
    return (16 if total > 0 else 14) if waiting else 15


def acquisition_rides(error, recorded, target, limit=AGREEMENT, aim=0):
    """A window of an acquisition outside away that is ridden: half again W or more, or W or more after
    the acquisition's first two windows unless it and the two before agree with a mean under W."""
    wide = 3 * wide_threshold(target)
    if abs(error) >= wide >> 1:
        return True
    if abs(error) < wide_threshold(target) or len(recorded) < 2:
        return False
    errors = recorded + [error]
    return not (agreeing(errors, limit) and abs(three_sum(errors) + 3 * aim) < wide)


def integer_word(value, low, high, name):
    """An integer word of the sequencer inside its range; a garbled one raises."""
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} {value!r} is not an integer in [{low}, {high}]")
    return value


def fine_word_of(value):
    return integer_word(value, 0, FINE_TOP, "fine word")


def gain_of(value):
    return integer_word(value, 0, 1023, "gain")


def error_of(value):
    return integer_word(value, -ERROR_SPAN, ERROR_SPAN, "error")


def acquisition_codes(fine_word, gain, total, scale=15):
    """Fine word in codes after an acquisition step on total, the step word on the scale of three
    windows: the total times scale/16, clamped as a window error is, times the gain, moves the
    middle of the present code by an eighth of it in LSBs. Not clamped to the DAC's range."""
    total = integer_word(total, -STEP_TOTAL, STEP_TOTAL, "step total")
    middle = (fine_word_of(fine_word) & ~0xff) | 0x80
    return (middle - ((gain_of(gain) * clamped((scale * total) >> 4) + 4) >> 3)) / 256


def step_reaches_past_rail(fine_word, gain, total, scale=15):
    """"up" or "down" when an eighth more of an acquisition step would end past a fine rail, the
    integrator's sum of the step's middle code less 9/8 of its correction; None otherwise."""
    total = integer_word(total, -STEP_TOTAL, STEP_TOTAL, "step total")
    middle = (fine_word_of(fine_word) & ~0xff) | 0x80
    correction = (gain_of(gain) * clamped((scale * total) >> 4) + 4) >> 3
    far = middle - correction - (correction >> 3)
    return "up" if far > FINE_TOP else "down" if far < 0 else None


def landing_codes(fine_word, gain, error):
    """Fine word in codes after a carry's landing window, five times the long law: the error times
    5/4, clamped as a window error is, times the gain, moves the word by a quarter of it in LSBs."""
    return (fine_word_of(fine_word) - ((gain_of(gain) * clamped((5 * error_of(error)) >> 2) + 2) >> 2)) / 256


def target_product(gain, step):
    """Gain times a TARGET step of N16 units as a long window's error, clamped as one is."""
    return gain_of(gain) * clamped(16 * integer_word(step, -128, 128, "step"))


def in_reach(fine_word, gain, step):
    """The reach estimate, 3/8 of the product in fine-word LSBs, leaves the word inside its range."""
    return 0 <= fine_word_of(fine_word) + (target_product(gain, step) * 3 >> 3) <= FINE_TOP


def jump_word(fine_word, gain, step):
    """Fine word after a big TARGET step in reach: 3/4 of the reach estimate, clamped to the range."""
    return min(max(fine_word_of(fine_word) + (target_product(gain, step) * 9 >> 5), 0), FINE_TOP)


def big_step(old, new):
    """A TARGET step of at least 1/32 of the new N16 jumps and acquires."""
    return abs(new - integer_word(old, 128, 256, "N16")) >= integer_word(new, 128, 256, "N16") >> 5


def stalled(code, total, error):
    """The way a window carries instead of locking, "up" or "down", when a full lock span at a fine rail
    sums within a cycle with its error, and the window's own error, pushing outward; None otherwise."""
    if total is None:
        return None
    if code == 63 and -LOCK_ERROR <= total <= -1 and error < 0:
        return "up"
    if code == 0 and 1 <= total <= LOCK_ERROR and error > 0:
        return "down"
    return None


def rail_margin(target):
    """Four-window sum, in sixteenths, beyond which a push past a rail carries in lock: 3/4 of the
    hold threshold."""
    return ((integer_word(target, 128, 256, "N16") >> 2) * 3) >> 2


def rail_held(up, down, total, target):
    """A push past a rail in lock that does not carry: the lock span, with the window, is not full or
    does not push outward beyond rail_margin."""
    if not (up or down):
        return False
    if total is None:
        return True
    return not (up and total < -rail_margin(target) or down and total > rail_margin(target))


def block_limit(target):
    """Largest sum of a block of eight windows in lock, in sixteenths: 5 N16 / 16."""
    return (5 * integer_word(target, 128, 256, "N16")) >> 4


def block_lost(errors, target):
    """A full block of eight sums beyond the limit; a shorter block is not judged, a longer one is garbled."""
    if len(errors) > BLOCK_WINDOWS:
        raise ValueError(f"a block of {len(errors)} windows")
    return len(errors) == BLOCK_WINDOWS and abs(sum(errors)) > block_limit(target)


CARRY_UP_HIGHEST, CARRY_UP_SAFE = 47, 26       # codes of equal frequency across a band step, fits
CARRY_DOWN_HIGHEST, CARRY_DOWN_SAFE = 34, 15


def carry_ceiling(target_hz, pushed_hz):
    """Highest ring after a carry's band switch: target + 0.5%, or the ring before the carry (its mean
    over the window that pushed, or at the codes that pushed) when that was higher."""
    return max(target_hz * (1 + CARRY_OVERSHOOT), pushed_hz)


def span_sum(run):
    """Sum of the errors over the last LOCK_SPAN cycles of a run of (cycles, error) windows, or None
    when the run is shorter."""
    cycles, total = 0, 0
    for length, error in reversed(run):
        if cycles >= LOCK_SPAN:
            break
        cycles, total = cycles + length, total + error
    return total if cycles == LOCK_SPAN else None


def lock_earned(run, code=None):
    """The span sums within a cycle, and not at a fine rail with its error pushing outward."""
    total = span_sum(run)
    return total is not None and abs(total) <= LOCK_ERROR and not (code == 63 and total < 0 or code == 0 and total > 0)


def lock_lost(run, target):
    total = span_sum(run)
    return total is not None and abs(total) > hold_threshold(target)


def carry_tables(text=None):
    """(up, down): the sequencer's own band steps by band, in 1/1024 of the frequency, read from its
    source, where a generator from the ring fits at three corners writes them."""
    text = SEQUENCER.read_text() if text is None else text
    tables = []
    for name, bands in (("step_up", range(0, 31)), ("step_down", range(1, 32))):
        body = re.search(rf"function automatic logic \[7:0\] {name}\b(.*?)endfunction", text, re.S)
        entries = {int(band): int(step) for band, step in re.findall(r"5'd(\d+):\s*return 8'd(\d+);",
                                                                      body.group(1) if body else "")}
        if set(entries) != set(bands):
            raise ValueError(f"the sequencer's {name} table holds bands {sorted(entries)}")
        tables.append(entries)
    return tuple(tables)


_tables = None


def landing_word(up, band, target, gain, tables=None):
    """Fine word a carry from band lands on: L = 6 q(band) N16 gain / 1024 LSBs, below the top on a
    carry up and above the bottom on a carry down."""
    global _tables
    if tables is None:
        _tables = _tables or carry_tables()
        tables = _tables
    # 6 q N16 gain / 1024 in two products: the gain times q over 64, then times 3 N16 / 8
    landing = min(gain * tables[0 if up else 1][band] >> 6, 2047) * (3 * target >> 3)
    word = float(max(FINE_TOP - landing, 0) if up else min(landing, FINE_TOP))
    # A code no band of the fits allows gives way to the code that lands low at every corner
    if up and int(word) >> 8 > CARRY_UP_HIGHEST:
        return CARRY_UP_SAFE * 256.0
    if not up and int(word) >> 8 > CARRY_DOWN_HIGHEST:
        return CARRY_DOWN_SAFE * 256.0
    return word


def step_gain(span):
    """Gain word of a gain step whose span is the count at fine 63 less the count at fine 0."""
    return GAIN_DIVIDEND // (min(max(integer_word(span, -1023, 1023, "span"), 3), 1000) + 1)


def landing_holds(word, expected, gain):
    """The landing word is exactly the two products' word."""
    return word == expected


def span_error(loop, cycle):
    """(cycles, error) of the back-to-back windows that close at edge cycle, up to LOCK_SPAN cycles:
    the cycles they cover and their count less 64 N, in whole cycles."""
    records = loop.records
    windows, cycles, edge = [], 0, cycle
    for earlier in reversed(records[:cycle + 1]):
        if cycles >= LOCK_SPAN or not earlier.window_done:
            continue
        length = 16 if earlier.window_long else 4
        if earlier.cycle != edge:
            break
        windows.append(earlier.window_count)
        cycles += length
        edge -= length
    return cycles, sum(windows) - 4 * loop.targets[cycle - 1]


def command_kind(bits, point):
    """The command that acts, by the controller's order, from the bits of a COMMAND write."""
    if bits == 0:
        return "disable"
    if bits & START or bits & GO and not (point and point["valid"]):
        return "start"
    for bit, kind in ((GO, "go"), (PRESET, "preset"), (OPEN_LOOP, "open"), (TRACK, "track")):
        if bits & bit:
            return kind
    return None


def window_hz(loop, record):
    """The ring's mean frequency over the window that record closes, from its exact phase."""
    length = 16 if record.window_long else 4
    end = record.cycle - PIPE
    if end - length < 0:
        return 0.0
    records = loop.records
    return (records[end].phase - records[end - length].phase) / (length * REF_PERIOD)


def describe(before, record):
    return (f"band {before.band} fine word {before.fine_word} gain {before.gain} state {before.state} went to band "
            f"{record.band} fine word {record.fine_word} state {record.state} lock {record.lock} lol {record.lol} "
            f"holding {record.holding}")


# RULE MODEL

class Expectation:
    """The sequencer's state as the supply rules give it, kept edge by edge from the records, the
    commands and the writes, with a miss for every edge that breaks a rule."""

    def __init__(self, loop):
        self.loop = loop
        self.misses = []
        self.events = []           # (edge, rule) for every rule that fired
        self.step_values = {}      # edge: an acquisition step's sum, 3-window scale
        self.lol_causes, self.lock_causes = set(), set()
        self.boost_ends = set()    # edges where the long law takes a window and the acquisition's steps end
        self.measured = GAIN_INIT  # gain word of the last gain step or point, None when an override hides it
        self.span_low = None       # count at fine 0 of the present gain step
        self.step_word = None      # gain word that step gives
        self.clear()

    def clear(self):
        self.calibrating = False   # a calibration or a relock, until lock
        self.counted = 0           # its cycles outside rides
        self.reference = None      # (band, fine word)
        self.entry = None          # codes a relock enters with
        self.causes = 0            # lol's cause bits in FLAGS
        self.pending = None        # edge of a TARGET write not yet taken
        self.target_from = None    # N16 before the first write of that change
        self.carry = None          # (up, band, the pushing window's mean Hz) of a carry that moves the band next
        self.landing = None        # a carry's landing window is next
        self.move = None           # (first edge, band, fine word, edges the fine word leads) of a move up
        self.next_window = None    # edge at which the window after an acquisition step closes
        self.step = None           # (edge, codes, name) of a step taken on the edge after its window
        self.stepped = None        # edge of the last such step, on which no TARGET change is taken
        self.quick = False         # the acquisition is a carry of a calibration from cold
        self.carried = False       # the acquisition follows a carry
        self.far = None            # (edge, way) of a relock step that carries at once
        self.disarm()

    def disarm(self):
        self.armed = self.acquiring = self.riding = self.away = self.away_slow = False
        self.wide = self.within_once = self.outlasted = False
        self.held = 0              # ride windows after the first
        self.recorded = []         # the acquisition's windows since its last step, ride or carry
        self.acq_stepped = False   # the acquisition has taken a step
        self.step_size = 0         # magnitude of that step's total
        self.run = []              # (cycles, error) of the integrated windows in a row
        self.block = []            # errors of the present block of eight integrated long windows
        self.shorts = []           # errors of the short windows in a row

    def miss(self, name, edge, text):
        self.misses.append((name, f"{self.loop.name}: edge {edge}: {text}"))

    def expect(self, ok, name, edge, text):
        if not ok:
            self.miss(name, edge, text)
        return ok

    def fire(self, edge, rule):
        self.events.append((edge, rule))

    # EDGES
    def walk(self):
        loop, records = self.loop, self.loop.records
        resets = {edge for first, last in loop.resets for edge in range(first, last + 1)}
        writes = set(loop.target_edges)
        stores = set(loop.stores)
        for edge in range(1, len(records)):
            before, record = records[edge - 1], records[edge]
            if edge in resets:
                self.clear()
                self.measured = GAIN_INIT
                self.lock_causes.add(edge)
                continue
            if self.far is not None and edge == self.far[0]:
                _, way, codes = self.far
                self.far = None
                if edge not in loop.issued:
                    self.integrate(edge, before, record, codes, False, outward=way)
            if self.step is not None and edge == self.step[0]:
                due, codes, name = self.step
                self.step, self.stepped = None, edge
                if edge not in loop.issued:
                    self.expect(step_holds(before, record, codes), name, edge,
                                f"the step recorded at edge {edge - 1} gives {codes:.4f} codes: "
                                f"{describe(before, record)}")
            if edge in stores:
                self.store(edge, before)
            if edge in loop.lol_clears:
                self.causes = 0
            if edge in loop.issued:
                self.command(edge, before, record)
            else:
                self.timeout(edge, before, record)
            if edge in writes:
                self.expect(not record.lock, "target_lock", edge,
                            "lock stays high on the edge of a TARGET write")
                self.lock_causes.add(edge)
                if self.pending is None:
                    self.target_from = loop.targets[edge - 1]
                self.pending = edge
                self.armed = False
            if edge in loop.issued:
                self.follow_gain(edge, record)
                self.check_causes(edge)
                continue
            # A window that closes while a TARGET change waits is taken as any other, and a step it
            # records holds the change back one more edge
            if (self.pending is not None and edge >= self.pending + 2 and not record.window_done
                    and edge != self.stepped and before.state not in (SWITCH, CARRY, MOVE)):
                self.take_target(edge, before, record)
                self.pending = None
                self.follow_gain(edge, record)
                self.check_causes(edge)
                continue
            self.follow(edge, before, record)
            if record.window_done:
                self.window(edge, before, record, loop.targets[edge - 1])
            elif record.holding != before.holding:
                self.miss("ride_rule", edge, f"holding changed between windows: {describe(before, record)}")
            if record.holding != self.riding:
                self.riding = bool(record.holding)
            self.follow_gain(edge, record)
            self.check_causes(edge)
        return self

    def follow_gain(self, edge, record):
        """The measured gain shows as the gain in use whenever no GAIN override is set after the edge."""
        if self.loop.gain_at(edge + 1) == 0:
            self.measured = record.gain

    def check_causes(self, edge):
        found = self.loop.flags[edge] & (LOL_HOLD | LOL_BAND)
        if found != self.causes:
            self.miss("lol_cause", edge, f"FLAGS cause bits {found:#x}, the rules give {self.causes:#x}")
            self.causes = found

    def store(self, edge, before):
        flags = self.loop.flags
        if flags[edge - 1] & model.STORE_REFUSED:
            return
        refused = not before.lock or self.pending is not None
        self.expect(bool(flags[edge] & model.STORE_REFUSED) == refused, "store_rule", edge,
                    f"a store with lock {before.lock} {'and' if self.pending is not None else 'and no'} TARGET change "
                    f"pending left FLAGS {flags[edge]:#x}")

    # COMMANDS
    def command(self, edge, before, record):
        point = self.loop.points.get(edge)
        kind = command_kind(self.loop.issued[edge], point)
        self.lock_causes.add(edge)
        if kind in ("start", "go", "preset"):
            self.causes = 0
            self.expect(not record.lol, "lol_rule", edge, f"lol stays high after a {kind}")
        if kind == "disable":
            causes = self.causes
            self.clear()
            self.causes = causes
            self.expect(record.state == IDLE and not record.lock, "command_rule", edge,
                        f"disable: {describe(before, record)}")
        elif kind == "start":
            self.clear()
            self.calibrating = True
            self.expect(record.state == RESET and not record.lock, "command_rule", edge,
                        f"start: {describe(before, record)}")
        elif kind == "go":
            self.relock(edge, before, record, point)
        elif kind in ("preset", "open"):
            causes = self.causes
            self.clear()
            self.causes = causes
        elif kind == "track":
            self.disarm()
            self.landing = self.carry = self.next_window = None
            self.expect(not record.holding, "track_rule", edge,
                        f"a ride goes on after track: {describe(before, record)}")
            if before.state in (FINE_LONG, LOCKED):
                self.expect(record.state == FINE_SHORT and not record.lock, "track_rule", edge,
                            f"track leaves the long loop running: {describe(before, record)}")
        self.riding = bool(record.holding)

    def relock(self, edge, before, record, point):
        self.clear()
        self.calibrating = self.acquiring = True
        self.carried = False
        codes = (point["band"], point["fine_word"])
        self.reference = self.entry = codes
        across = point["fallback"] != before.fallback
        if across:
            self.expect(record.state == SWITCH and not record.clk_en, "relock_rule", edge,
                        f"a go across modes runs no supply change first: {describe(before, record)}")
        elif codes[0] > before.band:
            self.expect(record.state == MOVE and record.band == before.band and record.fine_word == codes[1],
                        "relock_rule", edge, f"a go up to {codes} moves fine first: {describe(before, record)}")
            self.move = (edge, codes[0], codes[1], RELOCK_SETTLE)
        else:
            self.expect(record.state == RELOCK and (record.band, record.fine_word) == codes, "relock_rule", edge,
                        f"a go to {codes}: {describe(before, record)}")
            self.entry = None
        if self.loop.gain_at(edge) == 0:
            gain = point["gain"] or before.gain
            self.expect(record.gain == gain, "relock_gain", edge,
                        f"gain {record.gain} after a go to a point of gain {point['gain']} from gain {before.gain}")
        if point["gain"]:
            self.measured = point["gain"]

    def take_target(self, edge, before, record):
        """A TARGET change is taken: a jump and an acquisition for a big step in reach of the long loop,
        the codes kept for any other in reach, beyond it a relock or a new calibration."""
        self.disarm()
        self.landing = self.carry = self.next_window = None
        self.lock_causes.add(edge)
        old, new = self.target_from, self.loop.targets[edge - 1]
        step = new - old
        reach = in_reach(before.fine_word, before.gain, step)
        where = f"a step of N16 from {old} to {new} {'in' if reach else 'beyond'} reach: {describe(before, record)}"
        if before.state in CALIBRATING:
            self.expect(record.state == RESET, "target_reach", edge, f"a calibration starts over at {where}")
        elif before.state in (FINE_LONG, LOCKED) and reach and big_step(old, new):
            word = jump_word(before.fine_word, before.gain, step)
            self.expect(record.state == FINE_LONG and record.band == before.band and record.fine_word == word
                        and not record.lock, "target_reach", edge, f"the fine word jumps to {word} at {where}")
            self.calibrating, self.acquiring, self.counted = True, True, 0
            self.quick = self.carried = False
            self.next_window = edge + JUMP_WAIT + 16
            self.fire(edge, "jump")
        elif before.state in (FINE_SHORT, FINE_LONG, LOCKED, RELOCK) and reach:
            self.expect(record.band == before.band and record.fine_word == before.fine_word and not record.lock
                        and record.state != LOCKED, "target_reach", edge, f"the codes are kept at {where}")
        elif before.state in (FINE_SHORT, FINE_LONG, LOCKED, RELOCK):
            self.expect(record.state in (RESET, RELOCK, MOVE), "target_reach", edge,
                        f"a relock or a calibration follows {where}")
        if self.next_window is None:
            self.fire(edge, "target")
        if record.state == RESET:
            self.calibrating = True
            self.counted = 0
            self.reference = None
        elif record.state in (RELOCK, MOVE) and not reach:
            self.calibrating, self.acquiring, self.counted = True, True, 0
            self.carried = False
            self.reference = self.entry = None
            if record.state == MOVE:
                self.move = (edge, None, record.fine_word, RELOCK_SETTLE)
            if self.loop.gain_at(edge + 1):
                # The relock takes the gain of a stored point at the new target, which the override hides
                self.measured = None
        self.riding = bool(record.holding)

    def timeout(self, edge, before, record):
        if not self.calibrating:
            return
        failed = record.state == FAIL and record.cal_fail and not before.cal_fail
        window_fail = record.window_done and before.state in (FINE_SHORT, model.GAIN_HIGH)
        if failed and not window_fail:
            self.expect(CAL_TIMEOUT - 2 <= self.counted <= CAL_TIMEOUT + 2, "timeout_rule", edge,
                        f"fail after {self.counted} cycles outside rides")
            self.calibrating = False
            self.fire(edge, "timeout")
            return
        if self.counted > CAL_TIMEOUT + 2:
            self.miss("timeout_rule", edge, f"no fail after {self.counted} cycles outside rides without lock")
            self.calibrating = False
            return
        if not before.holding:
            self.counted += 1

    # STEPS BETWEEN WINDOWS
    def follow(self, edge, before, record):
        if record.lock and not before.lock:
            self.calibrating = False
            if not record.window_done:
                self.miss("lock_rule", edge, f"lock rose between windows: {describe(before, record)}")
        if before.state == GAIN_CALC and record.state == FINE_SHORT:
            self.measured = self.step_word
            if self.loop.gain_at(edge + 1) == 0:
                self.expect(record.gain == self.step_word, "gain_rule", edge,
                            f"the gain step gave gain {record.gain}, 2688 / (span + 1) gives {self.step_word}")
        if before.state == CARRY and record.state == CARRY:
            first = self.loop.records[edge - 2].state != CARRY
            self.expect(first and record.band == before.band and record.fine_word == before.fine_word, "carry_rule",
                        edge, f"a carry's first edge forms the landing word and moves nothing, and its second ends "
                              f"it: {describe(before, record)}")
        elif before.state == CARRY and self.carry is None:
            # A carry the rules did not give, missed at its window: follow it
            self.carry = (record.state == MOVE, before.band, 0.0)
            self.land(edge, before, record, checked=False)
        elif before.state == CARRY:
            self.land(edge, before, record)
        if before.state == record.state == MOVE and record.band != before.band:
            self.miss("move_rule", edge, f"the band moved before the move's end: {describe(before, record)}")
        if before.state == MOVE and record.state != MOVE and self.move is not None:
            first, band, word, settle = self.move
            # A time-out may end the move in fail
            self.expect(record.state == FAIL and record.cal_fail
                        or (band is None and record.band > before.band or record.band == band)
                        and record.fine_word == word == before.fine_word and edge - first >= settle,
                        "move_rule", edge,
                        f"a move up that began at edge {first} to band {band} fine word {word} ended with "
                        f"{describe(before, record)}")
            self.move = None
        if record.state == RELOCK and before.state != RELOCK:
            if self.entry is not None:
                self.expect((record.band, record.fine_word) == self.entry, "relock_rule", edge,
                            f"a relock entered with band {record.band} fine word {record.fine_word}, the point "
                            f"holds {self.entry}")
            elif self.reference is None and self.calibrating:
                self.reference = (record.band, record.fine_word)
            self.entry = None
        if record.band > before.band and before.clk_en and before.state in (FINE_SHORT, FINE_LONG, LOCKED, RELOCK):
            self.miss("move_rule", edge, f"the band rose with the gate open and no move: {describe(before, record)}")
        if record.band < before.band and not record.window_done and before.state in (FINE_SHORT, FINE_LONG, LOCKED):
            self.miss("band_rule", edge, f"the band fell between windows with no carry: {describe(before, record)}")

    def land(self, edge, before, record, checked=True):
        """The edge after a carry: the band and the landing word from the measured gain. Under
        hold_short the short loop goes on, with no landing window."""
        up, band, pushed_hz = self.carry
        if record.cal_fail and not before.cal_fail:
            # The calibration's time-out takes the edge, before the landing
            return
        target = self.loop.targets[edge - 1]
        gain = self.measured
        if up:
            ok = record.state == MOVE and record.band == band
            self.move = (edge, band + 1, record.fine_word, MOVE_SETTLE)
        else:
            ok = record.state == FINE_SHORT and record.band == band - 1
        if gain is None:
            self.expect(not checked, "carry_landing", edge,
                        f"a carry {'up' if up else 'down'} from band {band} with the measured gain unknown")
        else:
            word = landing_word(up, band, target, gain)
            self.expect(not checked or ok and landing_holds(record.fine_word, word, gain), "carry_landing", edge,
                        f"a carry {'up' if up else 'down'} from band {band} at N16={target} with measured gain {gain} "
                        f"lands on fine word {word:.0f}: {describe(before, record)}")
        if not self.away:
            self.reference = (band + (1 if up else -1), record.fine_word)
        self.carry = None
        self.landing = None if self.loop.ctrl_at(edge) & HOLD_SHORT else pushed_hz

    # WINDOWS
    def window(self, edge, before, record, target):
        if before.state == GAIN_LOW:
            self.span_low = record.window_count
        elif before.state == GAIN_HIGH:
            self.step_word = step_gain(record.window_count - self.span_low) if self.span_low is not None else None
        if before.state == BAND_SEARCH:
            trial = (before.band & -before.band).bit_length() - 1
            kept = before.band if window_error(record, target) <= 0 else before.band & ~(1 << trial)
            band = kept | (1 << trial - 1 if trial > 0 else 0)
            self.expect(record.band == band, "search_rule", edge,
                        f"trial band {before.band} went to {record.band}, the rule gives {band}")
        elif before.state == FINE_SHORT:
            if self.landing is not None:
                self.landing_window(edge, before, record, target)
            else:
                self.short_window(edge, before, record, target)
        elif before.state in (FINE_LONG, LOCKED):
            self.expect(record.window_long, "window_rule", edge, "a short window in the long loop")
            if self.next_window is not None:
                self.expect(edge == self.next_window, "acquisition_wait", edge,
                            f"the window after an acquisition step closed at edge {edge}, the rule gives "
                            f"{self.next_window}")
                self.next_window = None
            if self.riding:
                self.ride_window(edge, before, record, target)
            else:
                self.long_window(edge, before, record, target)
        if record.state == CARRY and self.carry is None:
            self.miss("rail_rule", edge, f"a carry the rules do not give: {describe(before, record)}")

    def integrate(self, edge, before, record, codes, cold_short, name="fine_law", stall=None, outward=None,
                  held=False):
        """A step to codes: the law, or a carry or a band end when it pushes the word past a rail
        (unless held, a push in lock that rail_held keeps), when a lock span stalls at a rail (stall
        "up" or "down"), or when an acquisition steps outward from the rail's own code (outward "up"
        or "down"). Returns "law", "carry" or "end"."""
        up, down, certain = pushed(before, codes)
        if held:
            up = down = False
            certain = True
        if not certain:
            if record.state == CARRY or record.band != before.band:
                up, down = before.fine == 63, before.fine == 0
            elif record.lol and not before.lol or record.cal_fail and not before.cal_fail:
                up, down = before.fine == 63, before.fine == 0
            else:
                up = down = False
        railed = up or down
        up, down = up or stall == "up" or outward == "up", down or stall == "down" or outward == "down"
        where = f"{describe(before, record)}, the step gives {codes:.4f} codes"
        if stall:
            where += f", a lock span stalled {stall}"
        if outward:
            where += f", an acquisition step {outward} from the rail's own code"
        if (up and before.band == 31) or (down and before.band == 0):
            rail = FINE_TOP if up else 0
            held = record.fine_word == rail if railed else step_holds(before, record, codes)
            if cold_short:
                self.expect(record.state == FAIL and record.cal_fail and held, "rail_rule", edge,
                            f"a band end in a calibration from cold fails: {where}")
                self.calibrating = False
            else:
                self.expect(record.lol and not record.lock and record.band == before.band and held,
                            "rail_rule", edge, f"a band end raises lol and holds the rail: {where}")
                self.lol_causes.add(edge)
                self.lock_causes.add(edge)
                self.causes |= LOL_BAND
            self.fire(edge, "band_end")
            self.run, self.recorded = [], []
            return "end"
        if up or down:
            self.expect(record.state == CARRY and not record.lock and record.band == before.band
                        and record.fine == before.fine, "rail_rule", edge, f"a push past the rail carries: {where}")
            self.lock_causes.add(edge)
            fit = self.loop.fit
            middle = self.loop.records[max(edge - PIPE - 8, 0)]
            supply = fit.vdd if middle.fallback else middle.vtile
            at_rail = fit.frequency(before.band, fit.dac_level(before.fine), supply)
            self.carry = (up, before.band, max(window_hz(self.loop, record), at_rail))
            self.run, self.recorded, self.shorts = [], [], []
            self.acq_stepped, self.carried = False, True
            if not cold_short and not self.loop.ctrl_at(edge) & HOLD_SHORT:
                self.quick = self.calibrating and not self.acquiring
                self.armed, self.acquiring = False, True
            self.fire(edge, "stall" if stall and not railed else "carry")
            return "carry"
        self.expect(step_holds(before, record, codes), name, edge, where)
        return "law"

    def short_window(self, edge, before, record, target):
        error = window_error(record, target)
        codes = law_codes(before, record, target)
        if record.state == FINE_LONG:
            # Gear shift: the long loop starts from the groups' mean code, and their two sums open the lock span
            self.expect(record.band == before.band, "fine_law", edge,
                        f"the gear shift moved the band: {describe(before, record)}")
            self.expect(not self.loop.ctrl_at(edge) & HOLD_SHORT, "hold_short_rule", edge,
                        f"the short loop left under hold_short: {describe(before, record)}")
            self.shorts.append(error)
            self.run = [(4, short) for short in self.shorts[-8:]]
            self.shorts = []
            return
        if self.integrate(edge, before, record, codes, self.calibrating and not self.acquiring) == "law":
            self.shorts.append(error)
        self.expect(not record.lock or before.lock, "lock_rule", edge, "lock rose in the short loop")

    def landing_window(self, edge, before, record, target):
        """The first window after a carry's band move: long, five times the long law, then the short
        loop after a carry from the short loop of a calibration from cold, the acquisition otherwise.
        The ring at the landing codes is no higher than target + 0.5% or the pushing window's mean."""
        pushed_hz, self.landing = self.landing, None
        error = window_error(record, target)
        self.expect(record.window_long, "carry_rule", edge, "the window after a carry is short")
        if self.away and abs(error) > hold_threshold(target) and (error > 0 if self.away_slow else error < 0):
            # The supply came back while a carry followed the excursion
            self.away = False
            self.fire(edge, "away_end")
            self.start_ride(edge, before, record, False)
            return
        fit = self.loop.fit
        middle = self.loop.records[max(edge - PIPE - 8, 0)]
        supply = fit.vdd if middle.fallback else middle.vtile
        landed = fit.frequency(before.band, fit.dac_level(before.fine), supply)
        ceiling = carry_ceiling(hertz(target), pushed_hz)
        self.expect(landed <= ceiling, "carry_high", edge,
                    f"a carry landed the ring {100 * (landed / hertz(target) - 1):+.2f}% off target at band "
                    f"{before.band} fine {before.fine}, above the pushing window's "
                    f"{100 * (pushed_hz / hertz(target) - 1):+.2f}%")
        # A window the long law pushes past a rail carries or ends at the band; any other takes its
        # step on the next edge
        normal = law_step(before.fine_word, before.gain, error, 4096)
        up, down, certain = pushed(before, normal)
        self.shorts, self.run = [], []
        if (up or down) and certain:
            self.integrate(edge, before, record, normal, self.calibrating and not self.acquiring)
            return
        self.expect(record.band == before.band and record.fine_word == before.fine_word, "carry_rule", edge,
                    f"the landing window's step waits for the next edge: {describe(before, record)}")
        self.step = (edge + 1, landing_codes(before.fine_word, before.gain, error), "carry_rule")
        self.acq_stepped, self.step_size = self.acquiring, STEP_SIZE_OPEN
        self.recorded = []
        state = FINE_LONG if self.acquiring else FINE_SHORT
        self.expect(record.state == state, "carry_rule", edge,
                    f"after a carry's landing window the loop goes to state {state}: {describe(before, record)}")

    def start_ride(self, edge, before, record, wide):
        self.riding, self.wide, self.held = True, wide, 0
        self.within_once = self.outlasted = self.acq_stepped = False
        self.run, self.recorded, self.block = [], [], []
        self.expect(record.holding and record.lock == before.lock, "ride_start", edge,
                    f"a {'wide' if wide else 'narrow'} ride starts: {describe(before, record)}")
        self.back_to_reference(edge, before, record, "ride_start")
        self.fire(edge, "ride")

    def back_to_reference(self, edge, before, record, name):
        if self.reference is None:
            self.miss(name, edge, "a ride with no reference codes")
            return
        band, word = self.reference
        if band > before.band:
            self.expect(record.state == MOVE and record.band == before.band and record.fine_word == word, name, edge,
                        f"the codes go back to {self.reference} fine first: {describe(before, record)}")
            self.move = (edge, band, word, MOVE_SETTLE)
        else:
            self.expect((record.band, record.fine_word) == self.reference, name, edge,
                        f"the codes go back to {self.reference}: {describe(before, record)}")

    def ride_window(self, edge, before, record, target):
        error = window_error(record, target)
        self.held += 1
        if self.wide:
            within = abs(error) < wide_threshold(target)
        else:
            within = abs(error) <= hold_threshold(target)
        kept = record.band == before.band and record.fine_word == before.fine_word
        if within and self.within_once:
            self.riding = self.within_once = False
            outlasted, self.outlasted = self.outlasted, False
            self.fire(edge, "ride_end")
            self.expect(not record.holding, "ride_rule", edge,
                        f"two windows within end the ride: {describe(before, record)}")
            if self.wide:
                self.expect(kept and record.lock == before.lock, "ride_rule", edge,
                            f"a wide ride ends without a step: {describe(before, record)}")
                self.run, self.recorded = [], []
            else:
                codes = law_step(before.fine_word, before.gain, error, 4096)
                if self.integrate(edge, before, record, codes, False) == "law":
                    self.reference = (record.band, record.fine_word)
                    self.run = [(16, error)]
                    self.recorded = [error]
                    self.expect(record.lock == before.lock, "lock_rule", edge,
                                f"lock changed at a ride's end: {describe(before, record)}")
            if outlasted:
                self.expect(record.state != LOCKED, "ride_rule", edge,
                            f"a ride that outlasted the hold ends in the long loop: {describe(before, record)}")
        elif within:
            self.within_once = True
            self.expect(kept and record.holding and record.lock == before.lock, "ride_rule", edge,
                        f"a window within keeps the ride and the codes: {describe(before, record)}")
        elif self.held >= HOLD_WINDOWS and not self.outlasted:
            self.outlast(edge, before, record, target, error)
        else:
            self.within_once = False
            self.expect(record.holding and record.lock == before.lock, "ride_rule", edge,
                        f"a window beyond keeps the ride: {describe(before, record)}")
            if error > 0 and (before.band, before.fine_word) != self.reference:
                self.back_to_reference(edge, before, record, "ride_return")
                self.fire(edge, "return")
            else:
                self.expect(kept, "ride_rule", edge, f"a ride window keeps the codes: {describe(before, record)}")

    def outlast(self, edge, before, record, target, error):
        """The first window beyond from the 20th after a ride's first one: lol, lock falls, then ride
        mode rides on and the default mode follows the excursion away."""
        self.within_once = False
        self.lol_causes.add(edge)
        self.lock_causes.add(edge)
        self.causes |= LOL_HOLD
        self.fire(edge, "outlast")
        self.expect(record.lol and not record.lock and record.state == FINE_LONG, "hold_outlast", edge,
                    f"the hold ran out: {describe(before, record)}")
        if self.loop.ctrl_at(edge) & RIDE:
            self.outlasted = True
            self.expect(record.holding and record.band == before.band and record.fine_word == before.fine_word,
                        "hold_outlast", edge, f"in ride mode the ride goes on: {describe(before, record)}")
            return
        self.riding, self.away, self.away_slow = False, True, error < 0
        self.recorded = []
        self.fire(edge, "away")
        self.expect(not record.holding, "hold_outlast", edge,
                    f"the default mode ends the ride: {describe(before, record)}")
        if self.wide:
            # An error at a go that outlasts the hold is acquired
            self.expect(record.band == before.band and record.fine_word == before.fine_word, "hold_outlast", edge,
                        f"an acquisition's ride that outlasts the hold keeps the codes: {describe(before, record)}")
            return
        self.acquiring = False
        self.boost_ends.add(edge)
        if self.integrate(edge, before, record, law_step(before.fine_word, before.gain, error, 4096), False) == "law":
            self.run = [(16, error)]

    def long_window(self, edge, before, record, target):
        error = window_error(record, target)
        large = abs(error) > hold_threshold(target)
        wide = abs(error) >= wide_threshold(target)
        beyond = abs(error) > ONE_COUNT
        if self.away and (wide if self.acquiring else large) and (error > 0 if self.away_slow else error < 0):
            self.away = False
            self.fire(edge, "away_end")
            self.start_ride(edge, before, record, False)
            return
        rides = self.acquiring and not self.away and acquisition_rides(
            error, self.recorded, target, QUICK_AGREEMENT if self.quick else AGREEMENT, aim_of(target, not before.clk_en))
        if not self.away and self.armed and large or rides:
            self.start_ride(edge, before, record, not self.armed)
            return
        if record.holding:
            self.miss("ride_start", edge, f"a ride started with no cause: {describe(before, record)}")
        if self.acquiring and self.acquisition_window(edge, before, record, target, error):
            return
        codes = law_step(before.fine_word, before.gain, error, 4096)
        up, down, _ = pushed(before, codes)
        total = span_sum(self.run + [(16, error)])
        stall = stalled(before.fine, total, error) if before.state == FINE_LONG else None
        held = before.state == LOCKED and rail_held(up, down, total, target)
        self.boost_ends.add(edge)
        if self.integrate(edge, before, record, codes, False, stall=stall, held=held) != "law":
            return
        if self.acquiring and not large:
            self.acquiring, self.armed = False, True
            if not self.away:
                self.reference = (record.band, record.fine_word)
            self.fire(edge, "acquired")
        if before.lock and not self.away:
            self.reference = (before.band, before.fine_word)
        self.run.append((16, error))
        self.block.append(error)
        block = self.block
        if len(block) == BLOCK_WINDOWS:
            self.block = []
        self.lock_test(edge, before, record, target, block)

    def acquisition_window(self, edge, before, record, target, error):
        """An acquisition's long window: a carry at a rail, a step, or a record. Returns False when the
        acquisition ends and the long law takes the window.

        A window beyond a count (below W, or any in away) that the long law pushes past a rail carries.
        Three windows within two counts of each other step on their sum when it lies outside the
        dead zone (or W or more outside away), and two in a row within two counts, whose sum is at most
        W, step on theirs outside it; after a step, one window beyond a count steps by half its own.
        While the gate waits each window's error gains the aim and the step word is taken at 16/16 down
        and 14/16 up. A carry of a calibration from cold keeps its rules: three within a count, a step
        only beyond T and an end on a window within T. Any other window is recorded, and the
        acquisition ends on a third window whose sum lies in the dead zone, or within T when they
        disagree."""
        large = abs(error) > hold_threshold(target)
        wide = abs(error) >= wide_threshold(target)
        beyond = abs(error) > ONE_COUNT
        normal = law_step(before.fine_word, before.gain, error, 4096)
        up, down, certain = pushed(before, normal)
        if beyond and (not wide or self.away) and (up or down) and certain:
            self.integrate(edge, before, record, normal, False)
            self.recorded, self.run = [], []
            return True
        waiting = not before.clk_en
        aim = aim_of(target, waiting)
        errors = self.recorded + [error]
        confirmed = agreeing(errors, QUICK_AGREEMENT if self.quick else AGREEMENT)
        plain = three_sum(errors)
        total = plain + 3 * aim
        low, high = dead_zone(3, target, waiting and not self.quick)
        if self.quick:
            low, high = -ONE_COUNT, ONE_COUNT
        settled = low <= plain <= high
        taken = acquired_error(error)
        pair = pair_sum(errors)
        pair_low, pair_high = dead_zone(2, target, waiting)
        paired = not self.quick and agreeing(errors, AGREEMENT, 2) and abs(pair) <= pair_limit(target)
        pair_step = paired and not confirmed and not pair_low <= pair <= pair_high
        single = (self.acq_stepped and not self.quick and not wide and beyond
                  and 4 * abs(taken + aim) <= self.step_size + 64)
        three = (confirmed and (large if self.quick else not settled)
                 and (not wide or abs(total) < 3 * wide_threshold(target) or self.away))
        if three or single or pair_step:
            step = total if confirmed else 3 * (pair + 2 * aim) >> 1 if pair_step else 3 * (taken + aim) >> 1
            if not wide and not self.away and (before.fine == 63 and step < 0 or before.fine == 0 and step > 0):
                self.integrate(edge, before, record, normal, False, outward="up" if step < 0 else "down")
                self.recorded, self.run = [], []
                return True
            self.step_values[edge] = step
            scale = step_scale(step, waiting)
            codes = acquisition_codes(before.fine_word, before.gain, step, scale)
            way = (None if self.carried or self.away or abs(step) < integer_word(target, 128, 256, 'N16') >> 1
                   else step_reaches_past_rail(before.fine_word, before.gain, step, scale))
            if way:
                # A relock's step of T/2 or more that an eighth more would take past a rail carries on the next edge
                self.far = (edge + 1, way, codes)
                self.recorded, self.run = [], []
                self.fire(edge, "step")
                return True
            self.expect(record.band == before.band and record.fine_word == before.fine_word, "acquisition_step",
                        edge, f"the acquisition's step waits for the next edge: {describe(before, record)}")
            self.step = (edge + 1, codes, "acquisition_step")
            self.recorded, self.run = [], []
            if 0 < step <= 3 * ONE_COUNT:
                self.next_window = edge + 16
            elif abs(step) <= 3 * ONE_COUNT:
                self.next_window = edge + PIPE + 16
            else:
                self.next_window = edge + (STEP_WAIT if abs(step) >= 2 * target else ACQUISITION_WAIT) + 16
            self.acq_stepped, self.step_size = True, abs(step)
            self.fire(edge, "step")
            if -3 * ONE_COUNT <= step < 0:
                self.fire(edge, "small_step_up")
            if 0 < step <= 3 * ONE_COUNT:
                self.fire(edge, "small_step_down")
            return True
        ended = not large if self.quick else len(self.recorded) >= 2 and (settled if confirmed else not large)
        if ended:
            return False
        self.recorded.append(error)
        self.run.append((16, error))
        self.expect(record.band == before.band and record.fine_word == before.fine_word and not record.lock,
                    "acquisition_rule", edge,
                    f"a window in the acquisition is recorded, not integrated: {describe(before, record)}")
        return True

    def lock_test(self, edge, before, record, target, block=()):
        """Lock earned on a four-window sum within a cycle away from a rail pushing outward, lost on a
        four-window sum beyond T or a block of eight beyond 5 N16 / 16."""
        total = span_sum(self.run)
        if before.lock and edge == self.pending:
            # Lock falls on a TARGET write's own edge, which the write's check covers
            return
        if before.lock:
            if lock_lost(self.run, target) or block_lost(block, target):
                self.lock_causes.add(edge)
                self.fire(edge, "lock_lost")
                self.expect(not record.lock and record.state == FINE_LONG and record.lol == before.lol, "lock_rule",
                            edge, f"lock is lost at a four-window sum of {total} and a block sum of "
                                  f"{sum(block) if len(block) == BLOCK_WINDOWS else None}: {describe(before, record)}")
            else:
                self.expect(record.lock, "lock_rule", edge,
                            f"lock fell with a four-window sum of {total} and a block sum of "
                            f"{sum(block) if len(block) == BLOCK_WINDOWS else None}: {describe(before, record)}")
        elif before.state == FINE_LONG and lock_earned(self.run, before.fine):
            self.fire(edge, "lock_earned")
            self.expect(record.lock and record.state == LOCKED, "lock_rule", edge,
                        f"lock is earned at a four-window sum of {total}: {describe(before, record)}")
            self.armed, self.acquiring = True, False
            self.calibrating = False
            self.block = []
            if not self.away:
                self.reference = (before.band, before.fine_word)
        else:
            self.expect(not record.lock, "lock_rule", edge,
                        f"lock rose with a four-window sum of {total} at fine {before.fine}: "
                        f"{describe(before, record)}")


def expectation_misses(loop, expect=None):
    """(name, detail) for every edge that breaks a rule, and (lol misses, lol events checked) for
    every rise of lol and fall of lock the rules do not give."""
    expect = expect or Expectation(loop).walk()
    records = loop.records
    lol_rises = {r.cycle for r in records[1:] if r.lol and not records[r.cycle - 1].lol}
    lock_falls = {r.cycle for r in records[1:] if records[r.cycle - 1].lock and not r.lock}
    lol = [("lol_rule", f"{loop.name}: lol rose at edge {cycle} with no cause under the rules")
           for cycle in sorted(lol_rises - expect.lol_causes - loop.commands)]
    lol += [("lock_fall", f"{loop.name}: lock fell at edge {cycle} with no cause under the rules")
            for cycle in sorted(lock_falls - expect.lock_causes - loop.commands)]
    return expect.misses, lol, len(lol_rises | lock_falls)


def rule_events(loop):
    """(edge, rule) for every rule that fired in a loop's records."""
    return Expectation(loop).walk().events


def span_low(loop, record):
    """The count at fine 0 of the gain step whose second window record closes."""
    for earlier in reversed(loop.records[:record.cycle]):
        if earlier.window_done and loop.records[earlier.cycle - 1].state == model.GAIN_LOW:
            return earlier.window_count
    return record.window_count
