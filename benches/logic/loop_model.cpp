// plumsa logic bench loop model
#include "loop_model.h"

#include <algorithm>
#include <fstream>
#include <random>
#include <sstream>

bool BandMap::load(const std::string& file, std::string& error) {
    path = file;
    std::ifstream in(file);
    if (!in) {
        error = "cannot read " + file;
        return false;
    }
    std::vector<std::array<double, 3>> v(32), fr(32);
    std::vector<int> seen(32, 0);
    std::string line;
    int rows = 0;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#' || line.rfind("band", 0) == 0) continue;
        std::stringstream ss(line);
        std::string cell;
        std::vector<double> cols;
        while (std::getline(ss, cell, ',')) {
            try {
                cols.push_back(std::stod(cell));
            } catch (...) {
                error = file + ": unreadable line '" + line + "'";
                return false;
            }
        }
        int b = cols.size() >= 3 ? int(cols[0]) : -1;
        if (b < 0 || b > 31 || seen[b] >= 3 || !(cols[2] > 0)) {
            error = file + ": bad line '" + line + "'";
            return false;
        }
        v[b][seen[b]] = cols[1];
        fr[b][seen[b]] = cols[2];
        seen[b]++;
        rows++;
    }
    if (rows != 96) {
        error = file + ": " + std::to_string(rows) + " points, 96 expected (32 bands x 3)";
        return false;
    }
    vlo = v[0][0];
    vmid = v[0][1];
    vhi = v[0][2];
    for (int b = 0; b < 32; b++) {
        if (v[b][0] != vlo || v[b][1] != vmid || v[b][2] != vhi || !(vlo < vmid && vmid < vhi)) {
            error = file + ": band " + std::to_string(b) + " is not at the map's three control voltages";
            return false;
        }
    }
    vdd = 2 * vmid;
    f = fr;
    return true;
}

double BandMap::at(int b, double vc) const {
    const auto& p = f[std::clamp(b, 0, 31)];
    double x0 = vlo, x1 = vmid, y0 = p[0], y1 = p[1];
    if (vc > vmid) {
        x0 = vmid;
        x1 = vhi;
        y0 = p[1];
        y1 = p[2];
    }
    return y0 + (y1 - y0) * (vc - x0) / (x1 - x0);
}

Loop::Loop(const BandMap* m, uint64_t seed) : map(m) {
    context = std::make_unique<VerilatedContext>();
    top = std::make_unique<Vbench_top>(context.get());

    // start each run at its own phase of REF, PCLK and the ring
    std::mt19937_64 rng(seed);
    std::uniform_real_distribution<double> u(0.0, 1.0);
    ref_next = ref_period * u(rng);
    pclk_next = pclk_period * u(rng);
    ckv_next = 0.5 * u(rng);

    rst_n = 0;
    evaluate();
    update_comparators();
}

Loop::~Loop() { top->final(); }

double Loop::freq_ghz() const {
    if (ring_dead) return 0.0;
    double mid_f = map->at(band, map->vmid);
    double f = mid_f + gain_scale * (map->at(band, v2) - mid_f);
    f *= freq_scale * drift;
    return std::max(f, 0.02);   // the ring never stops on its own
}

double Loop::ring_ratio_64() const {
    if (ref_rises < 64) return 0;
    return double(ckv_at_ref[ref_rises % 64] - ckv_at_ref[(ref_rises + 1) % 64]) / 63.0;
}

long Loop::fb_count(int cycles) const {
    if (ref_rises < cycles) return -1;
    return fb_at_ref[ref_rises % 64] - fb_at_ref[(ref_rises - cycles) % 64];
}

double Loop::next_ref_rise() const {
    if (ref_next >= NEVER) return NEVER;
    return ref ? ref_next + ref_period / 2 : ref_next;
}

void Loop::reset_monitors() {
    max_clk_gap = 0;
    max_clk_gap_at = t;
    min_clk_pulse = NEVER;
    p_illegal = 0;
    p_off_nint = 0;
    bus_hangs = 0;
}

