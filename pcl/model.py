import bisect
import ctypes
import fcntl
import json
import math
import subprocess
from collections import deque
from dataclasses import MISSING, asdict, dataclass, field, fields, replace
from operator import itemgetter
from pathlib import Path

import numpy as np

from . import kit, loads

F_REF = 250e6
REF_PERIOD = 1 / F_REF
SUBSTEPS = 4  # phase integration steps a reference cycle
NORMAL_BLOCK = 4096
BANDS = 32
CODES = 64

JITTER_HZ = 4.0e9

JOHNSON = (0b0000, 0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000)


class FitError(ValueError):
    pass


# FIT

@dataclass
class Fit:
    corner: str
    vdd: float
    band_period_s: list        # ring period at fine code 0, one entry a band
    fine_codes: list           # whole codes where the fine curve was taken
    fine_shortening_s: list    # period reduction against code 0 at fine_band
    fine_band: int
    fine_band_scale: list      # each band's fine span against fine_band's
    supply_points: list        # [Hz, d ln f / d vtile in 1/V] at the locked codes
    dac_resistance_ohm: list   # DAC output resistance, one entry a code
    dac_capacitance_f: float   # load behind the DAC's pole
    dac_slow_capacitance_f: float  # load behind its slow pole, 0 without one
    dac_slow_share: float
    prescaler_delay_s: float   # ring edge to div_clk
    sampler_delay_s: float     # ref_clk to the sampled state
    div_delay_s: float         # div_clk to the counters
    period_jitter_s: float = 0.0  # rms per cycle at JITTER_HZ, estimate
    dac_levels: list = field(default_factory=list)  # DAC output at each code in code units; empty for an ideal DAC
    line_delays_s: list = field(default_factory=list)  # ring edge to the line change into each Johnson state; empty: prescaler_delay_s
    sampler_decisions_s: list = field(default_factory=list)  # ref_clk to the last change the sampler takes, a state each; empty: 0
    source: str = ""
    generated_by: str = ""

    def __post_init__(self):
        self.check()

    # RING
    def shortening(self, band, code):
        shortening = _interpolate(code, self.fine_codes, self.fine_shortening_s)
        return shortening * self.fine_band_scale[band]

    def period(self, band, code):
        return self.band_period_s[band] - self.shortening(band, code)

    def supply_sensitivity(self, hertz):
        frequencies = [point[0] for point in self.supply_points]
        return _interpolate(hertz, frequencies, [point[1] for point in self.supply_points])

    def frequency(self, band, code, vtile=None):
        """Ring frequency in Hz at a band, a DAC output in code units (a float) and a supply."""
        hertz = 1 / self.period(band, code)
        if vtile is None or vtile == self.vdd:
            return hertz
        return hertz * (1 + self.supply_sensitivity(hertz) * (vtile - self.vdd))

    def code_for(self, band, hertz):
        """Fine code (a float) that puts the ring at hertz in this band, clipped to the range.

        The fine curve may rise or fall between its knots, so each stretch that moves one way is
        searched on its own. Where several codes reach hertz, the one nearest the middle of the
        range counts; where none does, the end of a stretch nearest hertz."""
        found = []
        for low, high, rising in self.fine_stretches(band):
            for _ in range(40):
                middle = (low + high) / 2
                if (self.frequency(band, middle) < hertz) == rising:
                    low = middle
                else:
                    high = middle
            code = (low + high) / 2
            miss = abs(self.frequency(band, code) / hertz - 1)
            found.append((1, miss, code) if miss > 1e-9 else (0, abs(code - (CODES - 1) / 2), code))
        return min(found)[2]

    def fine_stretches(self, band):
        """(first code, last code, rising) of each stretch of the fine curve that moves one way in this band."""
        frequencies = [self.frequency(band, code) for code in self.fine_codes]
        stretches = []
        for index in range(len(self.fine_codes) - 1):
            rising = frequencies[index + 1] >= frequencies[index]
            if stretches and stretches[-1][2] == rising:
                stretches[-1][1] = self.fine_codes[index + 1]
            else:
                stretches.append([self.fine_codes[index], self.fine_codes[index + 1], rising])
        return [tuple(stretch) for stretch in stretches]

    def band_for(self, hertz):
        """Band by the logic's own rule: MSB first at fine 32, keep a bit when at or below target."""
        band = 0
        for bit in reversed(range(5)):
            if self.frequency(band | 1 << bit, 32) <= hertz:
                band |= 1 << bit
        return band

    def scaled(self, factor):
        """The same fit with every frequency multiplied by factor."""
        return replace(self, band_period_s=[period / factor for period in self.band_period_s],
                       fine_shortening_s=[period / factor for period in self.fine_shortening_s],
                       supply_points=[[hertz * factor, slope] for hertz, slope in self.supply_points])

    # COUNTING
    def sample_delays(self):
        """For each Johnson state, the time from the ring edge that makes it to the last reference
        edge at which the sampler still misses it."""
        delays = self.line_delays_s or [self.prescaler_delay_s] * 8
        decisions = self.sampler_decisions_s or [0.0] * 8
        return [delay - decision for delay, decision in zip(delays, decisions)]

    # DAC
    def dac_level(self, code):
        """The DAC's settled output at a whole code, in code units, with its measured DNL."""
        return float(self.dac_levels[code]) if self.dac_levels else float(code)

    def local_slope(self, band, code):
        """Hz a code at a whole code, between its neighbours' settled outputs."""
        low, high = max(code - 1, 0), min(code + 1, CODES - 1)
        return ((self.frequency(band, self.dac_level(high)) - self.frequency(band, self.dac_level(low)))
                / (high - low))

    def dac_tau(self, code):
        """Time constants of the DAC's pole and slow pole while it moves to a whole code."""
        resistance = self.dac_resistance_ohm[code]
        return resistance * self.dac_capacitance_f, resistance * self.dac_slow_capacitance_f

    # STORAGE
    def to_json(self):
        return json.dumps(asdict(self), indent=1) + "\n"

    @classmethod
    def from_json(cls, text):
        try:
            table = json.loads(text)
        except (TypeError, json.JSONDecodeError) as error:
            raise FitError(f"the fit is not JSON: {error}") from None
        if not isinstance(table, dict):
            raise FitError("the fit is not a JSON object")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.default is MISSING and item.default_factory is MISSING}
        missing, unknown = required - table.keys(), table.keys() - names
        if missing or unknown:
            raise FitError(f"the fit lacks {sorted(missing)} and has unknown {sorted(unknown)}")
        return cls(**table)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FitError(f"no fit at {path}")
        return cls.from_json(path.read_text())

    def check(self):
        def number(name, low=-math.inf, high=math.inf):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
                raise FitError(f"{name} = {value!r} is not a number from {low} to {high}")

        def numbers(name, values, length=None):
            if not isinstance(values, list) or (length is not None and len(values) != length):
                raise FitError(f"{name} is not a list of {length or 'some'} numbers")
            for value in values:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise FitError(f"{name} holds {value!r}, not a finite number")

        if not isinstance(self.corner, str) or not self.corner:
            raise FitError("the fit names no corner")
        number("vdd", 0.3, 1.5)
        numbers("band_period_s", self.band_period_s, BANDS)
        if not all(1e-11 < value < 1e-8 for value in self.band_period_s):
            raise FitError("band_period_s holds a period outside 10 ps to 10 ns")
        if any(later >= earlier for earlier, later in zip(self.band_period_s, self.band_period_s[1:])):
            raise FitError("band_period_s does not fall with the band, so the frequency would not rise with it")
        numbers("fine_codes", self.fine_codes)
        numbers("fine_shortening_s", self.fine_shortening_s, len(self.fine_codes))
        if len(self.fine_codes) < 2 or self.fine_codes[0] != 0 or self.fine_codes[-1] != CODES - 1:
            raise FitError("fine_codes must run from 0 to 63")
        if any(later <= earlier for earlier, later in zip(self.fine_codes, self.fine_codes[1:])):
            raise FitError("fine_codes must rise")
        # The fine curve is taken as measured: a DAC or array fault may make it fall with the code.
        if self.fine_shortening_s[0] != 0:
            raise FitError("fine_shortening_s is taken against code 0, so it must start at 0")
        number("fine_band", 0, BANDS - 1)
        numbers("fine_band_scale", self.fine_band_scale, BANDS)
        if not all(0.2 <= value <= 5 for value in self.fine_band_scale):
            raise FitError("fine_band_scale holds a band's fine span outside 0.2 to 5 times fine_band's")
        if self.fine_band_scale[self.fine_band] != 1:
            raise FitError("fine_band_scale must be 1 at fine_band, whose curve fine_shortening_s is")
        if not isinstance(self.supply_points, list) or not self.supply_points:
            raise FitError("supply_points is not a list of [Hz, 1/V] pairs")
        for point in self.supply_points:
            numbers("supply_points", point, 2)
        numbers("dac_resistance_ohm", self.dac_resistance_ohm, CODES)
        if not all(1.0 <= value <= 1e7 for value in self.dac_resistance_ohm):
            raise FitError("dac_resistance_ohm holds a resistance outside 1 ohm to 10 Mohm")
        number("dac_capacitance_f", 1e-16, 1e-9)
        number("dac_slow_capacitance_f", 0.0, 1e-8)
        number("dac_slow_share", 0.0, 1.0)
        number("prescaler_delay_s", 0.0, 2e-9)
        number("sampler_delay_s", 0.0, 2e-9)
        number("div_delay_s", 0.0, 2e-9)
        number("period_jitter_s", 0.0, 1e-11)
        if self.dac_levels:
            numbers("dac_levels", self.dac_levels, CODES)
        if self.line_delays_s:
            numbers("line_delays_s", self.line_delays_s, 8)
            if not all(0 < delay < 1e-9 for delay in self.line_delays_s):
                raise FitError("line_delays_s holds a delay outside 0 to 1 ns")
        if self.sampler_decisions_s:
            numbers("sampler_decisions_s", self.sampler_decisions_s, 8)
            if not all(-100e-12 <= decision <= 100e-12 for decision in self.sampler_decisions_s):
                raise FitError("sampler_decisions_s holds a decision outside 100 ps of the edge")
        takes = self.sample_delays()
        if max(takes) - min(takes) > 100e-12:
            raise FitError("the states' sample delays spread over more than 100 ps, so they could be taken out of order")
        if any(self.period(band, code) <= 0 for band in range(BANDS) for code in self.fine_codes):
            raise FitError("the fine shortening exceeds a band's period")


