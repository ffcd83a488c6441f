#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <deque>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <map>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vtb_logic.h"
#include "verilated.h"

// REGISTERS
enum { CTRL = 0, TARGET = 1, GAIN = 2, STATUS = 3, CODES = 4, FRACTION = 5, POINT_N = 5, POINT_FINE = 6, POINT_BAND = 7 };
enum { ENABLE = 1, START = 2, STORE = 4, GO = 8, HOLD_SHORT = 64, PRESET = 128 };
enum { IDLE = 0, BAND_SEARCH = 2, FINE_SHORT = 6, FINE_LONG = 7, LOCKED = 8, FAIL = 9 };

constexpr int PIPE = 3;  // ref edges from a sample to the phase the sequencer reads

// The counters see div_clk this many ring cycles late (divider buffer, clock tree and
// clock-to-output). Under 2 the phase rule holds, and reading a counter in the wrong
// steps then gives counts off by 8.
constexpr double DIV_DELAY = 1.5;
constexpr int JOHNSON[8] = {0x0, 0x1, 0x3, 0x7, 0xf, 0xe, 0xc, 0x8};

// CHECK RECORD
struct Tally {
    int passed = 0;
    int failed = 0;
    std::map<std::string, int> misses;

    void check(bool ok, const std::string& name, const char* detail = "") {
        if (ok) {
            ++passed;
            return;
        }
        ++failed;
        if (misses[name]++ < 5) std::printf("FAIL %s %s\n", name.c_str(), detail);
    }
};

Tally tally;

// Ring cycles per reference cycle for band, fine code and reference cycle index
using Rate = std::function<double(int, int, long)>;

// OSCILLATOR MODEL
// Equal capacitance steps make 1/f linear in the band. The fine span is 14% of f with a slope
// that changes by 1.86x across the code range, behind a 10 ns DAC pole. With fixed_fine the
// fine capacitance keeps its value while the node's total falls, so the relative span grows
// with the band's rate and the gain in counts a code with its square.
struct Ring {
    double scale = 1.0;
    double dac = 32.0;
    double droop = 0.0;  // fractional frequency drop
    long droop_from = -1, droop_to = -1;
    bool fixed_fine = false;

    static double band_rate(int band) {
        const double fastest = 22.0, slowest = 5.8;
        const double step = (1.0 / slowest - 1.0 / fastest) / 31.0;
        return 1.0 / (1.0 / fastest + step * (31 - band));
    }

    double operator()(int band, int fine, long cycle) {
        dac += (fine - dac) * (1.0 - std::exp(-4.0 / 10.0));
        const double x = dac / 63.0;
        const double span = fixed_fine ? 0.14 * band_rate(band) / 11.0 : 0.14;
        double rate = scale * band_rate(band) * (1.0 + span * x * (0.7 + 0.3 * x));
        if (cycle >= droop_from && cycle < droop_to) rate *= 1.0 - droop;
        return rate;
    }
};

// BENCH
class Bench {
  public:
    Bench(Rate rate, double start_phase) : rate_(std::move(rate)) {
        context_ = std::make_unique<VerilatedContext>();
        top_ = std::make_unique<Vtb_logic>(context_.get());
        whole_ = static_cast<int64_t>(std::floor(start_phase));
        fraction_ = start_phase - static_cast<double>(whole_);
        top_->rst_n = 0;
        top_->ref_clk = 0;
        top_->div_clk = (whole_ & 7) >= 4;
        top_->state = JOHNSON[whole_ & 7];
        top_->reg_we = 0;
        top_->eval();
        for (int i = 0; i < 4; ++i) cycle();
        top_->rst_n = 1;
        top_->eval();
        for (int i = 0; i < 3; ++i) cycle();
    }

