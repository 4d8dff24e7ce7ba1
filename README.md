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
| vco | blocks/vco.spice | three-stage current-starved ring, 5-bit binary band DAC on a filtered line with cascoded units steered into the ring's mirror or VDD, V-to-I of VCTRL, level restorer whose first stage is a starved copy of a ring stage | 80 |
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

Each figure below names the run that made it. "Whole run" is `.ci/run` on a clean clone of commit
72f726a on this machine (8 cores), started 2026-12-21 17:52 UTC and finished 18:27 UTC, the first
with the loop's benches on the extracted ring. `signoff run signoff/vco.toml` ended SIGNOFF PASS.
`signoff run signoff/pll.toml` ended **SIGNOFF FAIL**, because three bench runs stopped on the
extraction and gave no figure: the model bench at ss (its first ring run was too short for the
extraction's slow band 0; fixed in the next commit, and the bench then run alone at ss), the lostref
bench at ss (the closing slewed for 2.1 us, see below) and the compare bench at ff (UP or DN high
half a period before the closing). The planted fault lf_c2_large could then catch nothing, since
phase_margin had no figure at ss. doc/failures.md has what was measured and the fixes.

"Whole run B" is the same on a clean clone of 154ce16 (started 18:45 UTC, finished 19:26 UTC, with
three single compare runs beside it for part of the time), which holds the model and lostref fixes:
SIGNOFF PASS for the drawn ring, and for the loop SIGNOFF FAIL with one bench run stopped, the
compare bench at ss, whose closing check then failed on the other side (FB 2 ns behind a ring 5.1%
fast); every other row was met or listed pending, and the faults were caught 3 of 3 (210.7
CPU-minutes). The final head (f852b07) checks each closing placement by a short run and tries the
other side if the detector is busy; the compare bench alone on it (`signoff sim -j 1 --samples 0
signoff/pll.toml compare --corner C`, 19:12 to 19:26 UTC) met every row at tt, ss and ff. No whole
run was made on the final head in this session.

"Extracted" means the ring from Magic's extraction of its drawing (capacitance only, parallel
fingers merged) and every other block from its schematic (transistors with estimated wire loads);
"settling run" means the detector, pump, filter, bias and logic as built with a behavioural ring and
divider fitted to the extracted ring in the same bench, followed by ten reference cycles on
transistors alone; "model" means the loop model fitted at the corner to block runs of that bench.
signoff's own table of a whole run is written by `make results` (doc/results.md holds the table of
the earlier whole run of 1fbe5b1, on the schematic).

| row (specification) | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| range_low | <= 0.6 GHz | 0.531 GHz | ff, 125 C | extracted, osc bench | met |
| range_high | >= 1.0 GHz | 1.114 GHz | ss, -40 C | extracted, osc bench | met |
| band_overlap | >= 30% | 62.9% | ff, 125 C | extracted, osc bench | met |
| overlap_mismatch (10 samples) | >= 30% | 72.3% | tt | extracted, osc bench | met |
| lock_time | <= 10 us | 7.53 us | tt, ff; ss 7.53 us (single run) | model | met (cold start: bias wait, search, gain count, closing, lock flag) |
| phase_margin | >= 50 deg | 56.6 deg | ff; ss 57.4 deg (single run) | model | met |
| jitter | <= 30 ps rms | 26.5 ps | tt | model (an estimate from device noise; ring 20.1, MASH 17.2 ps) | met |
| ref_spur | <= -32 dBc | -77.1 dBc | ss | extracted ring's gain, pump bench | met |
| power | <= 22 mW | 8.53 mW | tt | extracted, loop bench (ten cycles on transistors) | met |
| switchover | >= 450 ps | 457.0 ps | ss | extracted, mux bench | met, thin margin (485.9 ps at tt, 487.6 ps at ff) |
| lost_ref | <= 4 periods | 2.21 periods | ss | extracted, lostref bench (whole run B) | met |
| lost_ref_quiet | 0 flags | 0 | every corner | extracted, lostref bench (2 us locked at 6.01, whole run B) | met |
| locked | <= 100 ppm | 17.3 ppm | tt | settling run at N = 9.99, loop bench | met |
| lock_corners | <= 100 ppm | 43.0 ppm | tt | settling run at N = 6, compare bench (single runs on the final head) | met (24.3 ppm at ss, 16.1 at ff) |
| model_settle | <= 20% | 3.8% | ff | compare bench (settling run against model, single runs on the final head) | met |
| model_overshoot | <= 20% | 13.9% | ss | compare bench (settling run against model, single runs on the final head) | met |
| divider_margin | >= 1.2 | 1.328 | ss | extracted, div bench | met |
| bias_start | 0.95 to 1.05 | 1.000 | every corner | schematic, bias bench | met |
| pump_match | <= 5% | 0.75% | ss | schematic, pump bench | met |
| pump_match_mismatch (5 seeds) | <= 5% | 2.15% | tt | schematic, pump bench | met |
| logic_bench, logic_reset | 0 | 0, 0 | - | RTL (Verilator, Icarus) | met |
| logic_setup, logic_hold, logic_drc | | - | - | - | not built: the logic's flow |
| stretch: jitter_stretch | <= 22 ps | 26.5 ps | tt | model | missed |
| stretch: bandwidth_low, bandwidth_high | 1.5 to 2.5 MHz | 1.91 to 3.38 MHz (4.53 at ss, single run) | ff, tt | model | low end met, high end missed |
| stretch: frac_spur | <= -40 dBc | -52.3 dBc | ss (single run) | model | met |
| stretch: ref_spur_all | <= -32 dBc | -74.7 dBc | ff | extracted ring's gain, pump bench | met |