def _interpolate(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    i = bisect.bisect_right(xs, x)
    x0, x1, y0, y1 = xs[i - 1], xs[i], ys[i - 1], ys[i]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


class Curve:
    """_interpolate over fixed knots, each stretch's rise and run taken once."""

    def __init__(self, xs, ys):
        self.xs, self.ys = list(xs), list(ys)
        self.first, self.last = self.xs[0], self.xs[-1]
        self.rises = [y1 - y0 for y0, y1 in zip(self.ys, self.ys[1:])]
        self.runs = [x1 - x0 for x0, x1 in zip(self.xs, self.xs[1:])]

    def at(self, x):
        if x <= self.first:
            return self.ys[0]
        if x >= self.last:
            return self.ys[-1]
        i = bisect.bisect_right(self.xs, x) - 1
        return self.ys[i] + self.rises[i] * (x - self.xs[i]) / self.runs[i]


TYPICAL_FIT = kit.ROOT / "pcl" / "typical_fit.json"


def typical_fit():
    """The committed table at tt that `make model-table` writes."""
    return Fit.load(TYPICAL_FIT)


# DEVELOPMENT FIT

# The first loop's ring bench at tt with v_fine at the DAC's tap ("Oscillator gain at tt"): band,
# GHz at fine 0 and at fine 63. The fine curve's shape, the supply sensitivity, the DAC pole and
# the delays are estimates that the block fits replace.
FIRST_LOOP_TT = ((0, 1.0995, 1.1791), (15, 1.7518, 1.9621), (16, 1.8240, 2.0532), (31, 4.6174, 6.3665))
CORNER_FACTORS = {"tt": (1.0, 1.0), "ss": (0.615, 0.70), "ff": (1.64, 1.40)}  # band 0, band 31


def development_fit(corner="tt"):
    bands = np.array([row[0] for row in FIRST_LOOP_TT], float)
    low, top = CORNER_FACTORS[corner]
    factor = low + (top - low) * bands / 31
    period_low = 1 / (np.array([row[1] for row in FIRST_LOOP_TT]) * 1e9 * factor)
    period_high = 1 / (np.array([row[2] for row in FIRST_LOOP_TT]) * 1e9 * factor)
    law = np.polyfit(bands, period_low, 2)
    band_period = np.polyval(law, np.arange(BANDS))
    span = period_low - period_high
    slope = np.polyfit(bands, span / span[0], 1)[0]
    codes = list(range(0, CODES - 1, 8)) + [CODES - 1]
    shape = [code / 63 * (0.8 + 0.2 * code / 63) for code in codes]
    vdd = kit.corners()[corner]["vdd"]
    return Fit(corner=corner, vdd=vdd, band_period_s=[float(p) for p in band_period], fine_codes=codes,
               fine_shortening_s=[float(span[0] * s) for s in shape], fine_band=0,
               fine_band_scale=[float(1 + slope * band) for band in range(BANDS)],
               supply_points=[[2.0e9, 1.3 / vdd], [4.0e9, 1.3 / vdd]], dac_resistance_ohm=[10e3] * CODES,
               dac_capacitance_f=1.1e-12, dac_slow_capacitance_f=0.0, dac_slow_share=0.0,
               prescaler_delay_s=60e-12, sampler_delay_s=40e-12, div_delay_s=200e-12,
               source="development fit from the first loop's ring figures at tt and the architecture's corner factors")


# DAC

class Dac:
    """A pole toward the applied code, with an optional slow share behind a pole of its own. Both
    time constants are the DAC's output resistance at the applied code times their loads."""

    def __init__(self, fit, code):
        self.fit = fit
        self.fast = self.slow = fit.dac_level(code)
        self.share = fit.dac_slow_share
        self.decays = {}
        self.strides = {}

    @property
    def value(self):
        return (1 - self.share) * self.fast + self.share * self.slow

    def _decays(self, code, dt):
        if (code, dt) not in self.decays:
            tau, slow_tau = self.fit.dac_tau(code)
            self.decays[code, dt] = math.exp(-dt / tau), math.exp(-dt / slow_tau) if slow_tau > 0 else 0.0
        return self.decays[code, dt]

    def peek(self, code, dt):
        fast, slow = self._decays(code, dt)
        level = self.fit.dac_level(code)
        return ((1 - self.share) * (level + (self.fast - level) * fast)
                + self.share * (level + (self.slow - level) * slow))

    def advance(self, code, dt):
        fast, slow = self._decays(code, dt)
        level = self.fit.dac_level(code)
        self.fast = level + (self.fast - level) * fast
        self.slow = level + (self.slow - level) * slow

    def settle(self, code):
        self.fast = self.slow = self.fit.dac_level(code)

    def midpoints(self, code, dt, count):
        """peek(code, dt / 2) and advance(code, dt) in turn, count times, in one call."""
        stride = self.strides.get((code, dt))
        if stride is None:
            stride = self._decays(code, dt / 2) + self._decays(code, dt) + (self.fit.dac_level(code),)
            self.strides[code, dt] = stride
        half_fast, half_slow, fast_decay, slow_decay, level = stride
        share, keep, fast, slow = self.share, 1 - self.share, self.fast, self.slow
        found = []
        for _ in range(count):
            found.append(keep * (level + (fast - level) * half_fast) + share * (level + (slow - level) * half_slow))
            fast = level + (fast - level) * fast_decay
            slow = level + (slow - level) * slow_decay
        self.fast, self.slow = fast, slow
        return found


# CONTROLLER SHIM

SHIM = kit.ROOT / "build" / "shim" / "libpcl_shim.so"
_library = None


def library():
    """The Verilator build of pcl_ctrl, made by `make shim` under a lock so parallel benches share it."""
    global _library
    if _library is None:
        SHIM.parent.mkdir(parents=True, exist_ok=True)
        with open(SHIM.parent / ".lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            done = subprocess.run(["make", "-s", "-C", str(kit.ROOT), "shim"], stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True)
        if done.returncode != 0 or not SHIM.is_file():
            raise RuntimeError(f"`make shim` failed:\n{done.stdout}")
        shim = ctypes.CDLL(str(SHIM))
        shim.pcl_shim_create.restype = ctypes.c_void_p
        shim.pcl_shim_delete.argtypes = [ctypes.c_void_p]
        shim.pcl_shim_eval.restype = ctypes.c_uint64
        shim.pcl_shim_eval.argtypes = [ctypes.c_void_p] + [ctypes.c_uint32] * 7
        # No argtypes for steps: ctypes then passes an int as a C int without a converter call,
        # which saves a third of each call. Every argument but the handle fits 32 bits.
        shim.pcl_shim_steps.restype = ctypes.c_uint64
        shim.pcl_shim_rdata.restype = ctypes.c_uint32
        shim.pcl_shim_rdata.argtypes = [ctypes.c_void_p]
        _library = shim
    return _library


STEPS_A_CALL = 10  # pcl_shim_steps takes no more


class Controller:
    """pcl_ctrl with its window record, one eval() per input change, or up to STEPS_A_CALL of them
    in one steps() call."""

    def __init__(self):
        self._shim = library()
        self._handle = self._shim.pcl_shim_create()
        self._eval = self._shim.pcl_shim_eval
        self._steps = self._shim.pcl_shim_steps
        self._pointer = ctypes.c_void_p(self._handle)

    def eval(self, ref_clk, div_clk, rst_n, state, reg_addr, reg_wdata, reg_we):
        return self._eval(self._handle, ref_clk, div_clk, rst_n, state, reg_addr, reg_wdata, reg_we)

    def steps(self, inputs, count, steps):
        """count evals with the register inputs as register_inputs() packs them. Each step is six bits
        of steps, the first lowest, holding ref_clk, div_clk and state 4 from the bottom. Returns the
        output word after the last."""
        return self._steps(self._pointer, inputs, count, steps & 0x3fffffff, steps >> 30)

    def rdata(self):
        return self._shim.pcl_shim_rdata(self._handle)

    def close(self):
        if self._handle:
            self._shim.pcl_shim_delete(self._handle)
            self._handle = None

    def __del__(self):
        self.close()


def register_inputs(rst_n, reg_addr, reg_wdata, reg_we):
    return (rst_n & 1) | (reg_we & 1) << 1 | (reg_addr & 31) << 2 | (reg_wdata & 0xffff) << 7


def unpack(word):
    """Fields of the shim's packed output word."""
    return dict(band=word & 0x1f, fine_word=(word >> 5) & 0x3fff, lock=(word >> 19) & 1, lol=(word >> 20) & 1,
                cal_fail=(word >> 21) & 1, window_done=(word >> 22) & 1, window_count=(word >> 23) & 0x3ff,
                window_long=(word >> 33) & 1, state=(word >> 34) & 0xf, gain=(word >> 38) & 0x3ff,
                clk_en=(word >> 48) & 1, fallback=(word >> 49) & 1, holding=(word >> 50) & 1)


# REGISTERS

(CTRL, COMMAND, TARGET, GAIN, BAND, FINE, POINT_N, POINT_BAND, POINT_FINE, STATUS, FLAGS, CODES_REGISTER, ILLEGAL,
 LAST_COUNT, LOWEST_COUNT, HOLDS, HIGHEST_COUNT) = range(17)
ENABLE, FALLBACK, HOLD_SHORT, RIDE = 1, 2, 4, 8                         # CTRL
START, GO, STORE, PRESET, OPEN_LOOP, TRACK = 1, 2, 4, 8, 16, 32         # COMMAND, point in [9:8]
LOL, BAD_TARGET, STORE_REFUSED = 1, 2, 4                                # FLAGS, each cleared by writing one
LOL_HOLD, LOL_BAND = 8, 16                                              # FLAGS: lol's cause, cleared with it
POINT_VALID, POINT_FALLBACK = 0x8000, 0x4000                            # POINT_N
(IDLE, RESET, BAND_SEARCH, GAIN_LOW, GAIN_HIGH, GAIN_CALC, FINE_SHORT, FINE_LONG, LOCKED, FAIL, RELOCK, SWITCH,
 OPEN, CARRY, MOVE) = range(15)
PIPE = 3  # reference edges from a window's last sample to its record


# CLOSED LOOP

BREAK_TIME = itemgetter(0)  # of a (time, phase) break in the ring's phase

@dataclass(slots=True)
class Cycle:
    cycle: int              # reference edge index
    time_s: float
    band: int
    fine: int               # code the DAC receives
    fine_word: int          # integrator with 8 fraction bits
    lock: int
    lol: int
    cal_fail: int
    state: int
    gain: int
    window_done: int
    window_count: int
    window_long: int
    phase: float            # ring cycles at this edge, exact
    edges: int              # ring edges the sampler has seen at this edge
    mean_hz: float          # mean ring frequency over the reference cycle before this edge
    dac_code: float         # DAC output in code units
    vtile: float
    clk_en: int = 1
    fallback: int = 0       # ring core on vclk
    holding: int = 0        # a ride is in progress

    @property
    def busy(self):
        return self.state not in (IDLE, LOCKED, FAIL)


class Loop:
    """pcl_ctrl driven edge by edge around the fitted ring, DAC, prescaler and sampler.

    start_phase sets the ring's phase and Johnson state at power-up, in ring cycles.

    In fallback the ring core runs from vclk, which holds the nominal supply, so excursions of
    vtile leave its frequency alone. The ring's fit serves both modes: the fallback circuit keeps
    the ring within 0.5% of the adaptive frequency at the same codes."""

    def __init__(self, fit, start_phase=0.0, *, seed=0):
        self.fit = fit
        self.controller = Controller()
        self.random = np.random.default_rng(seed)
        self._normals = []
        self.vtile = fit.vdd
        self.excursions = []        # (start s, end s, volts) on top of vtile, only ever added to
        self.records = []
        self.cycle_index = 0
        self.hold_short = False
        self.ride = False           # ride mode: an uncommanded excursion is never integrated
        self.fallback = False       # supply that start, preset and open loop select
        self.target = 192
        self._ctrl = 0
        self._ring_fallback = 0

        self._phase = float(start_phase)
        self._dac = Dac(fit, 32)
        self._shown = None
        self._forced = None
        self._div_clk = JOHNSON[int(math.floor(self._phase)) % 8] >> 3
        self._state = JOHNSON[int(math.floor(self._phase)) % 8]
        self._rst_n = 0
        self._register = (STATUS, 0, 0)
        self._events = deque()
        hertz = fit.frequency(0, 32, self.vtile)
        self._breaks = [(-REF_PERIOD, self._phase - hertz * REF_PERIOD), (0.0, self._phase)]
        lines = fit.line_delays_s or [fit.prescaler_delay_s] * 8
        self._div_delays = (lines[0] + fit.div_delay_s, lines[4] + fit.div_delay_s)
        self._sample_delays = fit.sample_delays()
        self._sample_span = max(self._sample_delays), min(self._sample_delays)
        self._samples = deque()     # (time, state) of the sampler's outputs
        self._curves = None         # (fit, fine shortening, supply sensitivity)
        self._table = None          # (excursions, their count, bounds, sums) for supply()
        if fit.prescaler_delay_s >= REF_PERIOD:
            raise FitError("the prescaler delay exceeds a reference period")

        self._apply(0)
        for _ in range(4):
            self.cycle()
        self._rst_n = 1
        self._apply(0)
        for _ in range(2):
            self.cycle()
        self.write(CTRL, ENABLE)

    # EDGES
    def _apply(self, ref_clk):
        address, data, write = self._register
        return self.controller.steps(register_inputs(self._rst_n, address, data, write), 1,
                                     ref_clk | self._div_clk << 1 | self._state << 2)

    def _deliver(self, until, ref_clk, edge):
        """Apply the sampler's outputs and div_clk's changes due before until with ref_clk held, then
        take ref_clk to edge; returns the output word after the edge."""
        events, samples = self._events, self._samples
        address, data, write = self._register
        inputs = register_inputs(self._rst_n, address, data, write)
        div_clk, state = self._div_clk, self._state
        steps = shift = 0
        full = 6 * STEPS_A_CALL
        while True:
            # A sample goes first on a tie
            if samples and (not events or samples[0][0] <= events[0][0]):
                if samples[0][0] >= until:
                    break
                state = samples.popleft()[1]
            elif events and events[0][0] < until:
                div_clk = events.popleft()[1]
            else:
                break
            steps |= (ref_clk | div_clk << 1 | state << 2) << shift
            shift += 6
            if shift == full:
                self.controller.steps(inputs, STEPS_A_CALL, steps)
                steps = shift = 0
        self._div_clk, self._state = div_clk, state
        steps |= (edge | div_clk << 1 | state << 2) << shift
        return self.controller.steps(inputs, shift // 6 + 1, steps)

    @staticmethod
    def _phase_at(breaks, time):
        index = bisect.bisect_left(breaks, time, 1, key=BREAK_TIME)
        if index == len(breaks):
            return breaks[-1][1]
        (t0, p0), (t1, p1) = breaks[index - 1], breaks[index]
        return p0 + (p1 - p0) * (time - t0) / (t1 - t0)

    def _seen(self, now, breaks):
        """Ring edges the sampler takes at the reference edge at now: the last Johnson state whose
        line changed before the sampler's decision for that state."""
        delays = self._sample_delays
        longest, shortest = self._sample_span
        seen = math.floor(self._phase_at(breaks, now - longest))
        for state in range(seen + 1, math.floor(self._phase_at(breaks, now - shortest)) + 1):
            if self._phase_at(breaks, now - delays[state % 8]) >= state:
                seen = state
        return seen

    def cycle(self):
        """One reference period from its rising edge."""
        now = self.cycle_index * REF_PERIOD
        word = self._deliver(now, 0, 1)

        # Rising edge and record
        fine_word = (word >> 5) & 0x3fff
        band, code = word & 0x1f, fine_word >> 8
        ring_band, ring_code = band, code
        if self._shown is not None:
            if self.cycle_index < self._shown[2]:
                ring_band, ring_code = self._shown[0], self._shown[1]
            else:
                self._shown = None
        previous = self.records[-1].phase if self.records else self._breaks[0][1]
        phase, dac_code, earlier = self._phase, self._dac.value, self._breaks

        # Ring over this period, ahead of the sample, since the sampler may decide after the edge
        self._ring_fallback = (word >> 49) & 1
        self._ring(ring_band, ring_code, now)

        seen = self._seen(now, earlier + self._breaks[1:])

        # Fields as unpack() reads them
        self.records.append(Cycle(self.cycle_index, now, band, code, fine_word, (word >> 19) & 1, (word >> 20) & 1,
                                  (word >> 21) & 1, (word >> 34) & 0xf, (word >> 38) & 0x3ff, (word >> 22) & 1,
                                  (word >> 23) & 0x3ff, (word >> 33) & 1, phase, seen, (phase - previous) * F_REF,
                                  dac_code, self.supply(now), (word >> 48) & 1, self._ring_fallback,
                                  (word >> 50) & 1))
        self._register = (self._register[0], self._register[1], 0)

        # Sampler output, sampler_delay_s after this edge
        self._samples.append((now + self.fit.sampler_delay_s, JOHNSON[seen % 8] if self._forced is None else self._forced))
        self._forced = None

        # Falling edge
        self._deliver(now + REF_PERIOD / 2, 1, 0)
        self.cycle_index += 1

    def _normal(self):
        """The generator's next standard normal, drawn in blocks."""
        if not self._normals:
            self._normals = self.random.standard_normal(NORMAL_BLOCK).tolist()[::-1]
        return self._normals.pop()

    def _ring(self, band, code, now):
        fit, dt = self.fit, REF_PERIOD / SUBSTEPS
        half = dt / 2
        if self._curves is None or self._curves[0] is not fit:
            self._curves = (fit, Curve(fit.fine_codes, fit.fine_shortening_s),
                            Curve([point[0] for point in fit.supply_points], [point[1] for point in fit.supply_points]))
        shortening, sensitivity = self._curves[1].at, self._curves[2].at
        period, scale, vdd = fit.band_period_s[band], fit.fine_band_scale[band], fit.vdd
        # Without excursions the supply holds over the period, so it is read once.
        steady = self.ring_supply(now) if self._ring_fallback or not self.excursions else None

        # Fit.frequency in its own order, its curves taken once
        phase, time = self._phase, now
        breaks = [(time, phase)]
        events, delays = self._events, self._div_delays
        sigma = fit.period_jitter_s
        for value in self._dac.midpoints(code, dt, SUBSTEPS):
            hertz = 1 / (period - shortening(value) * scale)
            vtile = self.ring_supply(time + half) if steady is None else steady
            if vtile != vdd:
                hertz = hertz * (1 + sensitivity(hertz) * (vtile - vdd))
            advance = hertz * dt
            if sigma:
                # The period variance is given at JITTER_HZ and grows with the period, as a white
                # source's integral over one cycle does, so the walk's variance per second is fixed.
                advance += sigma * math.sqrt(JITTER_HZ * hertz * advance) * self._normal()
            after = phase + advance
            edge = 4 * math.floor(phase / 4) + 4
            while edge <= after:
                level = 1 if edge % 8 == 4 else 0
                events.append((time + (edge - phase) / hertz + delays[level], level))
                edge += 4
            phase, time = after, time + dt
            breaks.append((time, phase))
        self._phase = phase
        self._breaks = breaks

    # COMMANDS
    def run(self, cycles):
        for _ in range(cycles):
            self.cycle()

    def write(self, address, data):
        if address == TARGET and 128 <= data <= 256:
            self.target = data
        if address == CTRL:
            self._ctrl = data & 15
        self._register = (address, data, 1)
        self.cycle()

    def read(self, address):
        self._register = (address, 0, 0)
        self._apply(0)
        return self.controller.rdata()

    def enable(self):
        """Write CTRL with enable, the mode, hold_short and ride, when it does not hold them already."""
        ctrl = (ENABLE | (FALLBACK if self.fallback else 0) | (HOLD_SHORT if self.hold_short else 0)
                | (RIDE if self.ride else 0))
        if ctrl != self._ctrl:
            self.write(CTRL, ctrl)

    def control(self, bits, point=0):
        self.enable()
        self.write(COMMAND, bits | (point & 3) << 8)

    def start(self, n16=None):
        if n16 is not None:
            self.write(TARGET, n16)
        self.control(START)

    def store(self, point):
        self.control(STORE, point)

    def go(self, point):
        self.control(GO, point)

    def track(self):
        """End a supply-excursion hold and let the loop follow the supply, as after a deliberate move."""
        self.control(TRACK)

    def preset(self, band, fine, *, gain=None, hold_short=False, settled=False):
        """Start the fine loop from given codes; settled starts the DAC there and shows those codes
        to the ring until the logic takes them, as the transistor run's preset does."""
        self.hold_short = hold_short
        word = min(int(round(fine * 256)), (CODES << 8) - 1)
        whole = word >> 8
        if gain is not None:
            self.write(GAIN, gain)
        self.write(BAND, band)
        self.write(FINE, word)
        self.enable()
        if settled:
            self._dac.settle(whole)
            self._shown = (band, whole, self.cycle_index + 2)
        self.control(PRESET)

    def open_loop(self, band, fine):
        """Hold the codes (fine with 8 fraction bits, as a float) with the loop open."""
        self.write(BAND, band)
        self.write(FINE, min(int(round(fine * 256)), (CODES << 8) - 1))
        self.control(OPEN_LOOP)

    def clear_flags(self, bits=LOL | BAD_TARGET | STORE_REFUSED):
        self.write(FLAGS, bits)

    def reset(self, cycles=4):
        self._rst_n = 0
        self._ctrl = 0
        self._apply(0)
        self.run(cycles)
        self._rst_n = 1
        self._apply(0)
        self.run(3)

    def force_state(self, code):
        """Replace the next sampled state with a 4-bit code, legal or not."""
        self._forced = code & 0xf

    def droop(self, volts):
        """Hold vtile volts below the nominal supply (0 ends the droop)."""
        self.vtile = self.fit.vdd - volts

    def excursion(self, start_s, length_s, volts):
        """A supply step of volts (negative for a droop) from start_s for length_s, in run time."""
        self.excursions.append((start_s, start_s + length_s, volts))

    def supply(self, time):
        excursions = self.excursions
        if not excursions:
            return self.vtile
        # The table follows the list while it only grows or is replaced; an entry edited in place
        # goes unseen, so add excursions rather than change them.
        if self._table is None or self._table[0] is not excursions or self._table[1] != len(excursions):
            self._table = (excursions, len(excursions)) + excursion_sums(excursions)
        _, _, bounds, sums = self._table
        return self.vtile + sums[bisect.bisect_right(bounds, time)]

    def ring_supply(self, time):
        return self.fit.vdd if self._ring_fallback else self.supply(time)

    def run_until_lock(self, limit):
        """Reference edge index of the first lock within limit cycles, or None."""
        for _ in range(limit):
            self.cycle()
            last = self.records[-1]
            if last.lock:
                return last.cycle
            if last.cal_fail:
                return None
        return None

    # READS
    @property
    def last(self):
        return self.records[-1]

    def true_count(self, record):
        """Ring edges over the window that record closes, as the counters should see them."""
        length = 16 if record.window_long else 4
        end = record.cycle - PIPE
        return self.records[end].edges - self.records[end - length].edges

    def mean_hz(self, first, last):
        """Mean ring frequency between two reference edges, from the exact phase."""
        return (self.records[last].phase - self.records[first].phase) / ((last - first) * REF_PERIOD)


def excursion_sums(excursions):
    """(bounds, sums): the ascending starts and ends of the excursions that ever apply, and from
    each bound on the sum of the volts of those in force, with sums[0] before the first bound.

    Each sum adds its excursions in list order from 0, as the sum over the whole list at any time
    in that stretch would, so supply() stays exact to the bit."""
    starts, ends = {}, {}
    for index, (start, end, _) in enumerate(excursions):
        if start < end:
            starts.setdefault(start, []).append(index)
            ends.setdefault(end, []).append(index)
    bounds = sorted(starts.keys() | ends.keys())
    active, sums = set(), [0]
    for bound in bounds:
        active.difference_update(ends.get(bound, ()))
        active.update(starts.get(bound, ()))
        sums.append(sum(excursions[index][2] for index in sorted(active)))
    return bounds, sums


# FIGURES

COLD_LIMIT = 1000        # reference cycles a cold start may take before it counts as never locking
ERROR_CYCLES = 250       # 1 us after lock
RELOCK_TOLERANCE = 0.005
RELOCK_SPAN = 400        # reference cycles watched after go
STORED_N16 = (128, 160, 213, 256)


@dataclass
class ColdStart:
    n16: int
    start_phase: float
    lock_ns: float           # inf when lock never rose
    error_pct: float         # mean frequency error over 1 us after lock
    band: int
    fine_word: int
    gain: int
    spread_rms_s: float = math.nan   # locked period spread over the same 1 us, cycle by cycle
    spread_pp_s: float = math.nan


def start_phases(count, seed):
    """Fixed-seed ring phases at power-up, in ring cycles."""
    return [float(phase) for phase in np.random.default_rng(seed).uniform(0.0, 1024.0, count)]


def cold_start(fit, n16, start_phase, *, seed=0, limit=COLD_LIMIT):
    """Time from the start command to lock, and the mean error over 1 us after lock."""
    loop = Loop(fit, start_phase, seed=seed)
    loop.write(TARGET, n16)
    loop.control(START)
    command = loop.last.cycle
    locked = loop.run_until_lock(limit)
    if locked is None:
        return ColdStart(n16, start_phase, math.inf, math.nan, loop.last.band, loop.last.fine_word,
                         loop.last.gain), loop
    loop.run(ERROR_CYCLES)
    error = 100 * (loop.mean_hz(locked, locked + ERROR_CYCLES) / (n16 / 16 * F_REF) - 1)
    record = loop.records[locked]
    rms, peak = period_spread([record.mean_hz for record in loop.records[locked + 1:locked + ERROR_CYCLES + 1]])
    return ColdStart(n16, start_phase, (locked - command) * REF_PERIOD * 1e9, error, record.band,
                     record.fine_word, record.gain, rms, peak), loop


def period_spread(frequencies):
    """(rms, peak to peak) in seconds of the ring's mean period, one value a reference cycle.

    The DAC's pole (about 8 ns) is twice the reference period, so the cycle means keep nearly all
    of the code dither's effect on the period."""
    periods = 1 / np.asarray(frequencies, float)
    if periods.ndim != 1 or periods.size < 2 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("the period spread needs at least two finite positive frequencies")
    return float(periods.std()), float(periods.max() - periods.min())


def settle_time(frequencies, target_hz, tolerance=RELOCK_TOLERANCE):
    """Seconds until every later cycle's mean frequency stays within tolerance of target_hz.

    frequencies[i] is the mean over the (i + 1)th reference cycle after the command; a series
    that ends outside never settled."""
    outside = [i for i, hertz in enumerate(frequencies) if abs(hertz / target_hz - 1) > tolerance]
    if not frequencies or (outside and outside[-1] == len(frequencies) - 1):
        return math.inf
    return (outside[-1] + 1 if outside else 0) * REF_PERIOD


def clk_out_time(records, target_hz, tolerance=RELOCK_TOLERANCE):
    """Seconds from a command until clk_out runs for good with every later cycle within tolerance:
    the later of the gate's last opening and settle_time.

    records[0] is the command's edge; the gate's level in records[i] holds over the cycle whose
    mean records[i + 1] gives. A gate closed over the last cycle or a ring that never settles
    gives inf."""
    if len(records) < 2:
        raise ValueError("clk_out_time needs the command's edge and at least one cycle after it")
    levels = [record.clk_en for record in records[:-1]]
    if any(level not in (0, 1) for level in levels):
        raise ValueError(f"a gate level is not 0 or 1: {sorted(set(map(repr, levels)))}")
    closed = [i for i, level in enumerate(levels) if level == 0]
    if closed and closed[-1] == len(levels) - 1:
        return math.inf
    opens = (closed[-1] + 1) * REF_PERIOD if closed else 0.0
    return max(opens, settle_time([record.mean_hz for record in records[1:]], target_hz, tolerance))


def store_points(fit, start_phase, *, seed=0, targets=STORED_N16):
    """A loop with each target calibrated from a cold start and stored in points 0 to 3."""
    loop = Loop(fit, start_phase, seed=seed)
    for point, n16 in enumerate(targets):
        loop.start(n16)
        if loop.run_until_lock(COLD_LIMIT) is None:
            raise RuntimeError(f"no lock at N16 = {n16} while storing point {point}")
        loop.run(16)
        loop.store(point)
        loop.run(2)
    return loop


def relock_times(loop, targets=STORED_N16, span=RELOCK_SPAN):
    """{(from, to): (seconds to within tolerance, seconds until clk_out runs within it)} over every
    ordered pair of stored points."""
    times = {}
    for first in range(len(targets)):
        for second in range(len(targets)):
            if first == second:
                continue
            loop.go(first)
            if loop.run_until_lock(COLD_LIMIT) is None:
                raise RuntimeError(f"no lock after go to point {first}")
            loop.run(8)
            loop.go(second)
            command = loop.last.cycle
            loop.run(span)
            watched, target = loop.records[command:], targets[second] / 16 * F_REF
            times[first, second] = (settle_time([record.mean_hz for record in watched[1:]], target),
                                    clk_out_time(watched, target))
    return times


# SUPPLY EXCURSIONS

EXCURSION_V = 0.035
EXCURSION_LENGTHS_S = (50e-9, 200e-9, 1e-6)
LASTING_S = 5e-6
EXCURSION_N16 = (128, 256)
EXCURSION_OFFSETS_S = (0.0, 16e-9, 32e-9, 48e-9)   # start against the long windows after lock
EXCURSION_TOLERANCE = 0.005
EXCURSION_WATCH = 400        # reference cycles watched after an excursion ends
RELOCK_DELAY_S = 20e-9       # from go to the start of an excursion within a relock


@dataclass
class Excursion:
    n16: int
    volts: float
    length_s: float
    relock: bool
    offset_s: float
    overshoot_pct: float     # highest cycle's mean frequency above target after the end
    recovery_s: float        # from the end until every later cycle is within tolerance
    above_s: float           # time above +tolerance after the end
    lol: int
    lock_dropped: int        # cycles without lock from the start to the end of the watch


def excursion(fit, n16, volts, length_s, *, relock=False, offset_s=0.0, start_phase=0.0, seed=0, make_loop=None):
    """The loop locked at n16, or relocking to it from the other end of the range of N, through
    one supply excursion; returns (Excursion, loop, first edge of the excursion).

    A locked excursion starts offset_s after a window that followed lock; within a relock it
    starts RELOCK_DELAY_S after go. make_loop(fit, start_phase, seed=seed) builds the loop."""
    if relock:
        other = EXCURSION_N16[1] if n16 == EXCURSION_N16[0] else EXCURSION_N16[0]
        loop = locked_loop(fit, other, start_phase, n16, seed=seed, make_loop=make_loop)
        loop.run(16)
        loop.go(1)
        start = loop.last.time_s + RELOCK_DELAY_S
    else:
        loop = locked_loop(fit, n16, start_phase, seed=seed, make_loop=make_loop)
        loop.run(64)
        start = loop.last.time_s + offset_s
    first = loop.last.cycle
    loop.excursion(start, length_s, volts)
    end = start + length_s
    loop.run(int(math.ceil((end - loop.last.time_s) / REF_PERIOD)) + 1 + EXCURSION_WATCH)
    after = [record.mean_hz for record in loop.records if record.time_s - REF_PERIOD >= end]
    overshoot, recovery, above = after_excursion(after, n16 / 16 * F_REF)
    watched = loop.records[first:]
    found = Excursion(n16, volts, length_s, relock, offset_s, overshoot, recovery, above,
                      max(record.lol for record in watched), sum(1 for record in watched if not record.lock))
    return found, loop, first


def after_excursion(frequencies, target_hz, tolerance=EXCURSION_TOLERANCE):
    """(overshoot %, recovery s, time above +tolerance s) of the reference cycles' mean frequencies
    after an excursion ends, the first cycle starting at its end."""
    ratios = np.asarray(frequencies, float) / target_hz - 1
    if ratios.ndim != 1 or ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise ValueError("no finite cycle frequencies after the excursion")
    return (float(100 * ratios.max()), settle_time(list(frequencies), target_hz, tolerance),
            float(np.count_nonzero(ratios > tolerance) * REF_PERIOD))


def excursions(fit, start_phase=0.0, lengths=EXCURSION_LENGTHS_S + (LASTING_S,), offsets=EXCURSION_OFFSETS_S):
    """Every excursion case: both signs, both ends of N, locked at each offset and within a relock."""
    found = []
    for length in lengths:
        for volts in (-EXCURSION_V, EXCURSION_V):
            for n16 in EXCURSION_N16:
                for offset in offsets:
                    found.append(excursion(fit, n16, volts, length, offset_s=offset, start_phase=start_phase)[0])
                found.append(excursion(fit, n16, volts, length, relock=True, start_phase=start_phase)[0])
    return found


def closed_loop_response(step, period=REF_PERIOD, points=4000):
    """(Hz, |H|) of a sampled closed loop from its step response, one value a reference cycle.

    The step must start at index 0 from 0 and end settled near 1. The impulse response is cut
    at four times the 90% rise and tapered over its last quarter, because the loop's dither
    after settling would otherwise ripple |H| across the -3 dB level."""
    step = np.asarray(step, float)
    if step.ndim != 1 or step.size < 16 or not np.all(np.isfinite(step)):
        raise ValueError("the step response must be a finite series of at least 16 cycles")
    tail = step[-max(4, step.size // 8):]
    if abs(tail.mean() - 1) > 0.1:
        raise ValueError(f"the step response ends at {tail.mean():.3f}, not settled near 1")
    rise = int(np.argmax(step >= 0.9))
    span = min(step.size, max(32, 4 * rise))
    impulse = np.diff(np.concatenate([[0.0], step[:span]]))
    fade = span // 4
    impulse[span - fade:] *= 0.5 * (1 + np.cos(np.pi * np.arange(1, fade + 1) / fade))
    hertz = np.linspace(0, 0.5 / period, points)
    response = np.abs(np.exp(-2j * np.pi * np.outer(hertz, np.arange(span)) * period) @ impulse)
    return hertz, response


def bandwidth_hz(step, period=REF_PERIOD):
    """The first frequency at which the closed loop falls 3 dB below its value at DC."""
    hertz, response = closed_loop_response(step, period)
    level = response[0] / math.sqrt(2)
    below = np.flatnonzero(response < level)
    if below.size == 0:
        raise ValueError("the closed loop never falls 3 dB below its DC value")
    i = below[0]
    return float(hertz[i - 1] + (hertz[i] - hertz[i - 1]) * (response[i - 1] - level)
                 / (response[i - 1] - response[i]))


# BANDWIDTH

STEP_CODES = 20         # largest step of N, in fine codes at the locked code
STEP_LIMIT_N16 = 16


def jump_limit(n16):
    """Largest step of N16 that the long loop takes as a plain step: the sequencer jumps on a
    step of N16 / 32 or more (pcl_sequencer, TARGET CHANGE)."""
    return max(1, (n16 >> 5) - 1)
BANDWIDTH_SEED = 2
AVERAGING = {"short": (32, 8), "long": (8, 4)}  # start phases, and alternating steps from each
SHORT_CYCLES = 256
LONG_CYCLES = 768
SETTLE_CYCLES = 64


def step_size(fit, record, n16, limit=STEP_LIMIT_N16):
    """A step of N16 toward the middle of the fine range, or inward at the ends of the range of N.

    It spans at most STEP_CODES fine codes and half the codes left to the rail, since the short
    loop overshoots and a rail would step the band."""
    code = record.fine
    per_code = (fit.frequency(record.band, min(code + 1, CODES - 1))
                - fit.frequency(record.band, max(code - 1, 0))) / 2
    sign = 1 if code < CODES // 2 else -1
    if not 128 <= n16 + sign <= 256:
        sign = -sign
    room = (CODES - 1 - code if sign > 0 else code) / 2
    size = max(1, min(limit, round(max(1, min(STEP_CODES, room)) * per_code / (F_REF / 16))))
    return n16 + sign * size


def step_responses(loop, short, start, steps):
    """Normalised responses of the mean ring frequency to alternating steps of N.

    The loop is first preset to the band, fine word and gain of the cold start `start`, held on
    the short window or left to lock on the long one, so every start phase measures the same
    operating point."""
    n16 = start.n16
    loop.write(TARGET, n16)
    loop.write(GAIN, start.gain)
    loop.preset(start.band, start.fine_word / 256, hold_short=short)
    if short:
        loop.run(SETTLE_CYCLES)
    elif loop.run_until_lock(COLD_LIMIT) is None:
        raise RuntimeError(f"no lock on the long window from band {start.band} at N16 = {n16}")
    band, first = loop.last.band, loop.last.cycle
    # The long loop's steps stay below the sequencer's jump, so they measure the plain loop
    stepped = step_size(loop.fit, loop.last, n16, STEP_LIMIT_N16 if short else jump_limit(n16))
    responses = []
    for index in range(steps):
        before, after = (n16, stepped) if index % 2 == 0 else (stepped, n16)
        loop.write(TARGET, after)
        begin = loop.last.cycle
        loop.run(SHORT_CYCLES if short else LONG_CYCLES)
        responses.append([(record.mean_hz / F_REF * 16 - before) / (after - before) for record in loop.records[begin:]])
    loop.hold_short = False
    if any(record.band != band for record in loop.records[first:]):
        raise RuntimeError(f"the band moved during the steps between N16 = {n16} and {stepped}")
    return responses


def locked_loop(fit, n16, start_phase, other_n16=None, *, seed=0, make_loop=None):
    """A loop locked at n16 by a cold start, or by a relock from other_n16 when it is given."""
    loop = (make_loop or Loop)(fit, start_phase, seed=seed)
    loop.start(n16)
    if loop.run_until_lock(COLD_LIMIT) is None:
        raise RuntimeError(f"no lock at N16 = {n16} from start phase {start_phase:.3f}")
    if other_n16 is not None:
        loop.run(16)
        loop.store(0)
        loop.start(other_n16)
        if loop.run_until_lock(COLD_LIMIT) is None:
            raise RuntimeError(f"no lock at N16 = {other_n16}")
        loop.run(16)
        loop.store(1)
        loop.go(0)
        if loop.run_until_lock(COLD_LIMIT) is None:
            raise RuntimeError(f"no relock to N16 = {n16} from {other_n16}")
    return loop


def bandwidths(fit, start, other_n16, seed=BANDWIDTH_SEED):
    """{(case, window): Hz} at the operating point of the cold start `start`, reached by a cold
    start and by a relock from other_n16.

    Whole-cycle counts make one step's response depend on the phases at the step, and at the
    ends of the range of N the step is only a few codes, so the responses from many start phases
    and steps are averaged before the -3 dB point is taken."""
    found = {}
    for case, other in (("cold", None), ("relock", other_n16)):
        for window, (count, steps) in AVERAGING.items():
            responses = []
            for phase in start_phases(count, seed):
                loop = locked_loop(fit, start.n16, phase, other)
                responses += step_responses(loop, window == "short", start, steps)
            found[case, window] = bandwidth_hz(np.mean(responses, axis=0))
    return found


# RING FIT

FIT_BAND = 16
FIT_CODE = 32
FINE_KNOTS = (0, 10, 21, 32, 42, 53, 63)


def ring_law(parameters, band, code, knots=FINE_KNOTS):
    """Period from the bank's binary weights and the fine shortening at the knots (zero at code 0).

    node is the period of a stage whose delay is linear in its load. A square term in the bank and
    an inverse term in node bend it, and both move with the fine shortening. The inverse term is
    what bends the top bands, where node is a quarter of band 0's: without it the law missed the
    bands between its points by 0.7% at code 0 and 2.3% at code 63 (tuning reads at tt)."""
    base, weights = parameters[0], parameters[1:6]
    square, inverse, square_fine, inverse_fine = parameters[6:10]
    band = np.asarray(band)
    bank = sum(weights[k] * ((band >> k) & 1) for k in range(5))
    fine = np.interp(code, knots, np.concatenate([[0.0], parameters[10:]]))
    share = fine / base
    node = base - fine - bank
    return (node + (square + square_fine * share) * bank ** 2 / base
            + (inverse + inverse_fine * share) * base ** 2 / node)
