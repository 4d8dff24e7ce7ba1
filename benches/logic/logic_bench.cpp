// plumsa logic bench
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "loop_model.h"
#include "registers.h"

namespace {

struct Case {
    std::string name, kind, map;
    std::map<std::string, std::string> args;
    std::string line;
};

struct Check {
    std::vector<std::string> why;
    void expect(bool ok, const std::string& text) {
        if (!ok) why.push_back(text);
    }
    bool ok() const { return why.empty(); }
};

std::string fmt(const char* f, double a) {
    char buf[64];
    snprintf(buf, sizeof buf, f, a);
    return buf;
}

struct Bench {
    std::string cases_dir;
    std::map<std::string, BandMap> maps;
    std::map<std::string, std::string> misses;   // name -> reason
    int failures = 0, listed = 0, passed = 0, stale = 0;

    const BandMap& map(const std::string& name) {
        auto it = maps.find(name);
        if (it != maps.end()) return it->second;
        BandMap m;
        std::string error;
        if (!m.load(cases_dir + "/bandmap_" + name + ".csv", error)) {
            fprintf(stderr, "logic bench: %s\n", error.c_str());
            exit(2);
        }
        return maps[name] = m;
    }

    void report(const std::string& name, const Check& c, const std::string& summary) {
        auto miss = misses.find(name);
        std::string reasons;
        for (auto& w : c.why) reasons += (reasons.empty() ? "" : "; ") + w;
        if (c.ok()) {
            passed++;
            if (miss != misses.end()) {
                stale++;
                printf("pass  %-28s %s (listed as a miss: remove it from misses.txt)\n", name.c_str(),
                       summary.c_str());
            } else {
                printf("pass  %-28s %s\n", name.c_str(), summary.c_str());
            }
        } else if (miss != misses.end()) {
            listed++;
            printf("miss  %-28s %s | %s (listed: %s)\n", name.c_str(), summary.c_str(), reasons.c_str(),
                   miss->second.c_str());
        } else {
            failures++;
            printf("FAIL  %-28s %s | %s\n", name.c_str(), summary.c_str(), reasons.c_str());
        }
        fflush(stdout);
    }
};

double arg(const Case& c, const std::string& key, double fallback) {
    auto it = c.args.find(key);
    if (it == c.args.end()) return fallback;
    return std::stod(it->second);
}

std::string sarg(const Case& c, const std::string& key, const std::string& fallback) {
    auto it = c.args.find(key);
    return it == c.args.end() ? fallback : it->second;
}

// Expected band for target f (GHz): of the two bands around f at mid-supply the nearer one, or
// either when their distances differ by less than the search's count error (one FB count in
// each band's 64-cycle test). Returns false when no band reaches f within the control window.
struct BandRule {
    int nearer = -1, other = -1;
    double tie_ghz = 0;
};

BandRule expected_band(const Loop& L, const BandMap& m, double n) {
    BandRule r;
    double f = n * 0.1;
    double scale = L.freq_scale * L.drift;
    auto fm = [&](int b) { return m.at(b, m.vmid) * scale; };
    int nint = std::min(10, int(std::floor(n + 1e-9)));
    r.tie_ghz = 2 * 0.1 * nint / 64.0;
    if (f <= fm(0)) {
        r.nearer = 0;
        return r;
    }
    if (f >= fm(31)) {
        r.nearer = 31;
        return r;
    }
    int b = 0;
    while (b < 30 && fm(b + 1) < f) b++;
    double below = f - fm(b), above = fm(b + 1) - f;
    r.nearer = below <= above ? b : b + 1;
    if (std::fabs(below - above) < r.tie_ghz) r.other = below <= above ? b + 1 : b;
    return r;
}

bool reaches(const Loop& L, const BandMap& m, int b, double n) {
    double f = n * 0.1, scale = L.freq_scale * L.drift;
    double mid_f = m.at(b, m.vmid);
    auto at = [&](double v) { return scale * (mid_f + L.gain_scale * (m.at(b, v) - mid_f)); };
    return at(m.vlo) <= f && f <= at(m.vhi);
}

uint32_t ndiv_word(double n) {
    int nint = int(std::floor(n + 1e-9));
    uint32_t frac = uint32_t(std::lround((n - nint) * 65536.0));
    if (frac >= 65536) {
        frac = 0;
        nint++;
    }
    return reg::ndiv(nint, frac);
}

// Acquisition record of one run: lock rises, closings and the code at each closing
struct Track {
    double n = 10.0;
    double released = 0;
    double lock_at = NEVER;              // first lock rise after the start
    double worst_lock_phase = 0, worst_lock_freq = 0;
    int lock_pump_busy = 0;              // lock rises with UP or DN seen in the 28 cycles before
    long worst_lock_count_error = 0;     // FB count over the 60 cycles before a lock rise, against 60
    int lock_rises = 0, closings = 0, reopens = 0;
    double first_close_at = NEVER, last_close_at = NEVER;
    int icp_at_close = -1, band_at_close = -1;
    int last_pre = -1, last_lock = 0;
};

void track(Loop& L, Track& tr) {
    L.on_output_change = [&tr](Loop& l) {
        if (l.lock && !tr.last_lock) {
            tr.lock_rises++;
            if (l.t >= tr.released) tr.lock_at = std::min(tr.lock_at, l.t);
            // phase of the latest FB edge against the nearest REF edge
            double phase = std::fabs(l.last_fb_rise - l.last_ref_rise);
            phase = std::min(phase, std::fabs(l.ref_period - phase));
            tr.worst_lock_phase = std::max(tr.worst_lock_phase, phase);
            // the detector's own terms, allowing it a few cycles of synchroniser latency
            if (l.pump_history & ((1ull << 28) - 1)) tr.lock_pump_busy++;
            long count_error = std::labs(l.fb_count(60) - 60);
            tr.worst_lock_count_error = std::max(tr.worst_lock_count_error, count_error);
            // mean ring frequency over the last 63 REF cycles, against N (reported)
            double ferr = l.ring_ratio_64() / tr.n - 1;
            if (std::fabs(ferr) > std::fabs(tr.worst_lock_freq)) tr.worst_lock_freq = ferr;
        }
        tr.last_lock = l.lock;
        if ((l.pre & 1) == 0 && tr.last_pre >= 0 && (tr.last_pre & 1)) {
            tr.closings++;
            tr.last_close_at = l.t;
            if (tr.first_close_at == NEVER) {
                tr.first_close_at = l.t;
                tr.icp_at_close = l.icp;
                tr.band_at_close = l.band;
            }
        }
        if ((l.pre & 1) && tr.last_pre == 0) tr.reopens++;
        tr.last_pre = l.pre;
    };
}

// Program N and restart, as software would
void program(Loop& L, Track& tr, double n) {
    L.apb_write(reg::NDIV, ndiv_word(n));
    L.apb_write(reg::CTRL, reg::CTRL_RESET | reg::CTRL_RESTART);
    tr.released = L.t;
    tr.lock_at = NEVER;
}

// From power-up: reset for 200 ns, release; N is programmed when it is not the reset default
void power_up(Loop& L, Track& tr, double n) {
    tr.n = n;
    track(L, tr);
    L.run_for(200);
    L.set_reset(1);
    tr.released = L.t;
    if (std::fabs(n - 10.0) > 1e-9) {
        L.run_for(60);
        program(L, tr, n);
    }
    L.watch_nint = std::min(10, int(std::floor(n + 1e-9)));
    L.reset_monitors();
}

uint32_t status(Loop& L) {
    uint32_t s = 0;
    if (!L.apb_read(reg::STATUS, s)) return 0xffffffff;
    return s;
}

// Poll STATUS.state every 50 ns until it equals state; false if it never does within max_ns
bool wait_state(Loop& L, int state, double max_ns) {
    double end = L.t + max_ns;
    while (L.t < end) {
        uint32_t s = status(L);
        if (s != 0xffffffff && int(reg::status_state(s)) == state) return true;
        L.run_for(50);
    }
    return false;
}

const std::map<std::string, int> STATE_CODES = {
    {"bias", reg::BIAS_WAIT},   {"search", reg::SEARCH},     {"neighbour", reg::NEIGHBOUR},
    {"mid", reg::MID_COUNT},    {"gain", reg::GAIN_COUNT},   {"return", reg::RETURN_TO_MID},
    {"closed", reg::CLOSED},    {"locked", reg::LOCKED},
};

int state_code(const Case& c) {
    std::string s = sarg(c, "state", "");
    auto it = STATE_CODES.find(s);
    if (it == STATE_CODES.end()) {
        fprintf(stderr, "logic bench: cases.txt: unknown state '%s' in '%s'\n", s.c_str(), c.line.c_str());
        exit(2);
    }
    return it->second;
}

// A loop that should be locked on the PLL at N, for two more microseconds
void check_locked(Loop& L, const BandMap& m, Track& tr, Check& c, double lock_limit_ns, bool lost_ref_ok = false) {
    double n = tr.n;
    c.expect(L.lock, "no lock flag");
    c.expect(L.sel && L.ack(), "CLK_OUT not on the PLL");
    BandRule r = expected_band(L, m, n);
    c.expect(L.band == r.nearer || L.band == r.other,
             "band " + std::to_string(L.band) + ", expected " + std::to_string(r.nearer) +
                 (r.other >= 0 ? " or " + std::to_string(r.other) : ""));
    c.expect(reaches(L, m, L.band, n), "band " + std::to_string(L.band) + " does not reach the target");
    if (tr.lock_at < NEVER)
        c.expect(tr.lock_at - tr.released <= lock_limit_ns,
                 fmt("lock flag %.2f us after the start", (tr.lock_at - tr.released) * 1e-3));
    c.expect(tr.worst_lock_phase < 5.0, fmt("phase error %.2f ns at a lock flag", tr.worst_lock_phase));
    c.expect(tr.lock_pump_busy == 0, "lock flag with UP or DN high at a REF falling edge of the last 28");
    c.expect(tr.worst_lock_count_error <= 3, fmt("lock flag with %.0f FB cycles off in the last 60",
                                                 double(tr.worst_lock_count_error)));

    long c0 = L.ckv_rises, r0 = L.ref_rises;
    L.run_for(2000);
    double want = (L.ref_rises - r0) * n;
    c.expect(std::fabs((L.ckv_rises - c0) - want) <= 3,
             fmt("%.0f ring cycles in 2 us against N x 200", double(L.ckv_rises - c0)));
    c.expect(L.lock, "lock flag dropped");
    uint32_t s = status(L);
    c.expect(s != 0xffffffff, "STATUS read failed");
    c.expect(!(s & reg::STATUS_ERROR), "STATUS.error set");
    c.expect(s & reg::STATUS_LOCK, "STATUS.lock clear");
    c.expect(lost_ref_ok || !(s & reg::STATUS_LOST_REF), "STATUS.lost_ref set");
    c.expect(L.p_off_nint == 0, "modulus other than Nint during the search");
}

// Checks of every case: legal moduli, no bus hang, POR, CLK_OUT's longest gap and shortest pulse
void check_common(Loop& L, Check& c, double gap_ns) {
    c.expect(L.p_illegal == 0, "modulus outside 5..12 latched");
    c.expect(L.bus_hangs == 0, "APB transfer without PREADY");
    c.expect(L.por == !L.rst_n, "POR is not ~RST_N");
    double gap = std::max(L.max_clk_gap, L.t - L.last_clk_edge);
    c.expect(gap <= gap_ns, fmt("CLK_OUT without an edge for %.1f ns", gap));
    c.expect(L.min_clk_pulse >= 0.45, fmt("CLK_OUT pulse of %.3f ns", L.min_clk_pulse));
}

// A parked ring: band 0, PRE at mid-supply, frozen; CLK_OUT on a live clock
void check_parked(Loop& L, Check& c, bool on_ring) {
    c.expect(L.band == 0, "parked in band " + std::to_string(L.band));
    c.expect(L.pre == 1, "PRE " + std::to_string(L.pre) + " while parked");
    c.expect(L.frz, "pump not frozen while parked");
    c.expect(!L.lock, "lock flag while parked");
    uint32_t s = status(L);
    c.expect(s != 0xffffffff && !(s & reg::STATUS_LOCK), "STATUS.lock set while parked");
    if (on_ring) c.expect(L.ack(), "CLK_OUT not handed to the parked ring");
    else c.expect(!L.ack(), "CLK_OUT not on REF");
    long e0 = L.clk_edges;
    L.run_for(1000);
    c.expect(L.clk_edges - e0 >= 100, fmt("CLK_OUT has %.0f edges in 1 us", double(L.clk_edges - e0)));
}

// First time at or after t0 that the log shows name=value (or any change of name when value < 0)
double first_event(const Loop& L, double t0, const std::string& name, int value = -1) {
    for (const auto& e : L.log) {
        if (e.t < t0) continue;
        auto eq = e.what.find('=');
        if (e.what.substr(0, eq) != name) continue;
        if (value < 0 || std::stoi(e.what.substr(eq + 1)) == value) return e.t;
    }
    return NEVER;
}

// Value of name just before time t, from the log (fallback when never logged)
int value_before(const Loop& L, double t, const std::string& name, int fallback) {
    int v = fallback;
    for (const auto& e : L.log) {
        if (e.t >= t) break;
        auto eq = e.what.find('=');
        if (e.what.substr(0, eq) == name) v = std::stoi(e.what.substr(eq + 1));
    }
    return v;
}

// Icp code for a gain count difference d: m = round(102 N / (Nint d)) in 1..16, code = m - 1
int icp_code(double n, int nint, int d) {
    if (d <= 0) return 15;
    long m = std::lround(102.0 * n / (nint * d));
    return int(std::clamp(m, 1L, 16L)) - 1;
}

std::string lock_summary(const Loop& L, const Track& tr) {
    char s[160];
    snprintf(s, sizeof s, "band %d, icp %d, lock %.2f us (mean frequency %+.2f%% there)", L.band, L.icp,
             tr.lock_at < NEVER ? (tr.lock_at - tr.released) * 1e-3 : -1.0, 100 * tr.worst_lock_freq);
    return s;
}

}  // namespace

