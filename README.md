# plumsa: a fractional-N ring PLL clock generator for SKY130

plumsa is a clock-generator IP for SoC cores on SkyWater's SKY130 (sky130A, 1.8 V core devices):
0.6 to 1.0 GHz from a 100 MHz crystal reference, 1.8 V within 5% either way, -40 to 125 C. A type-II
charge-pump loop around a three-stage current-starved ring with a 5-bit band DAC, a TSPC
multi-modulus divider (5 to 12) driven by a second-order MASH, and a glitch-free output mux that
starts on the reference and hands over to the PLL. The analog blocks are hand-written transistor
subcircuits on the kit's sky130_fd_pr devices; the logic is synthesisable SystemVerilog,
co-simulated with the transistors through ngspice's d_cosim.

This is the first cut (issue 2): every analog block exists in transistors and the whole loop
locks at the typical corner. Band search, lock and lost-reference detection, the loop model, the
drawn ring, the flow, bring-up code and the datasheet are not built yet; they stand on the pending
list (signoff/pending) with their reasons.

## Block diagram

    REF_IN --+---------------------------------------------------------------+
             v                                                               v
          [pfd] --UP/UPB/DN/DNB--> [cp] --> [lf] --VCTRL--> [vco] --CKV--> [mux] --> CLK_OUT (1 pF)
             ^                   ICP, FRZ, PRE, VHI/VLO      ^ BAND          ^ SEL, ACK, POR
             | FB                                            |               |
          [div 5..12] <--------------- CKV ------------------+               |
             | P3..P0 (latched inside div)                                   |
          logic (rtl/, SystemVerilog): first-cut sequence, MASH 1-1 ----------+
                                                    [bias] -> IREF line to cp, vco

| block | file | what it is |
|---|---|---|
| pfd | blocks/pfd.spice | REF input buffer, tristate NAND phase-frequency detector with reset delay |
| cp | blocks/cp.spice | cascoded current-steered pump, replica (dump) amplifier, 4-bit current, freeze, preset, VHI/VLO flags |
| lf | blocks/lf.spice | second-order passive filter, res_high_po and MIM |
| vco | blocks/vco.spice | three-stage current-starved ring, 5-bit binary band DAC, V-to-I of VCTRL, level restorer |
| div | blocks/div.spice | TSPC 2/3 cells with extension, moduli 5 to 12, modulus latched at the cycle boundary |
| bias | blocks/bias.spice | beta multiplier with start-up, 10 uA gate line |
| mux | blocks/mux.spice | glitch-free two-flop clock mux with POR and per-side resets, tapered buffer into 1 pF |
| top | blocks/pll.spice | wires the seven blocks (not a listed cell) |
| logic | rtl/*.sv | MASH 1-1, first-cut sequence, d_cosim wrapper |

Port senses and conventions: doc/interfaces.md. The logic's rules: doc/logic.md.

## The two commands

    make sim     # the whole transistor loop at tt (N = 9.99), its figures, and doc/img/lock_tt.png
    make test    # what CI runs (.ci/run): the logic lint, the pending list, then the whole sign-off

Both need the machine's EDA tools (ngspice 45 with d_cosim, Icarus Verilog, Verilator) and the kit
under $PDK_ROOT; .ci/run installs the Python packages (requirements.txt).

## Sign-off

The project needs `signoff`, the machine's sign-off command: `signoff run signoff/pll.toml` judges
every row of the specification's locked limits (signoff/pll.limits.toml, an equal copy of the
steering side's lock) from the project's benches. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failing item is on signoff/pending with
its reason; that is where this first cut stands. signoff's kind models does not check that the
corners are there, that blocks are transistors, or that a figure comes from a simulation: the
project makes sure of each (every bench simulates the listed transistor blocks at the corner
signoff gives it, and prints only what it measured in that run).

RESULTS_PLACEHOLDER