// Filter and pump over dt at the present pump state. The preset ties VCTRL to its level at once;
// C1 follows through R.
void Loop::advance(double dt) {
    if (dt <= 0) return;
    if (drift_per_us != 0.0) drift *= 1.0 + drift_per_us * dt * 1e-3;
    if (pre & 1) {
        double vp = map->vmid + ((pre & 2) ? 0.4 : 0.0);
        v2 = vp;
        v1 = vp + (v1 - vp) * std::exp(-dt / (r_kohm * c1_pf));
        return;
    }
    double i = 0;
    if (!frz) i = (icp + 1) * 10.0 * (up - dn);
    double cs = c1_pf * c2_pf / (c1_pf + c2_pf);
    double tau = r_kohm * cs;
    double d = v2 - v1;
    double d_inf = i * 1e-3 * r_kohm * cs / c2_pf;
    double q = c1_pf * v1 + c2_pf * v2 + i * 1e-3 * dt;
    d = d_inf + (d - d_inf) * std::exp(-dt / tau);
    v2 = (q + c1_pf * d) / (c1_pf + c2_pf);
    v1 = v2 - d;
    // the pump's output saturates at the rails
    double vdd = map->vdd;
    if (v2 > vdd) v2 = vdd;
    if (v2 < 0) v2 = 0;
}

void Loop::evaluate() {
    top->ref_clk = ref;
    top->fb = fb;
    top->rst_n = rst_n;
    top->up = up;
    top->dn = dn;
    top->vhi = vhi;
    top->vlo = vlo;
    top->ack = qc2;
    top->rlost = rlost;
    top->pclk = pclk;
    context->time(int64_t(t * 1000));
    top->eval();
    read_outputs();
}

void Loop::read_outputs() {
    int n_band = top->band, n_icp = top->icp, n_frz = top->frz, n_pre = top->pre, n_sel = top->sel;
    int n_rstref = top->rstref, n_rstckv = top->rstckv, n_por = top->por, n_p = top->p, n_lock = top->lock, n_irq = top->irq;
    bool changed = n_band != band || n_icp != icp || n_frz != frz || n_pre != pre || n_sel != sel ||
                   n_rstref != rstref || n_rstckv != rstckv || n_lock != lock || n_irq != irq;
    auto note = [&](const char* name, int old_v, int new_v) {
        if (old_v != new_v) log.push_back({t, std::string(name) + "=" + std::to_string(new_v)});
    };
    note("band", band, n_band);
    note("icp", icp, n_icp);
    note("frz", frz, n_frz);
    note("pre", pre, n_pre);
    note("sel", sel, n_sel);
    note("rstref", rstref, n_rstref);
    note("rstckv", rstckv, n_rstckv);
    note("lock", lock, n_lock);
    note("irq", irq, n_irq);
    if ((n_pre & 1) && !(pre & 1)) preset_since = t;
    band = n_band;
    icp = n_icp;
    frz = n_frz;
    pre = n_pre;
    sel = n_sel;
    rstref = n_rstref;
    rstckv = n_rstckv;
    por = n_por;
    p = n_p;
    lock = n_lock;
    irq = n_irq;

    // asynchronous clears of the mux
    if (rstref) qr1 = qr2 = 0;
    if (rstckv) qc1 = qc2 = 0;
    if (!rst_n) qc1 = 0;
    update_clk_out();
    if (changed && on_output_change) on_output_change(*this);
    if (qc2 != logged_ack) {
        // ACK moved (a mux flop or a clear): log it and let the logic see it at once
        logged_ack = qc2;
        log.push_back({t, "ack=" + std::to_string(qc2)});
        top->ack = qc2;
        top->eval();
        read_outputs();
    }
}

void Loop::update_clk_out() {
    int n = (ref & qr2) | (ckv & qc2);
    if (n == clk_out) return;
    double width = t - last_clk_edge;
    min_clk_pulse = std::min(min_clk_pulse, width);
    if (width > max_clk_gap) {
        max_clk_gap = width;
        max_clk_gap_at = t;
    }
    last_clk_edge = t;
    clk_out = n;
    clk_edges++;
}

