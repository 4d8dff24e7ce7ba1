// plumsa logic bench loop model
#pragma once

#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "Vbench_top.h"
#include "verilated.h"

constexpr double NEVER = 1e30;

// Ring frequency f(band, VCTRL) from the osc bench's band map: three points a band (the control
// window's two edges and mid-supply), piecewise linear, extended with the end slopes.
struct BandMap {
    std::string path;
    double vlo = 0, vmid = 0, vhi = 0, vdd = 0;
    std::vector<std::array<double, 3>> f;   // GHz at vlo, vmid, vhi

    bool load(const std::string& file, std::string& error);
    double at(int band, double vctrl) const;
};

struct Event {
    double t;
    std::string what;
};

// Logic, behavioural loop and bus in one event-driven simulation. Time is in ns, voltages in V,
// currents in uA, capacitances in pF and resistances in kOhm.
class Loop {
public:
    explicit Loop(const BandMap* map, uint64_t seed);
    ~Loop();

    // loop components
    double r_kohm = 6.0, c1_pf = 60.0, c2_pf = 3.0;
    double pfd_reset_ns = 0.27, fb_delay_ns = 0.32, rlost_ns = 25.0;
    double por_fc2_ns = 5.0;
    double freq_scale = 1.0, gain_scale = 1.0;   // whole map, and its slope against VCTRL
    double drift_per_us = 0.0;                   // relative ring frequency change a microsecond
    double drift = 1.0;
    bool ring_dead = false;

    // reference
    double ref_period = 10.0;
    bool ref_running = true;

    // bench pins
    int rst_n = 0;

    // time and state
    double t = 0;
    double v1 = 0, v2 = 0;                       // C1 node, VCTRL (C2)
    int ref = 0, ckv = 0, fb = 0, up = 0, dn = 0, rlost = 0;
    int vhi = 0, vlo = 0;
    int qr1 = 0, qr2 = 0, qc1 = 0, qc2 = 0, clk_out = 0;
    int div_count = 0, div_modulus = 10;
    int pclk = 0;
    int logged_ack = 0;

    // logic outputs, as last read
    int band = 0, icp = 0, frz = 0, pre = 0, sel = 0, rstref = 0, rstckv = 0, por = 0, p = 0, lock = 0, irq = 0;
    int last_slverr = 0;

    // monitors
    double last_clk_edge = 0, max_clk_gap = 0, min_clk_pulse = NEVER;
    double max_clk_gap_at = 0;
    long p_illegal = 0;
    int watch_nint = 0;                          // Nint expected while the preset is on
    long p_off_nint = 0;
    bool watch_armed = false;
    double comparator_run_start = NEVER;         // first of the REF rising edges that saw VHI or VLO, unbroken
    double preset_since = 0;                     // the 16-cycle preset wait precedes every search
    long bus_hangs = 0;
    long ref_rises = 0, fb_rises = 0, ckv_rises = 0, clk_edges = 0;
    std::array<long, 64> ckv_at_ref{}, fb_at_ref{};  // ring and FB cycles at each of the last 64 REF rising edges
    uint64_t pump_history = 0;                       // UP or DN at each REF falling edge, newest in bit 0
    double ring_ratio_64() const;                    // ring cycles a REF cycle over the last 63
    long fb_count(int cycles) const;                 // FB rising edges over the last `cycles` REF cycles (< 64)
    double last_ref_rise = -NEVER, last_fb_rise = -NEVER;
    std::vector<Event> log;                      // changes of the logic's outputs and of ACK
    std::function<void(Loop&)> on_output_change; // optional hook after every change

    // stimulus
    void set_reset(int level);
    void stop_ref(int level);                    // REF stops at the given level
    void start_ref(double delay_ns);             // REF's next rising edge after delay_ns
    void shift_divider_to(double fb_rise_time);  // re-phase the divider (bench manipulation)

    // running
    void step();
    void run_for(double ns);
    bool run_until(const std::function<bool()>& done, double max_ns);

    // APB3 master on PCLK (50 MHz); a transfer that never sees PREADY within 32 cycles is a hang
    double pclk_period = 20.0;
    bool apb_write(uint8_t addr, uint32_t data, bool* slverr = nullptr);
    bool apb_read(uint8_t addr, uint32_t& data, bool* slverr = nullptr);

    double freq_ghz() const;                     // ring frequency now
    double next_ref_rise() const;                // time of REF's next rising edge (NEVER if stopped)
    double mid() const { return map->vmid; }
    bool ack() const { return qc2; }
    void reset_monitors();

private:
    const BandMap* map;
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vbench_top> top;

    double ref_next = 0, ckv_next = 0, fb_rise_at = NEVER, fb_fall_at = NEVER;
    double pfd_reset_at = NEVER, rlost_at = NEVER, pclk_next = 0, por_fc2_at = NEVER;
    int ref_stop_level = 0;
    bool ref_stop_pending = false;

    // APB transfer in flight
    enum { BUS_IDLE, BUS_QUEUED, BUS_SETUP, BUS_ACCESS, BUS_DONE } bus = BUS_IDLE;
    bool bus_write = false, bus_ok = false, bus_err = false;
    uint8_t bus_addr = 0;
    uint32_t bus_wdata = 0, bus_rdata = 0;
    int bus_wait = 0;
    bool apb(bool write, uint8_t addr, uint32_t wdata, uint32_t& rdata, bool* slverr);

    void advance(double dt);
    void evaluate();
    void read_outputs();
    void update_clk_out();
    void update_comparators();
    void ref_edge();
    void ckv_edge();
    void pclk_edge();
};