    // One reference period: rising edge, the sampler's new state just after it, then the
    // delayed div_clk edges in time order with the falling reference edge among them.
    void cycle() {
        const double now = static_cast<double>(cycle_);
        deliver(now);
        top_->ref_clk = 1;
        top_->eval();
        edges_.push_back(whole_);
        phases_.push_back(static_cast<double>(whole_) + fraction_);
        top_->state = forced_state_ >= 0 ? forced_state_ : JOHNSON[whole_ & 7];
        forced_state_ = -1;
        top_->eval();
        check_window();

        const double advance = rate_(top_->band, top_->fine, cycle_);
        for (int64_t m = 1;; ++m) {
            const double need = static_cast<double>(m) - fraction_;
            if (need > advance) break;
            const int step = static_cast<int>((whole_ + m) & 7);
            if (step == 4 || step == 0) pending_.push_back({now + (need + DIV_DELAY) / advance, step == 4});
        }
        deliver(now + 0.5);
        top_->ref_clk = 0;
        top_->eval();
        deliver(now + 1.0);
        const double total = fraction_ + advance;
        const double carry = std::floor(total);
        whole_ += static_cast<int64_t>(carry);
        fraction_ = total - carry;
        ++cycle_;
    }

    void run(long cycles) {
        for (long i = 0; i < cycles; ++i) cycle();
    }

    void write(int address, int data) {
        if (address == TARGET && data >= 128 && data <= 256) target_ = data;
        top_->reg_addr = address;
        top_->reg_wdata = data;
        top_->reg_we = 1;
        cycle();
        top_->reg_we = 0;
    }

    int read(int address) {
        top_->reg_addr = address;
        top_->eval();
        return top_->reg_rdata;
    }

    // Reference edges of the first lock after now, or -1
    long run_until_lock(long limit) {
        for (long i = 0; i < limit; ++i) {
            cycle();
            if (top_->lock) return cycle_;
            if (top_->cal_fail) return -1;
        }
        return -1;
    }

    // Ring cycles between reference edges a and b
    int64_t true_count(long a, long b) const { return edges_[b] - edges_[a]; }

    // Exact ring phase advance between reference edges a and b
    double true_cycles(long a, long b) const { return phases_[b] - phases_[a]; }

    void force_state(int code) { forced_state_ = code; }
    void pause_checks(long cycles) { quiet_until_ = cycle_ + cycles; }

    Vtb_logic& top() { return *top_; }
    long now() const { return cycle_; }
    int windows_short = 0, windows_long = 0;
    std::string name;

  private:
    struct DivEdge {
        double time;
        bool high;
    };

    void deliver(double until) {
        while (!pending_.empty() && pending_.front().time < until) {
            top_->div_clk = pending_.front().high;
            top_->eval();
            pending_.pop_front();
        }
    }