void Loop::update_comparators() {
    int h = v2 > map->vmid + 0.35, l = v2 < map->vmid - 0.35;
    if (h != vhi || l != vlo) {
        if (h != vhi) log.push_back({t, "vhi=" + std::to_string(h)});
        if (l != vlo) log.push_back({t, "vlo=" + std::to_string(l)});
        vhi = h;
        vlo = l;
        evaluate();
    }
}

void Loop::set_reset(int level) {
    rst_n = level;
    if (!rst_n) {
        qc1 = 0;
        if (por_fc2_at == NEVER) por_fc2_at = t + por_fc2_ns;
    } else {
        por_fc2_at = NEVER;
    }
    evaluate();
}

void Loop::stop_ref(int level) {
    ref_stop_pending = true;
    ref_stop_level = level;
    if (ref == level) {
        ref_next = NEVER;
        ref_running = false;
        ref_stop_pending = false;
    }
}

void Loop::start_ref(double delay_ns) {
    ref_running = true;
    ref_stop_pending = false;
    // the next edge is the rising one; a REF stopped high falls half a period before
    ref_next = t + delay_ns - (ref ? ref_period / 2 : 0.0);
    if (ref_next < t) ref_next = t;
}

void Loop::shift_divider_to(double fb_rise_time) {
    // next boundary at the requested time: restart the cycle count so that the boundary's CKV edge
    // lands there (the ring's period is taken as constant over the cycle)
    double period = 1.0 / freq_ghz();
    int cycles = std::max(1, int(std::lround((fb_rise_time - fb_delay_ns - t) / period)));
    div_count = std::max(0, div_modulus - cycles);
    double first = fb_rise_time - fb_delay_ns - (cycles - 1) * period;
    ckv_next = first - (ckv ? 0.0 : period / 2);
    if (ckv_next < t) ckv_next = t;
}

void Loop::ref_edge() {
    ref ^= 1;
    if (ref_stop_pending && ref == ref_stop_level) {
        ref_next = NEVER;
        ref_running = false;
        ref_stop_pending = false;
    } else {
        ref_next = t + ref_period / 2;
    }
    if (ref) {
        ref_rises++;
        ckv_at_ref[ref_rises % 64] = ckv_rises;
        fb_at_ref[ref_rises % 64] = fb_rises;
        last_ref_rise = t;
        up = 1;
        rlost = 0;
        if (!(vhi || vlo)) comparator_run_start = NEVER;
        else if (comparator_run_start == NEVER) comparator_run_start = t;
        rlost_at = t + rlost_ns;
    } else {
        pump_history = pump_history << 1 | uint64_t(up | dn);
        // mux REF side, falling edge
        int n1 = (!sel || !rst_n) && !qc2;
        qr2 = qr1;
        qr1 = n1;
        if (rstref) qr1 = qr2 = 0;
    }
    update_clk_out();
    evaluate();
    if (up && dn && pfd_reset_at == NEVER) pfd_reset_at = t + pfd_reset_ns;
}

void Loop::ckv_edge() {
    if (ring_dead) {
        ckv_next = NEVER;
        return;
    }
    ckv ^= 1;
    double f = freq_ghz();
    ckv_next = t + 0.5 / f;
    if (ckv) {
        ckv_rises++;
        div_count++;
        if (div_count == div_modulus - 1) fb_fall_at = t + fb_delay_ns;
        if (div_count >= div_modulus) {
            div_count = 0;
            if (p < 5 || p > 12) p_illegal++;
            // watched from the first cycle at the new Nint on (a restart takes a few cycles to land)
            if (watch_nint && p == watch_nint) watch_armed = true;
            if (watch_armed && (pre & 1) && t - preset_since > 100 && p != watch_nint) p_off_nint++;
            div_modulus = std::clamp(p, 5, 12);
            fb_rise_at = t + fb_delay_ns;
        }
        update_clk_out();
    } else {
        // mux CKV side, falling edge
        int n1 = sel && !qr2 && rst_n;
        qc2 = qc1;
        qc1 = n1;
        if (rstckv) qc1 = qc2 = 0;
        update_clk_out();
        evaluate();
    }
    update_comparators();
}