The single runs at ss are `signoff sim -j 1 --samples 0 signoff/pll.toml model --corner ss` on the
commit after the whole run (2026-12-21 18:25 UTC). The loop needed no new filter or pump codes on the
extracted ring: its measured Kvco is 196 to 287 MHz/V (osc bench), the gain count sets the pump
current from it, and the model's phase margin and lock time are met at every corner.

### The drawn ring

The drawing carries the ring with its new starver ratio, which starts from its balance point in every
band, and the steered band DAC. `signoff run signoff/vco.toml` on it (2026-12-22 00:36 UTC, main
after both were merged) ended SIGNOFF PASS: drc (the kit's KLayout deck and Magic's full rules), lvs
and pex pass, and the planted layout fault (the DAC's dummy fingers left on the unit gate strap) is
caught by lvs. The ring bench (benches/ring.py: VCTRL = VDD - 0.4 V, an ideal 10 uA into one unit
diode, CKV into 20 fF) reads on Magic's extraction:

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| ring_top (band 31) | >= 1.0 GHz | 1.860 GHz | 1.655 GHz | 2.049 GHz | extracted (capacitance) |
| band 0, the same bench | | 0.433 GHz | 0.335 GHz | 0.556 GHz | extracted (capacitance) |

On the bare schematic the same bench at tt reads 3.456 GHz at band 31 and 1.146 GHz at band 0
(`signoff sim -j 1 signoff/vco.toml ring --corner tt --schematic`, 2026-12-22 00:38 UTC), so the
extracted ring runs at 0.54 of it at band 31 and 0.38 at band 0 (0.54 and 0.29 before the starver
change). The block is 58,515 um2 (vco.area_um2, 37,323 before the steered DAC), and the extraction
holds 2,045 fF of wiring (vco.wiring_fF). doc/img/vco_layout.png shows the drawing.

Every DAC unit keeps its operating point whatever its bit. Each group of units has a cascode on
VCAS, which a low-voltage stack of four re-mirror units holds about 0.1 V above a unit's saturation
voltage, and each bit's cascode drain is steered into PB or, through an nfet driven by the bit's
complement, into VDD. The line's 8-unit diode has the same cascode, so each unit copies its 10 uA at
the units' own drain voltage. A band change then leaves the charge on IREFN as it was. The osc
bench's band-step runs (16 to 8, 0 to 16, 0 to 13 and 15 to 16, VCTRL at mid, the frequency over
three ring cycles from 40 ns after the change against the same band's map point started from its DC
point) read at most 0.089% at tt, ss and ff and at -40, 27 and 125 C on the extraction, against
6.56% (16 to 8) and 14.3% (0 to 16) at tt, 27 C on the DAC before (osc bench on each extraction,
2026-12-21 and 2026-12-22). The dumped current counts in the vco's power at 1 GHz: 3.37 mW at tt,
27 C against 2.68 mW before, and up to 4.89 mW at ff, 125 C, where the band for 1 GHz is low and
most bits are dumped (pending vco_power_budget).

The top starvers are narrower than the bottom ones' feed allows (30 um against 44 before, with PM
at 30 um), so the bottom starvers sit in triode at the balance point. With both starvers saturated,
each switch had its source on a starver's high output resistance, the stage gave about 50 degrees of
phase lead, and the ring's loop had too little lag to start at low current when hot (band 0 to 2 at
ss and tt, 125 C). The osc bench now starts every band at VCTRL 0.4 V and at mid-supply from its DC
point with a 1 mV kick, 64 points at each corner and temperature, and all 576 start
(start_stopped = 0).

