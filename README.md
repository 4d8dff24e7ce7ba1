# plumsa: a fractional-N ring PLL clock generator for SKY130

plumsa is a clock-generator IP for SoC cores on SkyWater's SKY130 (sky130A, 1.8 V core devices). It
makes 0.6 to 1.0 GHz from a 100 MHz crystal reference at 1.8 V within 5% either way, from -40 to
125 C. A type-II charge-pump loop runs around a three-stage current-starved ring with a 5-bit band
DAC. A TSPC multi-modulus divider (5 to 12) is driven by a second-order MASH, and a glitch-free
output mux starts on the reference and hands over to the PLL once it is locked. The logic searches
the band, sets the pump current from a measured gain, closes the loop, flags lock, loss of lock and a
lost reference, and parks the ring when the reference stops.

The analog blocks are hand-written transistor subcircuits on the kit's sky130_fd_pr devices. The
logic is synthesisable SystemVerilog, co-simulated with the transistors through ngspice's d_cosim.
The ring oscillator is drawn (layout/vco.tcl, the kit's device generators in Magic) and signed off
alone (signoff/vco.toml). The loop's benches simulate the ring's extraction (capacitance only) and
every other block's schematic (transistors with estimated wire loads), so every loop figure below
comes from that netlist or from the loop model fitted to it, and says which.

## Block diagram

    REF_IN --+-----------------------------------------------------------------+
             v                                                                 v
          [pfd] --UP/UPB/DN/DNB--> [cp] --> [lf] --VCTRL--> [vco] --CKV--> [mux] --> CLK_OUT (1 pF)
             |  RLOST              ICP, FRZ, PRE, VHI/VLO    ^ BAND           ^ SEL, RSTREF, RSTCKV, POR
             ^ FB                                            |                | ACK
          [div 5..12] <--------------- CKV ------------------+                |
             ^ P3..P0                                                         |
          logic (rtl/): sequencer, band search, gain count, lock and lost reference,
          MASH 1-1, APB3 registers -------------------------------------------+
                                         [bias] -> IREF_CP to cp, IREF_VCO to vco

| block | file | contents | transistors |
|---|---|---|---|
| pfd | blocks/pfd.spice | REF and FB buffers, static tristate NAND phase-frequency detector with a reset delay, missing-edge timer on REF (RLOST) | 76 |
| cp | blocks/cp.spice | cascoded current-steered pump with a dump follower, 16 current codes, freeze, preset onto C1, VHI/VLO flags | 97 |
| lf | blocks/lf.spice | second-order passive filter (res_high_po, MIM) with its zero node brought out | 0 |
| vco | blocks/vco.spice | three-stage current-starved ring, 5-bit binary band DAC on a filtered line, V-to-I of VCTRL, level restorer whose first stage is a starved copy of a ring stage | 55 |
| div | blocks/div.spice | TSPC 2/3 cells with extension, moduli 5 to 12, modulus latched at the cycle boundary | 73 |
| bias | blocks/bias.spice | beta multiplier with start-up, one mirror line for the pump and one for the ring | 14 |
| mux | blocks/mux.spice | glitch-free two-flop clock mux with power-on reset and a reset for each side, tapered buffer into 1 pF | 48 |
| top | blocks/pll.spice | wires the seven blocks (not a listed cell) | |
| logic | rtl/*.sv | sequencer, band search, gain count, lock and lost-reference detectors, MASH, APB3 registers, d_cosim wrapper | 2,794 cells (yosys, sky130hd) |

Port senses and conventions are in doc/interfaces.md. The logic's sequence and rules R1 to R4 are in
doc/logic.md.

## The two commands

    make sim     # the loop bench at tt (N = 9.99): locked and power figures, and doc/img/lock_tt.png
    make test    # what CI runs (.ci/run): lint, smoke, unit tests, the drawn ring, the pending list,
                 # then the drawn ring's sign-off and the whole loop's

Both need the machine's EDA tools (ngspice 45 with d_cosim, Icarus Verilog, Verilator, yosys, Magic,
netgen, KLayout) and the kit under $PDK_ROOT. .ci/run installs the Python packages of requirements.txt and runs `make test`.

## Sign-off

This project needs `signoff`, the machine's sign-off command. `signoff run signoff/pll.toml` judges
every row of the specification's locked limits (signoff/pll.limits.toml, an equal copy of the lock)
from the project's benches. Its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that every failing item stands on signoff/pending with its reason, which `make
test` prints before the sign-off runs.

signoff's kind models does not check that the corners are there, that blocks are transistors, or
that a figure comes from a simulation, so the project makes sure of each. tests/blocks_are_transistors.py
(in `make test`) fails on any element in blocks/ that is not a kit device or a marked wire load.
Every bench simulates the listed transistor blocks at the corner that signoff gives it and prints
only what it measured in that run. The rows' corners come from the locked limits.

## Results

Each figure below names the run that made it. "Whole run" is `signoff run signoff/pll.toml` through
`.ci/run` on a clean clone of commit 1fbe5b1 on this machine (8 cores), started 2026-12-21 12:38 UTC
and finished 13:17 UTC. It ended SIGNOFF FAIL for one reason: the pump bench stopped at tt in its
reference-spur search (the lock runs bounced about zero net charge within the charge's resolution),
so pump_match gave no figure at tt. The next commit interpolates between the bracketing runs, and
the pump bench was then run alone at each corner (`signoff sim -j 1 --samples 0 signoff/pll.toml
pump --corner tt`, ss, ff, 13:18 UTC); its figures below come from those runs. Every other figure
comes from the whole run, and doc/results.md is signoff's own table of it (`make results`).
"Schematic" means every listed block in transistors with estimated wire loads; "settling run" means
the detector, pump, filter, bias and logic as built with a behavioural ring and divider fitted to
the transistor ring in the same bench, followed by ten reference cycles on transistors alone;
"model" means the loop model fitted at the corner to block runs of that bench. The loop's benches
do not use the extracted ring yet.

| row (specification) | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| range_low | <= 0.6 GHz | 0.580 GHz | ff, 125 C | schematic, osc bench | met |
| range_high | >= 1.0 GHz | 1.132 GHz | ss, -40 C | schematic, osc bench | met |
| band_overlap | >= 30% | 63.7% | ss, 125 C | schematic, osc bench | met |
| overlap_mismatch (10 samples) | >= 30% | 70.7% | tt | schematic, osc bench | met |
| lock_time | <= 10 us | 7.21 us | tt | model | met (cold start: bias wait, search, gain count, closing, lock flag) |
| phase_margin | >= 50 deg | 56.1 deg | ff | model | met |
| jitter | <= 30 ps rms | 27.5 ps | tt | model (an estimate from device noise) | met |
| ref_spur | <= -32 dBc | -76.1 dBc | ss | schematic ring's gain, pump bench (single run) | met on the schematic; the extracted ring is still to come |
| power | <= 22 mW | 8.06 mW | tt | schematic, loop bench (ten cycles on transistors) | met |
| switchover | >= 450 ps | 484.1 ps | ss | schematic, mux bench | met (491.8 ps at tt, 497.1 ps at ff) |
| lost_ref | <= 4 periods | 2.01 periods | tt | schematic, lostref bench | met |
| lost_ref_quiet | 0 flags | 0 | every corner | schematic, lostref bench (2 us locked at 6.01) | met |
| locked | <= 100 ppm | 47.5 ppm | tt | settling run at N = 9.99, loop bench | met |
| lock_corners | <= 100 ppm | 38.3 ppm | ff | settling run at N = 6, compare bench | met |
| model_settle | <= 20% | 4.5% | ss | compare bench (settling run against model) | met |
| model_overshoot | <= 20% | 18.6% | ss | compare bench (settling run against model) | met, thin margin |
| divider_margin | >= 1.2 | 1.262 | ss | schematic, div bench | met |
| bias_start | 0.95 to 1.05 | 1.000 | every corner | schematic, bias bench | met |
| pump_match | <= 5% | 0.75% | ss | schematic, pump bench (single runs) | met |
| pump_match_mismatch (5 seeds) | <= 5% | 2.15% | tt | schematic, pump bench | met |
| logic_bench, logic_reset | 0 | 0, 0 | - | RTL (Verilator, Icarus) | met |
| logic_setup, logic_hold, logic_drc | | - | - | - | not built: the logic's flow |
| stretch: jitter_stretch | <= 22 ps | 27.5 ps | tt | model | missed |
| stretch: bandwidth_low, bandwidth_high | 1.5 to 2.5 MHz | 1.84 to 4.43 MHz | ff, ss | model | low end met, high end missed |
| stretch: frac_spur | <= -40 dBc | -53.1 dBc | ss | model | met |
| stretch: ref_spur_all | <= -32 dBc | -73.2 dBc | ff | schematic ring's gain, pump bench (single runs) | met on the schematic |

### The drawn ring

`signoff run signoff/vco.toml` in the whole run (SIGNOFF PASS): drc (the kit's KLayout deck and
Magic's full rules), lvs and pex pass, and the planted layout fault (the DAC's dummy fingers left on
the unit gate strap) is caught by lvs. The ring bench (benches/ring.py: VCTRL = VDD - 0.4 V, an
ideal 10 uA into one unit diode, CKV into 20 fF) reads on Magic's extraction:

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| ring_top (band 31) | >= 1.0 GHz | 1.920 GHz | 1.717 GHz | 2.138 GHz | extracted (capacitance), whole run |
| band 0, the same bench | | 0.364 GHz | 0.302 GHz | 0.610 GHz | extracted (capacitance), whole run |

On the bare schematic the same bench at tt reads 3.534 GHz at band 31 and 1.257 GHz at band 0
(`signoff sim signoff/vco.toml ring --corner tt --schematic`, 2026-12-21), so the extracted ring
runs at 0.54 of it at band 31 and 0.29 at band 0. The block is 37,323 um2 (vco.area_um2), and the
extraction holds 1,538 fF of wiring (vco.wiring_fF). doc/img/vco_layout.png shows the drawing.

The loop's configuration simulates the same extraction with its parallel fingers merged: `make
extraction` runs `signoff extract` and layout/merge_fingers.py, which writes each group of fingers
with the same model, size and nets as one instance of m fingers, with their junctions on their own
nets and every wiring capacitor kept (56 instances instead of 204). signoff matches that netlist
against the schematic before any bench runs. The osc bench at tt gave the same figures to five
digits on both netlists at a third of the CPU (doc/failures.md, vco drawn for the extraction).

### Block figures

From the same whole run (schematic), at tt unless a range over the corners is given; the pfd, cp and loop rows are from the run before (commit 7c8b576), since those blocks have not changed.

| block | figures |
|---|---|
| pfd | reset pulse 228 to 383 ps (ff to ss), UP/DN skew 1.2 to 3.2 ps, RLOST after 18.2 to 33.1 ns without REF, 0.13 mW |
| cp | Icp 10.0 to 159.8 uA over the 16 codes, up/down mismatch 0.16 to 0.75% (2.15% worst over 5 mismatch seeds), charge slope 99.3 uA against pulse width, 0.66 mW |
| vco | 0.20 to 2.04 GHz over the DAC at tt, 27 C (0.053 GHz at ss, -40 C to 2.96 GHz at ff, 125 C), Kvco 259 MHz/V (216 to 340 over the corners), CKV duty 49.4 to 50.1% (48.5 to 51.8% over every corner and temperature), 2.2 mW at 1 GHz |
| div | every modulus and change correct to 3.11 GHz (1.47 times the ring's top; 1.26 at ss), FB high at least 4.0 CKV periods, 0.16 mW at 1 GHz |
| bias | IREF 9.995 uA, back to 1.000 of it after every supply ramp, every line within 1% in 134 to 177 ns, 0.14 mW |
| mux | shortest CLK_OUT pulse 491.8 ps over 37 hand-over cases with the ring at 1.0 GHz (484.1 ps at ss, 497.1 ps at ff), duty distortion 0.1 to 6.3 ps |
| loop | 8.00 mW in all at 1.0 GHz (N = 9.99), phase error against the ideal grid 135 ps in range, 21.9 ps fit residual |
| model | lock 7.17 to 7.21 us, phase margin 56.3 to 61.0 deg, bandwidth 1.86 to 4.36 MHz, fractional spur -51.7 to -57.3 dBc |

## CPU time

One ngspice a run, one thread, and signoff runs the benches side by side on every core. Each bench
notes its own CPU (the bench and its simulations) at its end, and `make cpu-table` sums them; the
table below is that sum for the whole run above, faults included, with every core busy. The whole
run took 39 minutes of wall time on 8 cores, from the start of .ci/run.

| part | bench or fault | runs | CPU a run (s) | CPU in all (min) | budget (min) |
|---|---|---|---|---|---|
| spec | lostref | 3 | 1377 to 1502 | 71.4 | 30 |
| spec | compare | 3 | 730 to 872 | 39.8 | 36 |
| spec | osc | 19 (3 corners x 3 temperatures, 10 mismatch samples) | 41 to 182 | 27.7 | 20 |
| spec | pump | 8 (3 corners, 5 mismatch seeds) | 36 to 508 | 23.8 | 14 |
| spec | mux | 3 | 378 to 426 | 20.1 | 8 |
| spec | loop | 1 | 911 | 15.2 | 25 |
| spec | model | 3 | 151 to 342 | 11.6 | 15 |
| spec | div | 3 | 114 to 228 | 8.4 | 8 |
| spec | bias | 3 | 58 to 145 | 4.5 | 2 |
| spec | logic | 1 | 46 | 0.8 | 3 |
| faults | lf_c2_large (model) | 3 | 122 to 288 | 9.8 | 20 in all |
| faults | cp_down_group_short (pump, 5 seeds) | 5 | 30 to 34 | 2.7 | |
| faults | override_on_rlost (logic) | 1 | 43 | 0.7 | |
| | all | 56 | | 236.6 | 180 |

The sum, 236.6 CPU-minutes (338.6 in the run before), is still over the 180 that a 2-core CI
allows: on 2 cores the run would take at least 118 minutes, against CI's 120. Every bench run is now
under 30 CPU-minutes. The CPU of a run is measured with every core busy, and the same quiet run of
the lostref bench took 862 CPU-s alone against 1242 in the whole run. The cuts and what is left
stand on signoff/pending (ci_cpu_budget, attempt 2 of 3).
`signoff run signoff/vco.toml`, which `make test` runs before the loop's sign-off, adds about two
CPU-minutes (drc 25 s, lvs 6 s, pex 5 s, the ring bench at three corners 54 s, its fault 11 s, on a
clean clone).

## Long runs

Runs that a sign-off bench can't afford are make targets, and doc/long_runs.md records their results,
failures too: `make compare-whole CORNER=tt` runs the compare bench's whole transistor loop (about 30
CPU-minutes a corner).

## Repository

| path | contents |
|---|---|
| blocks/ | the seven leaf blocks (one subcircuit a file) and the top, pll.spice |
| rtl/ | the logic and its d_cosim wrapper |
| layout/ | the ring's drawing script (vco.tcl, Magic) and its picture script |
| benches/ | the command benches that signoff runs (osc, pump, div, bias, mux, loop, logic, model, lostref, compare), their deck helpers, the co-simulation build (cosim.py), behavioural stand-ins for the settling runs (behav/), the plot scripts and the CPU table |
| model/ | the loop model (pll_model.py) |
| signoff/ | pll.toml (the loop's configuration), vco.toml (the drawn ring's), pll.limits.toml and vco.limits.toml (locked copies), pending (open items) |
| tests/ | unit tests of every measurement, the logic smoke test, the blocks check, cases/ (logic bench cases) and faults/ (planted faults) |
| doc/ | interfaces.md, logic.md, design_review.rst (the review table), failures.md (design failures, cause and fix), long_runs.md, results.md (generated by `make results`), img/ (plots) |

## Plots

- doc/img/lock_tt.png: the loop bench's settling run at tt (VCTRL and the ring's frequency against
  time), made by `make sim`; its title names the run.
- doc/img/tuning_tt.png: the ring's tuning curves at tt, 27 C, made by `make osc`.
- doc/img/vco_layout.png: the drawn ring, made by `make layout-png`.
- doc/img/phase_noise_tt.png: phase noise by source at tt from the model bench (an estimate), made
  by `make noise-plot`.