void Loop::pclk_edge() {
    pclk ^= 1;
    pclk_next = t + pclk_period / 2;
    if (pclk) {
        // rising edge: the completer's PREADY and PRDATA are sampled just before it
        bool finish = false;
        if (bus == BUS_ACCESS) {
            if (top->pready) {
                bus_rdata = top->prdata;
                bus_err = top->pslverr;
                bus_ok = true;
                finish = true;
            } else if (++bus_wait > 32) {
                bus_hangs++;
                bus_ok = false;
                finish = true;
            }
        }
        evaluate();
        if (bus == BUS_SETUP) bus = BUS_ACCESS;
        else if (finish) bus = BUS_DONE;
        return;
    }
    // falling edge: the master drives
    if (bus == BUS_QUEUED) {
        top->psel = 1;
        top->penable = 0;
        top->pwrite = bus_write;
        top->paddr = bus_addr;
        top->pwdata = bus_wdata;
        bus = BUS_SETUP;
        bus_wait = 0;
    } else if (bus == BUS_ACCESS) {
        top->penable = 1;
    } else if (bus == BUS_DONE || bus == BUS_IDLE) {
        top->psel = 0;
        top->penable = 0;
    }
    evaluate();
}

bool Loop::apb(bool write, uint8_t addr, uint32_t wdata, uint32_t& rdata, bool* slverr) {
    bus = BUS_QUEUED;
    bus_write = write;
    bus_addr = addr;
    bus_wdata = wdata;
    bus_ok = false;
    bool done = run_until([&] { return bus == BUS_DONE; }, 40 * pclk_period);
    // return the bus to idle on the next falling edge
    run_until([&] { return pclk == 0; }, pclk_period);
    bus = BUS_IDLE;
    top->psel = 0;
    top->penable = 0;
    evaluate();
    if (!done) bus_hangs++;
    rdata = bus_rdata;
    if (slverr) *slverr = bus_err;
    return done && bus_ok;
}

bool Loop::apb_write(uint8_t addr, uint32_t data, bool* slverr) {
    uint32_t unused;
    return apb(true, addr, data, unused, slverr);
}

bool Loop::apb_read(uint8_t addr, uint32_t& data, bool* slverr) {
    return apb(false, addr, 0, data, slverr);
}

void Loop::step() {
    double next[8] = {ref_next, ckv_next, fb_rise_at, fb_fall_at, pfd_reset_at, rlost_at, pclk_next, por_fc2_at};
    int k = int(std::min_element(next, next + 8) - next);
    double tn = next[k];
    if (tn >= NEVER) return;
    advance(tn - t);
    t = tn;
    switch (k) {
    case 0:
        ref_edge();
        break;
    case 1:
        ckv_edge();
        break;
    case 2:
        fb_rise_at = NEVER;
        fb = 1;
        fb_rises++;
        last_fb_rise = t;
        dn = 1;
        evaluate();
        if (up && dn && pfd_reset_at == NEVER) pfd_reset_at = t + pfd_reset_ns;
        break;
    case 3:
        fb_fall_at = NEVER;
        fb = 0;
        evaluate();
        break;
    case 4:
        pfd_reset_at = NEVER;
        up = dn = 0;
        evaluate();
        break;
    case 5:
        rlost_at = NEVER;
        rlost = 1;
        evaluate();
        break;
    case 6:
        pclk_edge();
        break;
    case 7:
        por_fc2_at = NEVER;
        if (!rst_n) qc2 = 0;
        update_clk_out();
        evaluate();
        break;
    }
}

void Loop::run_for(double ns) {
    double end = t + ns;
    while (true) {
        double next = std::min({ref_next, ckv_next, fb_rise_at, fb_fall_at, pfd_reset_at, rlost_at, pclk_next,
                                por_fc2_at});
        if (next > end) break;
        step();
    }
    advance(end - t);
    t = end;
}

bool Loop::run_until(const std::function<bool()>& done, double max_ns) {
    double end = t + max_ns;
    while (!done()) {
        double next = std::min({ref_next, ckv_next, fb_rise_at, fb_fall_at, pfd_reset_at, rlost_at, pclk_next,
                                por_fc2_at});
        if (next > end) {
            advance(end - t);
            t = end;
            return done();
        }
        step();
    }
    return true;
}
