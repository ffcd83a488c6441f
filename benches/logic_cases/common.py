from pcl import model
from pcl.model import (BAND_SEARCH, COMMAND, CTRL, ENABLE, F_REF, GO, OPEN_LOOP, PRESET, RESET, START, SWITCH, TARGET,
                       TRACK)


SEED = 20240611
COLD_CYCLES = 375          # 1.5 us from the start command
ERROR_CYCLES = 250         # 1 us after lock
ERROR_LIMIT = 0.003
LOCK_SPAN = 64
DROOP_V = 0.035

HOLD_WINDOWS = 20          # long windows an excursion is held before it is integrated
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
    """The model loop with the TARGET register read back at every reference edge, and the edges
    at which a command or reset acts, where the record checks stand aside."""

    def cycle(self):
        super().cycle()
        if not hasattr(self, "targets"):
            self.targets = []
            self.unchecked = []
            self.commands = set()
            self.target_writes = set()
        self.targets.extend([self.read(TARGET)] * (len(self.records) - len(self.targets)))

    def write(self, address, data):
        if (address == COMMAND and data & (START | GO | PRESET | TRACK | OPEN_LOOP) and self._ctrl & ENABLE
                or address == CTRL and not data & ENABLE):
            self.commands.add(self.cycle_index + 1)
        if address == TARGET and 128 <= data <= 256 and data != self.read(TARGET):
            self.target_writes.update(range(self.cycle_index + 1, self.cycle_index + 4))
        super().write(address, data)

    def reset(self, cycles=4):
        self.commands.update(range(self.cycle_index, self.cycle_index + cycles + 5))
        super().reset(cycles)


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


def recalibrated(loop, begin):
    return any(record.state in CALIBRATING for record in loop.records[begin:])