The loop's configuration simulates the same extraction with its parallel fingers merged: `make
extraction` runs `signoff extract` and layout/merge_fingers.py, which writes each group of fingers
with the same model, size and nets as one instance of m fingers, with their junctions on their own
nets and every wiring capacitor kept (81 instances instead of 321). signoff matches that netlist
against the schematic before any bench runs. The osc bench at tt gave the same figures to five
digits on both netlists at a third of the CPU (doc/failures.md, vco drawn for the extraction).

### Block figures

From the whole run of 72f726a (the ring extracted, the other blocks from their schematics), at tt unless a range over the corners is given; the pfd, cp and bias rows are from the earlier whole run of 1fbe5b1, since those blocks have not changed.

| block | figures |
|---|---|
| pfd | reset pulse 228 to 383 ps (ff to ss), UP/DN skew 1.2 to 3.2 ps, RLOST after 18.2 to 33.1 ns without REF, 0.13 mW |
| cp | Icp 10.0 to 159.8 uA over the 16 codes, up/down mismatch 0.16 to 0.75% (2.15% worst over 5 mismatch seeds), charge slope 99.3 uA against pulse width, 0.66 mW |
| vco | 0.20 to 1.84 GHz over the DAC at tt, 27 C on the extraction (0.057 GHz at ss, -40 C to 2.54 GHz at ff, 125 C), Kvco 223 MHz/V (171 to 309 over the corners), CKV duty 49.3 to 51.1% (47.9 to 51.9% over every corner and temperature), 2.6 mW at 1 GHz, starts from its balance point in every band at 0.4 V and mid VCTRL at every corner and temperature (osc bench alone at each corner after the starver change, 2026-12-21, and a development sweep of 576 start points) |
| div | every modulus and change correct to 2.81 GHz (1.47 times the extracted ring's top; 1.33 at ss), FB high at least 4.0 CKV periods |
| bias | IREF 9.995 uA, back to 1.000 of it after every supply ramp, every line within 1% in 134 to 177 ns, 0.14 mW |
| mux | shortest CLK_OUT pulse 485.9 ps over 37 hand-over cases with the extracted ring at 1.0 GHz (457.0 ps at ss, 487.6 ps at ff), duty distortion 0.7 to 9.6 ps |
| loop | 8.53 mW in all at 1.0 GHz (N = 9.99), phase error against the ideal grid 115 ps in range, 21.8 ps fit residual, lock flag 1.18 us after release |
| model | lock 7.53 us, phase margin 56.6 to 61.0 deg (57.4 at ss, single run), bandwidth 1.91 to 3.38 MHz (4.53 at ss), fractional spur -52.3 to -57.1 dBc |

## CPU time

One ngspice a run, one thread, and signoff runs the benches side by side on every core. Each bench
notes its own CPU (the bench and its simulations) at its end, and `make cpu-table` sums them; the
table below is that sum for the whole run above (on the extracted ring), faults included, with
every core busy. The whole run took 35 minutes of wall time on 8 cores, from the start of .ci/run.

| part | bench or fault | runs | CPU a run (s) | CPU in all (min) | budget (min) |
|---|---|---|---|---|---|
| spec | lostref | 3 | 1084 to 1395 | 62.4 | 30 |
| spec | compare | 3 | 578 to 789 | 33.3 | 36 |
| spec | osc | 19 (3 corners x 3 temperatures, 10 mismatch samples) | 38 to 195 | 30.7 | 20 |
| spec | pump | 8 (3 corners, 5 mismatch seeds) | 21 to 344 | 18.3 | 14 |
| spec | loop | 1 | 854 | 14.2 | 25 |
| spec | div | 3 | 156 to 272 | 9.9 | 8 |
| spec | model | 3 | 2 to 350 | 9.4 | 15 |
| spec | mux | 3 | 160 to 175 | 8.4 | 8 |
| spec | bias | 3 | 52 to 60 | 2.8 | 2 |
| spec | logic | 1 | 41 | 0.7 | 3 |
| faults | lf_c2_large (model) | 3 | 2 to 277 | 7.6 | 20 in all |
| faults | cp_down_group_short (pump, 5 seeds) | 5 | 18 to 29 | 2.0 | |
| faults | override_on_rlost (logic) | 1 | 39 | 0.7 | |
| | all | 56 | | 200.3 | 180 |

The sum, 200.3 CPU-minutes (236.6 in the whole run before, on the schematic), is still over the 180
that a 2-core CI allows, and the model bench and its fault stopped early at ss (about 4 CPU-minutes
more had they run). On 2 cores the run would take at least 100 minutes. Every bench run is under 30
CPU-minutes. The cuts of this attempt: the mux bench replays the tuned ring's output stage in its
hand-over decks (20.1 to 8.4), the pump's DC sweeps and flag thresholds, the bias bench's ramps, the
lostref quiet run's measured lock, and the loop's benches simulate the extraction with its parallel
fingers merged, at a third of the CPU of Magic's own netlist. signoff/pending keeps the row
(ci_cpu_budget, attempt 3 of 3). `signoff run signoff/vco.toml`, which `make test` runs before the
loop's sign-off, adds about two CPU-minutes.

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
