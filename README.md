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
Nothing is drawn yet: every figure below comes from the schematic (transistors with estimated wire
loads) or from the loop model fitted to it, and says which.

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
| vco | blocks/vco.spice | three-stage current-starved ring, 5-bit binary band DAC on a filtered line, V-to-I of VCTRL, level restorer | see the file |
| div | blocks/div.spice | TSPC 2/3 cells with extension, moduli 5 to 12, modulus latched at the cycle boundary | 73 |
| bias | blocks/bias.spice | beta multiplier with start-up, one mirror line for the pump and one for the ring | 14 |
| mux | blocks/mux.spice | glitch-free two-flop clock mux with power-on reset and a reset for each side, tapered buffer into 1 pF | 48 |
| top | blocks/pll.spice | wires the seven blocks (not a listed cell) | |
| logic | rtl/*.sv | sequencer, band search, gain count, lock and lost-reference detectors, MASH, APB3 registers, d_cosim wrapper | 2,794 cells (yosys, sky130hd) |

Port senses and conventions are in doc/interfaces.md. The logic's sequence and rules R1 to R4 are in
doc/logic.md.

## The two commands

    make sim     # the loop bench at tt (N = 9.99): locked and power figures, and doc/img/lock_tt.png
    make test    # what CI runs (.ci/run): lint, smoke, unit tests, the pending list, then the whole sign-off

Both need the machine's EDA tools (ngspice 45 with d_cosim, Icarus Verilog, Verilator, yosys) and the
kit under $PDK_ROOT. .ci/run installs the Python packages of requirements.txt and runs `make test`.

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

RESULTS_INTRO

RESULTS_TABLE

## CPU time

CPU_INTRO

CPU_TABLE

## Long runs

Runs that a sign-off bench can't afford are make targets, and doc/long_runs.md records their results,
failures too: `make compare-whole CORNER=tt` runs the compare bench's whole transistor loop (about 30
CPU-minutes a corner).

## Repository

| path | contents |
|---|---|
| blocks/ | the seven leaf blocks (one subcircuit a file) and the top, pll.spice |
| rtl/ | the logic and its d_cosim wrapper |
| benches/ | the command benches that signoff runs (osc, pump, div, bias, mux, loop, logic, model, lostref, compare), their deck helpers, the co-simulation build (cosim.py), behavioural stand-ins for the settling runs (behav/), the plot scripts and the CPU table |
| model/ | the loop model (pll_model.py) |
| signoff/ | pll.toml (the configuration), pll.limits.toml and vco.limits.toml (locked copies), pending (open items) |
| tests/ | unit tests of every measurement, the logic smoke test, the blocks check, cases/ (logic bench cases) and faults/ (planted faults) |
| doc/ | interfaces.md, logic.md, design_review.rst (the review table), failures.md (design failures, cause and fix), long_runs.md, results.md (generated by `make results`), img/ (plots) |

## Plots

- doc/img/lock_tt.png: the loop bench's settling run at tt (VCTRL and the ring's frequency against
  time), made by `make sim`; its title names the run.
- doc/img/tuning_tt.png: the ring's tuning curves at tt, 27 C, made by `make osc`.
- doc/img/phase_noise_tt.png: phase noise by source at tt from the model bench (an estimate), made
  by `make noise-plot`.
