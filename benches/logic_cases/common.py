from pcl import model
from pcl.model import (BAND_SEARCH, CARRY, COMMAND, CTRL, ENABLE, F_REF, FLAGS, GAIN, GO, LOL, MOVE, OPEN_LOOP,
                       POINT_BAND, POINT_FINE, POINT_N, PRESET, RESET, START, STORE, SWITCH, TARGET, TRACK)


SEED = 20240611
COLD_CYCLES = 375          # 1.5 us from the start command
ERROR_CYCLES = 250         # 1 us after lock
ERROR_LIMIT = 0.003
LOCK_SPAN = 64
DROOP_V = 0.035

HOLD_WINDOWS = 20          # long windows after a ride's first one before the hold runs out
ACQUISITION_WAIT = 5       # edges from a single-window acquisition step to the opening of the next window
STEP_WAIT = 11             # edges from a three-window acquisition step to the opening of the next window
JUMP_WAIT = 11             # edges from a TARGET jump to the opening of the next window
MOVE_SETTLE = 8            # edges the fine code leads the band on a move up
RELOCK_SETTLE = 4          # and on a relock's move up, and the wait before a relock's first window
SPAN_MIN = 4               # counts over the fine range on a long window below which calibration fails
CAL_TIMEOUT = 768          # reference cycles a calibration may run without lock
CALIBRATING = (RESET, BAND_SEARCH, model.GAIN_LOW, model.GAIN_HIGH, model.GAIN_CALC)

SUPPLY_SETTLE = 8          # reference cycles the gate stays closed after the ring's supply changes
GATE_CLOSED = CALIBRATING + (SWITCH,)

STATUS_FAIL, STATUS_BUSY, STATUS_FALLBACK, STATUS_GATE = 2, 4, 8, 16


def status_state(status):
    return status >> 6 & 15


def hertz(n16):
    return n16 / 16 * F_REF


def phases(count, seed):
    return model.start_phases(count, SEED + seed)


class Watched(model.Loop):
    """The model loop with the TARGET and FLAGS registers read back at every reference edge, and a log
    of the writes, commands and resets by the edge at which they act, for the record checks."""

    def __init__(self, *args, **kwargs):
        self.targets = []
        self.flags = []
        self.unchecked = []
        self.commands = set()          # edges at which a command or reset acts
        self.target_writes = set()     # edges from an accepted TARGET write until its change is taken
        self.target_edges = []         # edges of accepted TARGET writes
        self.issued = {}               # edge: command bits acting there
        self.points = {}               # edge of a go: the point's words as read at its write
        self.controls = []             # (edge, CTRL word)
        self.gains = []                # (edge, GAIN word)
        self.stores = []               # edges at which a store acts
        self.lol_clears = set()        # edges at which a write of FLAGS bit 0 clears lol
        self.resets = []               # (first, last) edges under reset
        super().__init__(*args, **kwargs)

    def cycle(self):
        super().cycle()
        missing = len(self.records) - len(self.targets)
        self.flags.extend([self.read(FLAGS)] * missing)
        self.targets.extend([self.read(TARGET)] * missing)

    def write(self, address, data):
        edge = self.cycle_index
        enabled = self._ctrl & ENABLE
        bits = data & (START | GO | PRESET | TRACK | OPEN_LOOP)
        if address == COMMAND and bits and enabled or address == CTRL and not data & ENABLE:
            self.commands.add(edge + 1)
            self.issued[edge + 1] = bits if address == COMMAND else 0
        if address == COMMAND and data & STORE:
            self.stores.append(edge + 1)
        if address == TARGET and 128 <= data <= 256 and data != self.read(TARGET):
            self.target_writes.update(range(edge, edge + 4))
            self.target_edges.append(edge)
        if address == CTRL:
            self.controls.append((edge, data & 15))
        if address == GAIN:
            self.gains.append((edge, data & 1023))
        if address == FLAGS and data & LOL:
            self.lol_clears.add(edge + 1)
        super().write(address, data)
        if address == COMMAND and bits & GO and enabled:
            word, band_word, fine = self.read(POINT_N), self.read(POINT_BAND), self.read(POINT_FINE)
            self.points[edge + 1] = {"valid": word >> 15, "fallback": word >> 14 & 1, "n16": word & 0x1ff,
                                     "band": band_word >> 10 & 31, "gain": band_word & 1023, "fine_word": fine}
            self.read(TARGET)

    def reset(self, cycles=4):
        self.commands.update(range(self.cycle_index, self.cycle_index + cycles + 5))
        self.resets.append((self.cycle_index, self.cycle_index + cycles + 4))
        self.controls.append((self.cycle_index, 0))
        self.gains.append((self.cycle_index, 0))
        super().reset(cycles)

    def ctrl_at(self, edge):
        """CTRL as the sequencer sees it at an edge: the last write before it."""
        word = 0
        for written, data in self.controls:
            if written >= edge:
                break
            word = data
        return word

    def gain_at(self, edge):
        """GAIN override as the sequencer sees it at an edge."""
        word = 0
        for written, data in self.gains:
            if written >= edge:
                break
            word = data
        return word


# STEPS

def error_pct(loop, n16, first, last):
    return 100 * (loop.mean_hz(first, last) / hertz(n16) - 1)


def cold_start(tally, loop, n16, limit=COLD_CYCLES):
    """Start command at n16; the edge of the first lock, or None."""
    loop.write(TARGET, n16)
    loop.control(START)
    begin = loop.last.cycle
    locked = loop.run_until_lock(limit)
    last = loop.last
    tally.check(locked is not None, "cold_start_lock",
                f"{loop.name}: no lock within {limit} cycles of the start, band {last.band} fine {last.fine} "
                f"state {last.state} cal_fail {last.cal_fail}")
    if locked is not None:
        loop.cold_cycles = locked - begin
    return locked


def check_error(tally, loop, n16, first, cycles, name, limit=ERROR_LIMIT):
    error = error_pct(loop, n16, first, first + cycles)
    return tally.check(abs(error) <= 100 * limit, name,
                       f"{loop.name}: mean over {cycles} cycles from edge {first} is {error:+.3f}% off target")


def first_record(loop, begin, test, span):
    for record in loop.records[begin:begin + span]:
        if test(record):
            return record
    return None


def band_moves(loop, begin):
    """(edge, from band, to band, fine code before) for every band change after begin."""
    moves = []
    records = loop.records
    for before, after in zip(records[begin:], records[begin + 1:]):
        if after.band != before.band:
            moves.append((after.cycle, before.band, after.band, before.fine))
    return moves


def carries(loop, begin):
    """(edge, band, fine code) of every carry after begin: the edge whose window pushed the fine word
    past a rail, and the codes it left."""
    records = loop.records
    return [(record.cycle, record.band, record.fine) for record in records[begin + 1:]
            if record.state == CARRY and records[record.cycle - 1].state != CARRY]


def recalibrated(loop, begin):
    return any(record.state in CALIBRATING for record in loop.records[begin:])