// ---- cases ----------------------------------------------------------------------------------

namespace kinds {

using Fn = void (*)(Bench&, const Case&);

void setup(Loop& L, const Case& c) {
    L.freq_scale = arg(c, "scale", 1.0);
    L.gain_scale = arg(c, "gain", 1.0);
}

// search sweep: every N of the range on one map, each from power-up to two microseconds of lock
void sweep(Bench& b, const Case& c) {
    const BandMap& m = b.map(c.map);
    double from = arg(c, "from", 6.0), to = arg(c, "to", 10.0), step = arg(c, "step", 0.01);
    int points = int(std::lround((to - from) / step));
    for (int k = 0; k <= points; k++) {
        double n = from + k * step;
        char name[64];
        snprintf(name, sizeof name, "%s_%.3f", c.name.c_str(), n);
        Loop L(&m, 1000 + k);
        setup(L, c);
        Track tr;
        power_up(L, tr, n);
        L.run_until([&] { return L.lock && L.ack(); }, 30000);
        Check chk;
        check_locked(L, m, tr, chk, 10000);
        check_common(L, chk, 25);
        b.report(name, chk, lock_summary(L, tr));
    }
}

// one acquisition at N (the modulus is watched through the search, the lock flag at its rise)
void acquire(Bench& b, const Case& c) {
    const BandMap& m = b.map(c.map);
    double n = arg(c, "n", 10.0);
    Loop L(&m, uint64_t(arg(c, "seed", 1)));
    setup(L, c);
    Track tr;
    power_up(L, tr, n);
    L.run_until([&] { return L.lock && L.ack(); }, 30000);
    Check chk;
    check_locked(L, m, tr, chk, 10000);
    check_common(L, chk, 25);
    chk.expect(tr.lock_rises == 1, std::to_string(tr.lock_rises) + " lock rises");
    b.report(c.name, chk, lock_summary(L, tr));
}

// calibration that cannot succeed: error after one new search, ring parked, CLK_OUT on REF
void nocal(Bench& b, const Case& c) {
    const BandMap& m = b.map(c.map);
    double n = arg(c, "n", 10.0);
    Loop L(&m, uint64_t(arg(c, "seed", 1)));
    setup(L, c);
    Track tr;
    power_up(L, tr, n);
    double start = L.t;
    uint32_t s = 0;
    for (int k = 0; k < 80 && !(s & reg::STATUS_ERROR); k++) {
        L.run_for(500);
        s = status(L);
    }
    Check chk;
    chk.expect(s != 0xffffffff && (s & reg::STATUS_ERROR), "no STATUS.error within 40 us");
    double took = L.t - start;
    chk.expect(tr.closings == 2, std::to_string(tr.closings) + " closings, 2 expected (one new search)");
    chk.expect(tr.lock_rises == 0, "lock flag raised");
    chk.expect(L.irq, "no interrupt");
    check_parked(L, chk, false);
    chk.expect(int(reg::status_state(status(L))) == reg::ERROR, "state is not error");
    check_common(L, chk, 25);
    char summary[160];
    snprintf(summary, sizeof summary, "%s %.1f us, band %d, PRE %d, closings %d, lock rises %d (mean frequency %+.2f%%)",
             (s & reg::STATUS_ERROR) ? "error after" : "no error in", took * 1e-3, L.band, L.pre, tr.closings,
             tr.lock_rises, 100 * tr.worst_lock_freq);
    b.report(c.name, chk, summary);
}

// R1: the first closing with FB leading REF by lead ns gives no lost-reference flag
void first_close(Bench& b, const Case& c) {
    const BandMap& m = b.map(c.map);
    double n = arg(c, "n", 10.0), lead = arg(c, "lead", 5.0);
    Loop L(&m, uint64_t(arg(c, "seed", 1)));
    setup(L, c);
    Track tr;
    power_up(L, tr, n);
    Check chk;
    bool closed = L.run_until([&] { return tr.closings > 0; }, 20000);
    chk.expect(closed, "the loop never closed");
    if (closed) L.shift_divider_to(L.next_ref_rise() - lead);
    double at = L.t;
    L.run_until([&] { return L.lock && L.ack(); }, 20000);
    chk.expect(first_event(L, at + 0.01, "frz", 1) == NEVER || first_event(L, at + 0.01, "frz", 1) > tr.lock_at,
               "pump frozen after the closing");
    check_locked(L, m, tr, chk, 12000);
    check_common(L, chk, 25);
    uint32_t s = status(L);
    chk.expect(!(s & reg::STATUS_LOST_NOW), "lost-reference flag");
    b.report(c.name, chk, lock_summary(L, tr) + fmt(", FB %.1f ns ahead at closing", lead));
}

// REF lost in a state (and optionally back after `back` ns): flag, freeze, parking, hand-over,
// and on REF's return CLK_OUT to REF before any band change or PRE release, then relock
void ref_loss(Bench& b, const Case& c) {
    const BandMap& m = b.map(c.map);
    double n = arg(c, "n", 10.0), after = arg(c, "after", 100), back = arg(c, "back", -1);
    int level = int(arg(c, "level", 0));
    double gap_limit = arg(c, "gap", 1000);
    Loop L(&m, uint64_t(arg(c, "seed", 1)));
    setup(L, c);
    Track tr;
    power_up(L, tr, n);
    Check chk;
    std::string via = sarg(c, "via", "");
    if (via == "drift") {
        // lock, then drift until the logic leaves for a new search
        L.run_until([&] { return L.lock && L.ack(); }, 30000);
        L.drift_per_us = arg(c, "drift", -0.02);
        bool left = L.run_until([&] { return !L.sel && L.frz; }, 30000);
        chk.expect(left, "drift never started a new search");
        L.drift_per_us = 0;
    }
    bool reached = wait_state(L, state_code(c), 30000);
    chk.expect(reached, "state " + sarg(c, "state", "") + " never reached");
    L.run_for(after);
    bool was_on_ring = L.ack();
    double missing = L.next_ref_rise();   // the first rising edge that will not come
    L.stop_ref(level);
    L.run_until([&] { return L.ref == level && !L.ref_running; }, 20);
    L.reset_monitors();

    // flag and freeze within four periods of the last edge
    double last = missing - L.ref_period;
    L.run_until([&] { return L.frz == 1 && L.irq; }, 200);
    double frz_at = first_event(L, last, "frz", 1);
    if (value_before(L, last, "frz", 1) == 1 && frz_at == NEVER) frz_at = last;
    chk.expect(frz_at - last <= 4 * L.ref_period, fmt("pump frozen %.1f ns after the last REF edge", frz_at - last));
    chk.expect(L.irq, "no interrupt");

    // parking and hand-over to the ring
    L.run_for(3000);
    uint32_t s = status(L);
    chk.expect(s & reg::STATUS_LOST_REF, "STATUS.lost_ref clear");
    chk.expect(s & reg::STATUS_LOST_NOW, "lost-reference flag clear");
    double ack_at = first_event(L, last, "ack", 1);
    if (!was_on_ring) {
        chk.expect(ack_at < NEVER, "CLK_OUT never handed to the ring");
        if (ack_at < NEVER) {
            chk.expect(value_before(L, ack_at, "band", L.band) == 0, "handed over before band 0");
            chk.expect(value_before(L, ack_at, "pre", L.pre) == 1, "handed over before PRE at mid");
            double band0 = std::max(first_event(L, last, "band", 0), last);
            chk.expect(ack_at - band0 >= 50, fmt("handed over %.0f ns after band 0", ack_at - band0));
        }
    }
    check_parked(L, chk, true);
    chk.expect(L.freq_ghz() <= 1.0, fmt("parked ring at %.3f GHz", L.freq_ghz()));
    check_common(L, chk, gap_limit);
    std::string summary = fmt("frozen after %.1f ns", frz_at - last) +
                          fmt(", CLK_OUT dead for %.0f ns", std::max(L.max_clk_gap, 0.0));

    if (back >= 0) {
        L.run_for(std::max(0.0, back - 4000));
        double t_back = L.t;
        L.start_ref(1.0);
        L.reset_monitors();
        tr.released = t_back;
        tr.lock_at = NEVER;
        L.run_until([&] { return L.lock && L.ack() && L.t > t_back + 100; }, 30000);
        double to_ref = first_event(L, t_back, "ack", 0);
        double band_moves = NEVER, pre_moves = NEVER;
        for (const auto& e : L.log) {
            if (e.t < t_back) continue;
            if (e.what.rfind("band=", 0) == 0 && e.what != "band=0") band_moves = std::min(band_moves, e.t);
            if (e.what.rfind("pre=", 0) == 0 && e.what != "pre=1") pre_moves = std::min(pre_moves, e.t);
        }
        chk.expect(to_ref < NEVER, "CLK_OUT never back on REF");
        chk.expect(band_moves > to_ref, "band changed before CLK_OUT was back on REF");
        chk.expect(pre_moves > to_ref, "PRE released before CLK_OUT was back on REF");
        check_locked(L, m, tr, chk, 20000, true);
        check_common(L, chk, 40);
        summary += fmt(", back on REF after %.0f ns", to_ref - t_back) + ", " + lock_summary(L, tr);
    }
    b.report(c.name, chk, summary);
}

// DR7: drift while locked; VHI/VLO for 1 us leaves for a new search, relocks and hands back
void drift(Bench& b, const Case& c) {
    const BandMap& m = b.map(c.map);
    double n = arg(c, "n", 10.0), rate = arg(c, "drift", -0.02), blip = arg(c, "blip", -1);
    Loop L(&m, uint64_t(arg(c, "seed", 1)));
    setup(L, c);
    Track tr;
    power_up(L, tr, n);
    Check chk;
    chk.expect(L.run_until([&] { return L.lock && L.ack(); }, 30000), "no first lock");
    L.drift_per_us = rate;
    bool flagged = L.run_until([&] { return L.vhi || L.vlo; }, 40000);
    chk.expect(flagged, "VCTRL never reached the comparators");
    double flag_at = L.t;
    if (blip >= 0) {
        // an excursion shorter than 1 us: drift back, and nothing may happen
        L.run_for(blip);
        L.drift_per_us = -rate;
        L.run_until([&] { return !L.vhi && !L.vlo; }, 5000);
        double high_for = L.t - flag_at;
        L.drift_per_us = 0;
        L.run_for(3000);
        chk.expect(high_for < 950, fmt("excursion lasted %.0f ns", high_for));
        chk.expect(first_event(L, flag_at, "frz", 1) == NEVER, "pump frozen after a short excursion");
        chk.expect(L.lock && L.ack(), "lock or hand-over lost after a short excursion");
        check_common(L, chk, 25);
        b.report(c.name, chk, fmt("comparator high for %.0f ns, no new search", high_for));
        return;
    }
    bool left = L.run_until([&] { return L.frz == 1; }, 5000);
    chk.expect(left, "no freeze within 5 us of the comparator");
    // the logic samples the comparators on REF: the run counts from the first REF edge of the
    // unbroken run of samples that saw them high
    double run_start = L.comparator_run_start;
    double left_after = L.t - run_start;
    chk.expect(left_after >= 990 && left_after <= 1060, fmt("frozen %.0f ns into an unbroken comparator run", left_after));
    L.drift_per_us = 0;
    double t_leave = L.t;
    L.run_until([&] { return !L.ack(); }, 1000);
    double to_ref = L.t;
    double band_moves = NEVER;
    for (const auto& e : L.log)
        if (e.t >= t_leave && e.what.rfind("band=", 0) == 0) band_moves = std::min(band_moves, e.t);
    L.run_until([&] { return L.lock && L.ack(); }, 30000);
    chk.expect(band_moves > to_ref, "band changed while CLK_OUT was on the ring");
    tr.released = t_leave;
    tr.lock_at = first_event(L, t_leave, "lock", 1);
    check_locked(L, m, tr, chk, 12000);
    uint32_t s = status(L);
    chk.expect(s & reg::STATUS_DRIFT, "STATUS.drift clear");
    chk.expect(L.irq, "no interrupt");
    check_common(L, chk, 25);
    b.report(c.name, chk, fmt("frozen %.0f ns into the comparator's run, ", left_after) + lock_summary(L, tr));
}

// DR5: reset pin or CTRL.restart in a state; SEL = REF first, then a new acquisition
void restart(Bench& b, const Case& c) {
    const BandMap& m = b.map(c.map);
    double n = arg(c, "n", 10.0);
    std::string how = sarg(c, "how", "restart");
    Loop L(&m, uint64_t(arg(c, "seed", 1)));
    setup(L, c);
    Track tr;
    power_up(L, tr, n);
    Check chk;
    chk.expect(wait_state(L, state_code(c), 30000), "state " + sarg(c, "state", "") + " never reached");
    L.run_for(arg(c, "after", 100));
    bool on_ring = L.ack();
    double t0 = L.t;
    if (how == "pin") {
        L.set_reset(0);
        L.run_for(arg(c, "hold", 200));
        L.set_reset(1);
        tr.released = L.t;
        tr.lock_at = NEVER;
        if (std::fabs(n - 10.0) > 1e-9) program(L, tr, n);
    } else {
        L.apb_write(reg::CTRL, reg::CTRL_RESET | reg::CTRL_RESTART);
        tr.released = t0;
        tr.lock_at = NEVER;
    }
    L.run_until([&] { return L.lock && L.ack() && L.t > t0 + 1000; }, 30000);
    if (on_ring) {
        double to_ref = first_event(L, t0, "ack", 0);
        double moved = std::min({first_event(L, t0, "band"), first_event(L, t0, "pre"), first_event(L, t0, "frz")});
        chk.expect(to_ref < NEVER, "CLK_OUT never went to REF");
        chk.expect(moved >= to_ref, "band, PRE or FRZ changed before ACK showed REF");
    }
    check_locked(L, m, tr, chk, 12000);
    check_common(L, chk, 25);
    b.report(c.name, chk, std::string(on_ring ? "on the PLL, " : "") + lock_summary(L, tr));
}

// DR8: the ring (so FB) dies in a state; CLK_OUT ends on REF, live
void ring_dead(Bench& b, const Case& c) {
    const BandMap& m = b.map(c.map);
    double n = arg(c, "n", 10.0);
    Loop L(&m, uint64_t(arg(c, "seed", 1)));
    setup(L, c);
    Track tr;
    power_up(L, tr, n);
    Check chk;
    chk.expect(wait_state(L, state_code(c), 30000), "state " + sarg(c, "state", "") + " never reached");
    L.run_for(arg(c, "after", 100));
    L.ring_dead = true;
    L.reset_monitors();
    double t0 = L.t;
    L.run_for(arg(c, "run", 40000));
    double to_ref = first_event(L, t0, "ack", 0);
    chk.expect(!L.ack(), "CLK_OUT left on the dead ring");
    chk.expect(!L.lock, "lock flag with the ring dead");
    long e0 = L.clk_edges;
    L.run_for(1000);
    chk.expect(L.clk_edges - e0 >= 150, "CLK_OUT not on a live REF");
    check_common(L, chk, arg(c, "gap", 1000));
    uint32_t s = status(L);
    chk.expect(s & (reg::STATUS_LOSS_OF_LOCK | reg::STATUS_ERROR), "neither loss of lock nor error in STATUS");
    b.report(c.name, chk, fmt("CLK_OUT dead for %.0f ns", L.max_clk_gap) +
                              (to_ref < NEVER ? fmt(", on REF after %.0f ns", to_ref - t0) : std::string()));
}

// DR4: Icp code over seeds of gate phase against the code from the map's gain, each count within one
void gain(Bench& b, const Case& c) {
    const BandMap& m = b.map(c.map);
    double n = arg(c, "n", 10.0);
    int seeds = int(arg(c, "seeds", 100));
    int nint = std::min(10, int(std::floor(n + 1e-9)));
    int bad = 0, lo = 99, hi = -1;
    std::string first_bad;
    for (int k = 0; k < seeds; k++) {
        Loop L(&m, 5000 + k);
        setup(L, c);
        Track tr;
        power_up(L, tr, n);
        L.run_until([&] { return tr.closings > 0; }, 20000);
        if (tr.closings == 0) {
            bad++;
            if (first_bad.empty()) first_bad = "seed " + std::to_string(k) + " never closed";
            continue;
        }
        int band = tr.band_at_close;
        double df = (m.at(band, m.vmid + 0.4) - m.at(band, m.vmid)) * L.freq_scale * L.gain_scale;
        double d_true = 128 * 10.0 * df / nint;
        auto code = [&](int d) { return icp_code(n, nint, d); };
        std::set<int> allowed;
        for (int d = int(std::ceil(d_true - 2)); d <= int(std::floor(d_true + 2)); d++)
            if (std::fabs(d - d_true) < 2) allowed.insert(code(d));
        int got = tr.icp_at_close;
        lo = std::min(lo, got);
        hi = std::max(hi, got);
        if (!allowed.count(got)) {
            bad++;
            if (first_bad.empty())
                first_bad = "seed " + std::to_string(k) + ": code " + std::to_string(got) +
                            fmt(" against D %.2f", d_true) + " (codes " + std::to_string(*allowed.begin()) + ".." +
                            std::to_string(*allowed.rbegin()) + ")";
        }
    }
    Check chk;
    chk.expect(bad == 0, std::to_string(bad) + " of " + std::to_string(seeds) + " seeds off, first " + first_bad);
    char summary[96];
    snprintf(summary, sizeof summary, "%d seeds, codes %d..%d", seeds, lo, hi);
    b.report(c.name, chk, summary);
}

// Register writes: N outside 6.0..10.0 refused (nothing changes, PSLVERR, STATUS.error); inside accepted
void registers(Bench& b, const Case& c) {
    const BandMap& m = b.map(c.map);
    Loop L(&m, 7);
    Track tr;
    power_up(L, tr, 10.0);
    Check chk;
    chk.expect(L.run_until([&] { return L.lock && L.ack(); }, 30000), "no lock at the reset values");
    uint32_t ndiv0 = 0;
    chk.expect(L.apb_read(reg::NDIV, ndiv0) && ndiv0 == reg::ndiv(10, 0), "NDIV reset value");
    int band0 = L.band, refused = 0;
    std::vector<std::pair<int, uint32_t>> bad = {{5, 0}, {5, 0xffff}, {10, 1}, {10, 0x8000}, {11, 0}, {12, 0},
                                                 {0, 0}, {15, 0xffff}, {4, 0x8000}};
    for (auto [nint, frac] : bad) {
        bool err = false;
        L.apb_write(reg::NDIV, reg::ndiv(nint, frac), &err);
        uint32_t now = 0, s = 0;
        L.apb_read(reg::NDIV, now);
        L.run_for(200);
        s = status(L);
        std::string what = "N = " + std::to_string(nint) + " + " + std::to_string(frac) + "/65536";
        chk.expect(err, what + ": no PSLVERR");
        chk.expect(now == ndiv0, what + ": NDIV changed");
        chk.expect(s & reg::STATUS_ERROR, what + ": no STATUS.error");
        chk.expect(L.band == band0 && L.lock && L.ack(), what + ": the loop moved");
        L.apb_write(reg::STATUS, reg::STATUS_ERROR);
        L.run_for(200);
        chk.expect(!(status(L) & reg::STATUS_ERROR), what + ": STATUS.error not cleared by writing 1");
        refused += err && now == ndiv0;
    }
    std::vector<std::pair<int, uint32_t>> good = {{6, 0}, {9, 0xfd71}, {10, 0}, {6, 1}, {9, 0xffff}};
    for (auto [nint, frac] : good) {
        bool err = true;
        L.apb_write(reg::NDIV, reg::ndiv(nint, frac), &err);
        uint32_t now = 0;
        L.apb_read(reg::NDIV, now);
        L.run_for(200);
        std::string what = "N = " + std::to_string(nint) + " + " + std::to_string(frac) + "/65536";
        chk.expect(!err, what + ": PSLVERR");
        chk.expect(now == reg::ndiv(nint, frac), what + ": NDIV not written");
        chk.expect(!(status(L) & reg::STATUS_ERROR), what + ": STATUS.error");
    }
    chk.expect(L.band == band0 && L.lock && L.ack(), "the loop moved without a restart");
    check_common(L, chk, 25);
    b.report(c.name, chk, std::to_string(refused) + " of " + std::to_string(bad.size()) + " writes refused");
}

}  // namespace kinds