    void check_window() {
        if (!top_->window_done) return;
        const int length = top_->window_long ? 16 : 4;
        const long end = cycle_ - PIPE, begin = end - length;
        if (begin < 0 || cycle_ < quiet_until_) return;
        const int64_t expected = true_count(begin, end);
        char detail[160];
        std::snprintf(detail, sizeof detail, "%s: window of %d ending at edge %ld counted %d, ring made %lld",
                      name.c_str(), length, end, top_->window_count, static_cast<long long>(expected));
        tally.check(top_->window_count == (expected & 1023), "window_count", detail);
        const char* trace = std::getenv("PCL_TRACE");
        if (trace && name.find(trace) != std::string::npos)
            std::printf("trace %s: edge %ld state %d band %d fine %d window %d count %d error %d lock %d\n",
                        name.c_str(), cycle_, top_->seq_state, top_->band, top_->fine, length,
                        top_->window_count, 16 * top_->window_count - length * target_, top_->lock);
        (length == 16 ? windows_long : windows_short)++;
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vtb_logic> top_;
    Rate rate_;
    int64_t whole_ = 0;
    double fraction_ = 0.0;
    long cycle_ = 0;
    long quiet_until_ = 0;
    int forced_state_ = -1;
    int target_ = 192;
    std::vector<int64_t> edges_;
    std::vector<double> phases_;
    std::deque<DivEdge> pending_;
};

std::mt19937_64 random_source(20240611);

double start_phase() {
    std::uniform_real_distribution<double> spread(0.0, 1024.0);
    return spread(random_source);
}

std::string label(const char* what, int n16, double offset, int seed) {
    char text[96];
    std::snprintf(text, sizeof text, "%s N16=%d offset=%+.1e seed=%d", what, n16, offset, seed);
    return text;
}

// WINDOW COUNTS AT FIXED FREQUENCY
// The ring ignores the codes. A gain word of 1 keeps the integrator near its start, so the
// sequencer walks through band search, gain step, both windows and lock.
void count_case(int n16, double offset, int seed) {
    const double rate = n16 / 16.0 * (1.0 + offset);
    Bench bench([rate](int, int, long) { return rate; }, start_phase());
    bench.name = label("count", n16, offset, seed);
    bench.write(TARGET, n16);
    bench.write(GAIN, 1);
    bench.write(CTRL, ENABLE | START);
    bench.run(700);
    bench.write(CODES, (40 << 8) | 17);
    bench.write(CTRL, ENABLE | PRESET | HOLD_SHORT);
    bench.run(300);
    char detail[160];
    std::snprintf(detail, sizeof detail, "%s: %d short and %d long windows", bench.name.c_str(),
                  bench.windows_short, bench.windows_long);
    tally.check(bench.windows_short >= 80 && bench.windows_long >= 20, "window_coverage", detail);
}

// COLD START AROUND THE MODEL
struct ColdResult {
    long lock_cycle;
    double error_pct;
};

void check_frequency(Bench& bench, int n16, long from, long cycles, double limit_pct, const char* check) {
    const double mean = bench.true_cycles(from, from + cycles) / cycles;
    const double error_pct = 100.0 * (mean / (n16 / 16.0) - 1.0);
    char detail[160];
    std::snprintf(detail, sizeof detail, "%s: mean %.4f over %ld cycles, %+.3f%%", bench.name.c_str(), mean, cycles,
                  error_pct);
    tally.check(std::fabs(error_pct) <= limit_pct, check, detail);
}

long cold_start(Bench& bench, int n16) {
    bench.write(TARGET, n16);
    bench.write(CTRL, ENABLE | START);
    const long begin = bench.now();
    const long locked = bench.run_until_lock(375);
    char detail[160];
    std::snprintf(detail, sizeof detail, "%s: lock at %ld cycles after start, band %d fine %d state %d",
                  bench.name.c_str(), locked < 0 ? -1 : locked - begin, bench.top().band, bench.top().fine,
                  bench.top().seq_state);
    tally.check(locked > 0, "cold_start_lock", detail);
    if (locked > 0) std::printf("lock %s after %ld cycles (band %d fine %d)\n", bench.name.c_str(), locked - begin,
                                bench.top().band, bench.top().fine);
    return locked;
}

void lock_case(int n16, double scale, int seed) {
    Ring ring;
    ring.scale = scale;
    Bench bench(std::ref(ring), start_phase());
    char what[32];
    std::snprintf(what, sizeof what, "cold scale=%.2f", scale);
    bench.name = label(what, n16, 0.0, seed);
    const long locked = cold_start(bench, n16);
    if (locked < 0) return;
    bench.run(600);
    check_frequency(bench, n16, locked, 250, 0.3, "freq_error_after_lock");
    tally.check(bench.top().lock && !bench.top().lol && !bench.top().cal_fail, "lock_held", bench.name.c_str());
}

// A droop of 3% during the first 16-cycle band trial
void droop_case(int n16, int seed) {
    Ring ring;
    Bench bench(std::ref(ring), start_phase());
    bench.name = label("droop in trial", n16, 0.0, seed);
    ring.droop = 0.03;
    ring.droop_from = bench.now() + 2 + 16 + 3 * 9;
    ring.droop_to = ring.droop_from + 10;
    const long locked = cold_start(bench, n16);
    if (locked < 0) return;
    bench.run(260);
    check_frequency(bench, n16, locked, 250, 0.3, "freq_error_after_lock");
}

// UNREACHABLE TARGET
void fail_case(int n16, double scale) {
    Ring ring;
    ring.scale = scale;
    Bench bench(std::ref(ring), start_phase());
    bench.name = label(scale < 1 ? "fail slow ring" : "fail fast ring", n16, 0.0, 0);
    bench.write(TARGET, n16);
    bench.write(CTRL, ENABLE | START);
    bool locked = false;
    for (int i = 0; i < 800 && !bench.top().cal_fail; ++i) {
        bench.cycle();
        locked |= bench.top().lock;
    }
    const int status = bench.read(STATUS);
    char detail[160];
    std::snprintf(detail, sizeof detail, "%s: cal_fail %d lock %d band %d fine %d status %04x", bench.name.c_str(),
                  bench.top().cal_fail, locked, bench.top().band, bench.top().fine, status);
    const int rail_band = scale < 1 ? 31 : 0, rail_fine = scale < 1 ? 63 : 0;
    tally.check(bench.top().cal_fail && !locked && (status & 4) && ((status >> 5) & 15) == FAIL, "cal_fail_set", detail);
    tally.check(bench.top().band == rail_band && bench.top().fine == rail_fine, "cal_fail_codes", detail);
}

// LOSS OF LOCK
// A lasting 5% drop in lock at N = 16 gives about 12 cycles a long window, which the slow loop
// can't remove in four windows. lol must set and stay set, with no new calibration.
void lol_case() {
    Ring ring;
    Bench bench(std::ref(ring), start_phase());
    bench.name = label("lol", 256, 0.0, 0);
    const long locked = cold_start(bench, 256);
    if (locked < 0) return;
    bench.run(100);
    ring.droop = 0.05;
    ring.droop_from = bench.now();
    ring.droop_to = bench.now() + 100000;
    bool lol = false, recalibrated = false;
    for (int i = 0; i < 200; ++i) {
        bench.cycle();
        lol |= bench.top().lol;
        recalibrated |= bench.top().seq_state < FINE_SHORT;
    }
    char detail[160];
    std::snprintf(detail, sizeof detail, "%s: lol %d now %d, lock %d, recalibrated %d", bench.name.c_str(), lol,
                  bench.top().lol, bench.top().lock, recalibrated);
    tally.check(lol && bench.top().lol && !bench.top().lock && !recalibrated, "lol_sticky", detail);
    bench.run(600);
    tally.check(bench.top().lol && !recalibrated && !bench.top().cal_fail, "lol_no_recalibration", detail);
}

// FINE RAIL AFTER LOCK
// A cold start at N = 8 leaves fine between about 32 and 47, because a trial keeps its bit
// when the count at fine 32 is at or below target and a band step there is only 3% against a
// 14% fine span. A lasting 2.5% droop (vtile from 0.70 to 0.665 V) from such a lock ends near fine 53
// without touching a rail, so a preset start first moves the loop one band down (slow-down)
// or two bands up (speed-up), where the target sits near the rail it is pushed towards.
void rail_case(double droop, int preset_offset, int seed) {
    Ring ring;
    Bench bench(std::ref(ring), start_phase());
    bench.name = label(droop > 0 ? "rail slow-down" : "rail speed-up", 128, 0.0, seed);
    if (cold_start(bench, 128) < 0) return;
    bench.run(100);
    const int searched = bench.top().band;
    std::printf("%s: cold start held band %d fine %d\n", bench.name.c_str(), searched, bench.top().fine);

    // Lock in the neighbouring band
    const int start_band = searched + preset_offset;
    bench.write(CODES, (32 << 8) | start_band);
    bench.write(CTRL, ENABLE | PRESET);
    const long begin = bench.now();
    const long locked = bench.run_until_lock(1000);
    char detail[200];
    std::snprintf(detail, sizeof detail, "%s: preset lock at %ld cycles, band %d fine %d", bench.name.c_str(),
                  locked < 0 ? -1 : locked - begin, bench.top().band, bench.top().fine);
    tally.check(locked > 0 && bench.top().band == start_band, "rail_preset_lock", detail);
    if (locked < 0) return;
    bench.run(200);
    const int held = bench.top().fine;

    // Lasting droop
    ring.droop = droop;
    ring.droop_from = bench.now();
    ring.droop_to = bench.now() + 1000000;
    int band = start_band, steps = 0;
    long stepped = -1, recovered = -1;
    for (int i = 0; i < 2000; ++i) {
        bench.cycle();
        if (bench.top().band != band) {
            band = bench.top().band;
            ++steps;
            stepped = i;
            recovered = -1;
        }
        const long end = bench.now() - 1;
        const double mean = bench.true_cycles(end - 64, end) / 64.0;
        if (stepped >= 0 && recovered < 0 && std::fabs(mean / 8.0 - 1.0) <= 0.003) recovered = i;
    }
    std::printf("%s: fine %d before droop, band step at %ld cycles, within 0.3%% at %ld, now band %d fine %d\n",
                bench.name.c_str(), held, stepped, recovered, bench.top().band, bench.top().fine);
    const int expected = start_band + (droop > 0 ? 1 : -1);
    std::snprintf(detail, sizeof detail, "%s: band %d to %d in %d steps, expected %d, lock %d lol %d",
                  bench.name.c_str(), start_band, band, steps, expected, bench.top().lock, bench.top().lol);
    tally.check(steps == 1 && band == expected, "rail_band_step", detail);
    tally.check(bench.top().lock && !bench.top().lol && !bench.top().cal_fail, "rail_lock_held", detail);
    check_frequency(bench, 128, bench.now() - 65, 64, 0.3, "rail_freq_recovered");
}

// A ring this slow needs band 31 at N = 8 with fine near 55, so the slow-down has no band left.
void rail_top_case() {
    Ring ring;
    ring.scale = 0.325;
    Bench bench(std::ref(ring), start_phase());
    bench.name = label("rail at band 31", 128, 0.0, 0);
    if (cold_start(bench, 128) < 0) return;
    bench.run(200);
    const int held = bench.top().fine;
    tally.check(bench.top().band == 31, "rail_top_band", bench.name.c_str());

    ring.droop = 0.025;
    ring.droop_from = bench.now();
    ring.droop_to = bench.now() + 1000000;
    bool recalibrated = false;
    long flagged = -1;
    for (int i = 0; i < 2000 && flagged < 0; ++i) {
        bench.cycle();
        recalibrated |= bench.top().seq_state < FINE_SHORT;
        if (bench.top().lol) flagged = i;
    }
    bench.run(200);
    char detail[200];
    std::snprintf(detail, sizeof detail, "%s: fine %d before droop, lol at %ld cycles, band %d fine %d lock %d cal_fail %d",
                  bench.name.c_str(), held, flagged, bench.top().band, bench.top().fine, bench.top().lock,
                  bench.top().cal_fail);
    std::printf("%s\n", detail);
    tally.check(flagged >= 0 && bench.top().lol && !bench.top().lock, "rail_top_lol", detail);
    tally.check(bench.top().band == 31 && bench.top().fine == 63 && !bench.top().cal_fail && !recalibrated,
                "rail_top_held", detail);
}

// GAIN RESTORED ON RELOCK
// With a span fixed relative to f the two points' gain words differ by only about 1.9x, so the
// ring keeps its fine capacitance fixed here. A relock must bring back its own point's word.
void relock_gain_case() {
    Ring ring;
    ring.fixed_fine = true;
    Bench bench(std::ref(ring), start_phase());
    const int targets[2] = {256, 128};
    int measured[2] = {0, 0};
    for (int point = 0; point < 2; ++point) {
        bench.name = label("gain store", targets[point], 0.0, point);
        if (cold_start(bench, targets[point]) < 0) return;
        bench.run(40);
        measured[point] = bench.top().seq_gain;
        bench.write(CTRL, ENABLE | STORE | (point << 4));
        bench.run(2);
        char detail[160];
        std::snprintf(detail, sizeof detail, "%s: gain %d, stored %d", bench.name.c_str(), measured[point],
                      bench.read(POINT_BAND) & 1023);
        tally.check((bench.read(POINT_BAND) & 1023) == measured[point], "gain_stored", detail);
    }
    char detail[200];
    std::snprintf(detail, sizeof detail, "gain words %d at N16=%d and %d at N16=%d", measured[0], targets[0],
                  measured[1], targets[1]);
    std::printf("%s\n", detail);
    tally.check(std::max(measured[0], measured[1]) >= 2 * std::min(measured[0], measured[1]), "gain_spread", detail);

    for (int point : {0, 1, 0}) {
        bench.name = label("gain relock", targets[point], 0.0, point);
        bench.write(CTRL, ENABLE | GO | (point << 4));
        bench.run(2);
        const int loaded = bench.top().seq_gain;
        const long begin = bench.now();
        const long locked = bench.run_until_lock(400);
        std::snprintf(detail, sizeof detail, "%s: gain %d after go, %d at lock %ld cycles later, stored %d",
                      bench.name.c_str(), loaded, bench.top().seq_gain, locked < 0 ? -1 : locked - begin,
                      measured[point]);
        tally.check(locked > 0, "relock_gain_lock", detail);
        tally.check(loaded == measured[point] && bench.top().seq_gain == measured[point], "relock_gain", detail);
        bench.run(20);
    }
}

// STORED POINTS
void points_case() {
    Ring ring;
    Bench bench(std::ref(ring), start_phase());
    bench.name = "points";
    const int targets[4] = {144, 247, 192, 128};
    for (int point = 0; point < 4; ++point) {
        bench.name = label("store", targets[point], 0.0, point);
        if (cold_start(bench, targets[point]) < 0) return;
        bench.run(40);
        bench.write(CTRL, ENABLE | STORE | (point << 4));
        bench.run(2);
        const int word = bench.read(POINT_N);
        tally.check((word & 0x8000) && (word & 0x1ff) == targets[point], "point_stored", bench.name.c_str());
    }
    const int order[5] = {0, 1, 3, 2, 0};
    for (int point : order) {
        bench.name = label("relock", targets[point], 0.0, point);
        bench.write(CTRL, ENABLE | GO | (point << 4));
        const long begin = bench.now();
        bench.run(100 - 16);
        check_frequency(bench, targets[point], bench.now() - 17, 16, 0.5, "relock_400ns");
        tally.check(bench.read(TARGET) == targets[point], "relock_target", bench.name.c_str());
        const long locked = bench.run_until_lock(300);
        char detail[160];
        std::snprintf(detail, sizeof detail, "%s: lock %ld cycles after go", bench.name.c_str(),
                      locked < 0 ? -1 : locked - begin);
        tally.check(locked > 0, "relock_lock", detail);
        bench.run(20);
    }

    // An empty point runs the full calibration at the present target
    Bench empty(std::ref(ring), start_phase());
    empty.name = "empty point";
    empty.write(TARGET, 200);
    empty.write(CTRL, ENABLE | GO | (2 << 4));
    empty.run(4);
    tally.check(empty.top().seq_state >= 1 && empty.top().seq_state <= BAND_SEARCH, "empty_point_calibrates",
                empty.name.c_str());
    const long locked = empty.run_until_lock(400);
    tally.check(locked > 0, "empty_point_lock", empty.name.c_str());
}

// REGISTERS AND ILLEGAL CODES
void register_case() {
    Ring ring;
    Bench bench(std::ref(ring), start_phase());
    bench.name = "registers";
    bench.write(TARGET, 200);
    tally.check(bench.read(TARGET) == 200 && !(bench.read(STATUS) & 8), "target_accepted", "200");
    for (int refused : {127, 257, 300, 0}) {
        bench.write(TARGET, refused);
        char detail[64];
        std::snprintf(detail, sizeof detail, "%d", refused);
        tally.check(bench.read(TARGET) == 200 && (bench.read(STATUS) & 8), "target_refused", detail);
    }
    bench.write(TARGET, 256);
    tally.check(bench.read(TARGET) == 256 && !(bench.read(STATUS) & 8), "target_accepted", "256");
    bench.write(TARGET, 128);
    tally.check(bench.read(TARGET) == 128 && !(bench.read(STATUS) & 8), "target_accepted", "128");

    // Preset codes with a fraction
    bench.write(GAIN, 77);
    bench.write(CODES, (45 << 8) | 21);
    bench.write(FRACTION, 0x80);
    bench.write(CTRL, ENABLE | PRESET | HOLD_SHORT);
    bench.run(2);
    const int codes = bench.read(CODES);
    char detail[96];
    std::snprintf(detail, sizeof detail, "CODES %04x state %d", codes, bench.top().seq_state);
    tally.check((codes & 31) == 21 && ((codes >> 8) & 63) == 45 && bench.top().seq_state == FINE_SHORT, "preset_start",
                detail);
    tally.check(bench.read(GAIN) == 77 && bench.read(CTRL) == (ENABLE | HOLD_SHORT), "register_readback", "");

    // Illegal sampled codes are counted and decoded to a neighbour
    const int before = bench.read(STATUS) >> 9;
    bench.pause_checks(40);
    for (int code : {0x2, 0x5, 0x9}) {
        bench.force_state(code);
        bench.cycle();
    }
    bench.run(3);
    const int after = bench.read(STATUS) >> 9;
    std::snprintf(detail, sizeof detail, "illegal count %d to %d", before, after);
    tally.check(after - before == 3, "illegal_counted", detail);
    bench.run(60);
    tally.check(bench.windows_short > 0, "windows_after_illegal", "");

    bench.write(CTRL, 0);
    bench.run(2);
    tally.check(bench.top().seq_state == IDLE && !bench.top().lock, "disable_idles", "");
}

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);

    const int counted[3] = {144, 146, 247};  // 9, 9 1/8, 15 7/16
    const double offsets[3] = {0.0, 2.5e-4, -3.5e-4};
    for (int n16 : counted)
        for (double offset : offsets)
            for (int seed = 0; seed < 4; ++seed) count_case(n16, offset, seed);

    const int targets[] = {144, 146, 247, 128, 135, 147, 151, 256};
    for (int n16 : targets)
        for (int seed = 0; seed < 3; ++seed) lock_case(n16, 1.0, seed);
    for (double scale : {0.75, 1.35})
        for (int n16 : {128, 146, 247, 256}) lock_case(n16, scale, 0);
    for (double scale : {0.75, 1.0, 1.35})
        for (int n16 = 128; n16 <= 256; ++n16) lock_case(n16, scale, 9);
    for (int n16 : {146, 247}) droop_case(n16, 0);

    fail_case(247, 0.5);
    fail_case(128, 2.2);
    lol_case();
    rail_case(0.025, -1, 0);
    rail_case(-0.025, 2, 1);
    rail_top_case();
    points_case();
    relock_gain_case();
    register_case();

    for (const auto& [name, count] : tally.misses) std::printf("miss %s: %d\n", name.c_str(), count);
    std::printf("%d passed, %d failed\n", tally.passed, tally.failed);
    return tally.failed == 0 ? 0 : 1;
}