// Short tests of the bench's own arithmetic; any failure stops the bench
bool selftest() {
    int bad = 0;
    auto expect = [&](bool ok, const char* what) {
        if (!ok) {
            printf("selftest failed: %s\n", what);
            bad++;
        }
    };

    // band maps: a straight map, then garbled, short and missing files
    auto write = [](const char* path, int bands, const char* extra) {
        FILE* f = fopen(path, "w");
        fprintf(f, "# test map\nband,vctrl_v,f_ghz,duty_pct,p_mw\n");
        for (int b = 0; b < bands; b++)
            for (double v : {0.4, 0.9, 1.4}) fprintf(f, "%d,%.1f,%.4f,50,1\n", b, v, 0.3 + 0.05 * b + 0.1 * (v - 0.9));
        fputs(extra, f);
        fclose(f);
    };
    std::string err;
    BandMap good, garbled, short_map, missing;
    write("selftest_map.csv", 32, "");
    expect(good.load("selftest_map.csv", err), "a straight map loads");
    expect(std::fabs(good.at(10, 0.9) - 0.8) < 1e-9 && std::fabs(good.at(10, 1.15) - 0.825) < 1e-9,
           "map interpolation");
    expect(std::fabs(good.at(10, 1.6) - 0.87) < 1e-9, "map extension past the window");
    write("selftest_bad.csv", 32, "7,0.9,abc,50,1\n");
    expect(!garbled.load("selftest_bad.csv", err), "a garbled map fails");
    write("selftest_short.csv", 31, "");
    expect(!short_map.load("selftest_short.csv", err), "a map of 31 bands fails");
    expect(!missing.load("selftest_none.csv", err), "a missing map fails");

    // expected band: nearer of the two around the target, in both orders, and the tie allowance
    Loop probe(&good, 1);
    BandRule r = expected_band(probe, good, 8.10);   // 0.810 GHz: band 10 at 0.800, 11 at 0.850
    expect(r.nearer == 10 && r.other == -1, "target nearer the lower band");
    r = expected_band(probe, good, 8.41);
    expect(r.nearer == 11 && r.other == -1, "target nearer the upper band");
    r = expected_band(probe, good, 8.26);
    expect((r.nearer == 10 && r.other == 11) || (r.nearer == 11 && r.other == 10), "near tie takes either band");
    expect(expected_band(probe, good, 2.0).nearer == 0 && expected_band(probe, good, 20.0).nearer == 31,
           "targets beyond the map");
    expect(reaches(probe, good, 10, 8.4) && !reaches(probe, good, 10, 8.6), "reach of a band");

    // Icp code
    expect(icp_code(10.0, 10, 10) == 9, "code at D = 10");
    expect(icp_code(10.0, 10, 20) == 4, "code at D = 20");
    expect(icp_code(10.0, 10, 0) == 15 && icp_code(10.0, 10, 1) == 15, "code at D <= 6");
    expect(icp_code(6.5, 6, 100) == 0, "code at the smallest current");

    // the ring of the loop model with no gain from VCTRL, logic held in reset: f x time cycles
    Loop ring(&good, 3);
    ring.gain_scale = 0;
    ring.run_for(100);
    long c0 = ring.ckv_rises;
    ring.run_for(1000);
    double f = ring.freq_ghz();
    expect(std::fabs((ring.ckv_rises - c0) - f * 1000) <= 1, "ring cycles against f x time");

    printf("selftest: %s\n", bad ? "failed" : "passed");
    return bad == 0;
}

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    if (argc < 2) {
        fprintf(stderr, "usage: logic_bench CASES_DIR [CASE...]\n");
        return 2;
    }
    if (!selftest()) return 2;
    Bench b;
    b.cases_dir = argv[1];
    std::set<std::string> only(argv + 2, argv + argc);

    // known misses
    {
        std::ifstream in(b.cases_dir + "/misses.txt");
        if (!in) {
            fprintf(stderr, "logic bench: no %s/misses.txt\n", b.cases_dir.c_str());
            return 2;
        }
        std::string line;
        while (std::getline(in, line)) {
            if (line.empty() || line[0] == '#') continue;
            std::stringstream ss(line);
            std::string name, reason;
            ss >> name;
            std::getline(ss, reason);
            reason.erase(0, reason.find_first_not_of(" \t"));
            if (reason.size() < 10) {
                fprintf(stderr, "logic bench: misses.txt: %s has no reason\n", name.c_str());
                return 2;
            }
            b.misses[name] = reason;
        }
    }

    std::map<std::string, kinds::Fn> table = {
        {"sweep", kinds::sweep},       {"acquire", kinds::acquire},   {"nocal", kinds::nocal},
        {"first_close", kinds::first_close}, {"ref_loss", kinds::ref_loss}, {"drift", kinds::drift},
        {"restart", kinds::restart},   {"ring_dead", kinds::ring_dead}, {"gain", kinds::gain},
        {"registers", kinds::registers},
    };

    std::ifstream in(b.cases_dir + "/cases.txt");
    if (!in) {
        fprintf(stderr, "logic bench: no %s/cases.txt\n", b.cases_dir.c_str());
        return 2;
    }
    std::string line;
    int cases = 0;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        Case c;
        c.line = line;
        std::stringstream ss(line);
        ss >> c.name >> c.kind >> c.map;
        std::string kv;
        while (ss >> kv) {
            auto eq = kv.find('=');
            if (eq == std::string::npos) {
                fprintf(stderr, "logic bench: cases.txt: bad argument '%s' in '%s'\n", kv.c_str(), line.c_str());
                return 2;
            }
            c.args[kv.substr(0, eq)] = kv.substr(eq + 1);
        }
        if (!table.count(c.kind) || c.map.empty()) {
            fprintf(stderr, "logic bench: cases.txt: unknown case kind in '%s'\n", line.c_str());
            return 2;
        }
        if (!only.empty() && !only.count(c.name)) continue;
        table[c.kind](b, c);
        cases++;
    }
    if (cases == 0) {
        fprintf(stderr, "logic bench: no case ran\n");
        return 2;
    }
    printf("logic bench: %d passed, %d failed, %d listed misses, %d listed misses that pass\n", b.passed,
           b.failures, b.listed, b.stale);
    printf("failures = %d\n", b.failures);
    printf("listed_misses = %d\n", b.listed);
    return 0;
}
