# plumsa: design failures

Each design failure met while building the IP: what failed, its cause, and the fix. Newest last.

## vco (ring, band DAC, restorer)
- Ring at l = 0.3 topped out at 0.9 to 1.0 GHz with wire loads. Cause: two stacked devices a stage,
  each at twice the minimum length. Fix: switching inverters at l = 0.15 (flicker then rides on the
  starvers and the DAC).
- Starvers at l = 0.3 compressed the top of the range: band spans fell from 321 to 70 MHz and steps
  from 86 to 31 MHz across the bands. Fix: starvers at l = 0.15, and a resistor under the top
  mirror's diode that boosts the current at the high bands.
- The ring died at band 0 with wide starvers or low-Vt switches: it decayed to a 0.5 to 0.9 V sine
  that the restorer never crossed. Cause: charge stored on the starver-to-switch nodes and
  overlapping thresholds. Fix: narrower starvers and regular-Vt switches.
- CKV duty was 59 to 61% at the low bands. Cause: unequal top and bottom starver currents
  (short-channel mirrors at different drain voltages). Fix: a wider bottom mirror diode (ratio 1.6
  instead of 2) and a retuned restorer threshold. Still corner-dependent: 46.8 to 48.6% at ss and
  up to 54.5% at ff (osc bench, signoff sim at each corner); open against DR14, not a locked row.
- The osc bench ran out of CKV edges: the first point's period was unknown and one -40 C run got
  12 of the 13 edges it needed. Fix: a coarse first run sizes the window, and 24 cycles a point.

## div (TSPC 2/3 chain)
- TSPC first stage: with the clocked pfet at the supply end of the stack, stack nodes shared charge
  onto the dynamic node while the clock was high and the cell's output flipped. Fix: the clocked
  pfet next to the dynamic node.
- Modulus 9 divided by 5 at 2.4 GHz (tt): buffers on the chain's control nodes made the ripple
  slower than one CKV period, so the register's update raced the third cell's clock. Fix: the
  chain's control clocked from the first cell's output with no buffers, a bigger CKV buffer.
- Re-sampling the modulus control on the first cell's output edge was tried to relax timing; an
  edge model of the chain found no register timing that keeps a change consistent. Dropped.
- FB was high for only 1.91 CKV periods (the retimer's rising edge 36 ps slower than its falling
  edge). Fix: a second flop and a NAND stretch FB to 3 to 4 CKV periods.
- The retimer's own clock inverters made it miss its input at 3.0 GHz (tt), so FB never rose.
  Fix: clock it from the input buffer's pair.

## pfd, cp, lf
- Dump follower overloaded: with 20 uA tails the dump node went to 0.02 V or 1.75 V whenever one
  current was steered to VCTRL (a class-A follower carries at most its tail). Fix: 40 uA tails and
  a 4 pF MIM reservoir, which covers short pulses; long pulses (acquisition) still drive the dump
  node near a rail: open, not measured against the spur yet.
- UP/UPB skew 9.8 ps at ff once the pump loaded the detector: the complement driver's pull-up made
  UPB rise early. Fix: pull-up trimmed from 2.5 to 1.6 um; skew <= 7.8 ps at every corner.
- First-cut reset pulse 735 ps: a weak NOR and long-channel delay stages. Fix: stronger NOR, flop and
  chain sizing; 196 to 376 ps over the corners.
- Preset level 23 mV low at tt: the string's top enable pfet was about 94 Ohm against the nfet's
  29 Ohm. Fix: pfet widened, the string's end resistors shortened by the switch resistance.
- The preset takes 1.4 to 2.4 us to settle within 10 mV from 0 V, not well under a microsecond:
  the filter's own R x C1 (360 ns) seen through the VCTRL port limits any driver. Open: a preset
  path to the C1 node needs a port on lf; the loop run starts from the operating point with the
  preset already holding VCTRL, so it does not wait on this.
- Bench: `uic` in the pump decks skipped the operating point, so the pump ran without IREF (its
  power read 0.06 mW). Fix: .ic on the filter nodes without uic.

## logic and co-simulation (d_cosim)
- A second Icarus d_cosim instance is refused ("This VVP simulation has already run"): Icarus runs
  one simulation a process. Fix: the behavioural divider of the stand-in loop runs in Verilator.
- Two d_cosim instances with the default irreversible=1 crash ngspice (segfault after a duplicate
  warning). Fix: irreversible 1 and 2.
- A missing co-simulation library only prints "d_cosim failed to load simulation binary" and ngspice
  still exits 0. Fix: the loop bench checks its log for it (benches/cosim.py, check_log).
- The loop with the transistor divider failed in its operating point: FB solved to the latches'
  metastable mid-rail point, right on the input bridge's threshold ("Convergence problems at node").
  Fix: .ic 0 on each transistor block's outputs that reach a bridge or a ring.
- The behavioural ring's phase node had no DC path (singular matrix). Fix: its integrator is fed only
  after t > 0, with 1 TOhm to ground.
- One d_cosim port carries at most 32 bits: the straps (29 bits) could not join the input vector.
  Fix: the straps are build parameters of the wrapper (register values, fixed a run).
- Yosys's read_slang refused the lost-reference flag written with an asynchronous set and an
  asynchronous reset ("multiple asynchronous loads unsupported"). Fix: the flag keeps only its
  asynchronous set, gated off during reset, and the sequencer clears it on REF while in reset.
- The first full logic synthesised to 2913 cells against the 3,000 budget, with lpflow cells picked
  by abc. Fix: T128 kept in the divider's register, D stored instead of its shifted step, three count
  bits watched for a dead FB, stored distances cut to 12 bits, band and Icp fields read from the
  register copy instead of a second copy; lpflow cells excluded: 2751 cells.
- The smoke test's behavioural loop rang at N = 6 and 9 and its lock detector rightly never fired:
  the ring model cleared each proportional kick after the half period that should have used it, and
  the detector model restarted a pulse on a second REF edge. Fix: the kick is taken when the half
  period is computed, a pulse runs from its first edge; lock at every ratio tested.

## whole-loop simulation cost (DR9)
- The first whole transistor loop ran at about 2.3 CPU-s a nanosecond (682 s for 300 ns at tt),
  hours for the loop run. Cause: 645 transistors evaluated at every step of a 1 GHz loop (about 64
  steps a ns), a quarter of the steps rejected, and the default tolerances. Measured on 40 ns:
  KLU, reltol 3e-3, trtol 10 and device bypass took the analysis from 105 s to 55 s. The divider
  (218 transistors, 8.4 s of a 40 ns run) and the mux (158, 6.8 s) cost most; the ring with its bias
  1.3 s. Fix in progress: fewer devices toggling at the CKV rate in div and mux, and a shorter run
  (0.7 us from closing to handover, then the 2 us window).

## bias
- A pfet of w = 0.42, l = 20 landed in a model bin that aborts at ss ("Pclm is not positive").
  Fix: two l = 8 pfets in series.
- The first cut gave 5.4 uA: the w = 4, l = 4 pfet mirror needed 1.42 V of gate drive, leaving the
  K = 4 nfet only 0.38 V of drain. Fix: pfets w = 8, l = 2 and a shorter resistor.

## mux
- The POR delay chain of l = 4 inverters took about 45 ns a stage pair and held the CKV side cleared
  long after POR fell; the bench's outcome check caught it. Fix: l = 1.5, about 6 ns.
- Clearing the ring's output flop from POR races the ring's rising edge: 234 ps pulses at CLK_OUT.
  Fix: POR clears only the first CKV flop; a delayed POR clears both (for a dead or stuck ring).

## div, second version (simulation cost)
- The first divider had 218 transistors and cost 8.4 s of every 40 ns of loop (the ring with its
  bias 1.3 s). Fix: a chain of three TSPC 2/3 cells with two flops each, FB decoded from the
  chain (high M - 1 CKV periods), the P latch opened only in the last CKV period of a cycle; the
  retiming flop, FB stretch flop, CKV buffer and static P register went: 94 transistors, about
  0.45 of the cost, latency one FB period instead of two.
- Above about 2.9 GHz (tt) odd moduli divided one short: the one-period path through the first two
  cells into the first cell's modulus input missed setup with 25 fF on the first cell's output.
  Fix: separate input-stage and output-stage widths in the TSPC cells, minimum input stages in
  the second cell.
- P latch hold: with its pfet gated by FB it was still on at FB's mid-crossing, where the
  co-simulated logic moves P. Fix: gate it from the decoded last-period signal, off before FB rises.
- A cost deck of ring, bias and divider without an initial condition on CKV went through gmin
  stepping and left the bias in a wrong state (IREF line 0.93 V instead of 0.755 V) that relaxed for
  tens of ns. Every loop deck sets CKV low for its operating point; the bias's behaviour there is
  open (not seen in the bias bench's ramps).

## mux, second version (simulation cost)
- The first mux had 158 transistors and cost 6.8 s of every 40 ns of loop; its bench took 13 to 15
  CPU-minutes a corner. Fix: 8-transistor C2MOS master-slave flops with one clearing nfet each, a
  POR delay from one long pfet, REF gated by a NAND and both sides joined in one OAI21, two
  inverters into 1 pF: 78 transistors, about 0.55 of the cost; bench 4 to 5.5 minutes a corner.
- TSPC flops, tried first: their outputs followed the precharged internal node at each sampling
  edge (a held 0 rose to 1.2 V at each REF fall), which could raise a false request or ACK. Fix:
  C2MOS flops, which have no precharge.
- One OAI22 for both gated clocks: the idle REF side's device shifted the CKV path's delay by 15 to
  30 ps with REF's level; high pulses fell to 474 ps. Fix: gate REF first, then an OAI21.
- POR delay from an l = 20 pfet took 12 ns, and RSTCKV through the same delayed path let REF take
  over too late (the CKV-stopped-high case ended on neither clock). Fix: l = 10, and RSTCKV
  clears the second flop directly.
- With POR low, SEL low and reltol 3e-3, the mux's operating point needs gmin stepping, which
  leaves the bias in its wrong state (see div above). Every deck starts with POR high (the loop
  bench drives POR from the reset pin from t = 0).

## pfd and cp, second version (simulation cost)
- The first detector (86 transistors) and pump (136) cost about 6.5 s of every 40 ns of loop. Fix:
  six-transistor edge flops with a keeper and a NOR reset with no extra delay stages (42
  transistors); in the pump each binary group one instance with m = 2^i, switched with 3 devices,
  steering onto one node that FRZ separates from VCTRL, a fixed preset tap that PRE1 shifts, and
  five-transistor flag comparators (85 transistors): about half the cost; pump bench 2 to 4
  minutes a corner instead of about 8.
- A series FRZ switch in each of the up and down paths left the node between it and the steering
  switch floating while frozen: 0.175 mV of drift in 500 ns at tt. Fix: both paths meet at one node
  joined to VCTRL by one transmission gate that FRZ opens (0.004 mV).
- A lone pfet passing the preset's mid tap was weak from body effect at 0.9 V: mid came out 18 mV
  low. Fix: the nfet half of a transmission gate added.
- Flag comparators with single unit-current loads were 19 and 33 mV off at tt (nfet/pfet unit
  current ratio). Fix: mirror-load stages with the inputs swapped.
- Down switch and freeze gate in series starved the down cascodes of Vds at VCTRL 0.4 V at ss:
  1.35% mismatch. Fix: wider down switches and freeze gate, 0.90%.
- The detector's first cut with two l = 0.3 delay inverters gave a 415 ps reset pulse at tt, over
  the 400 ps limit. Fix: no extra stages; the NOR's pull-up sets the pulse (269 ps).

## loop (whole transistor loop at tt)
- The MASH-driven loop with the first transistor divider (latency two FB periods) locked, but the
  loop deck's mux came up with ACK high for the first nanosecond: the mux's flops power up anyhow in
  the operating point and the logic's POR reached the mux only after the co-simulation's bridge.
  Fix: the deck drives POR from the reset pin itself, high from t = 0 (as the chip's reset would).
- With the loop closing from the preset and the fit window 0.5 us after closing, the whole run gave
  425 ppm (locked row failed, signoff run on a clean clone). Not a divider fault: a 1.3 us rerun of
  the same deck counted every FB period against the latched modulus (107 periods, none wrong) and
  showed FB lagging REF by 4.5 ns after closing, decaying only to 0.8 ns at 0.7 us and 0.24 ns at
  1.25 us. Cause: the loop closes with FB's phase anywhere in the REF period, and the phase error
  decays with the filter zero's slow tail (about 0.45 us an e-fold); over a 2 us window the
  remaining drift reads as a frequency error. Fix: 1.8 us from closing to the handover, so the
  window starts with a few ps of phase error left. A phase-aligned closing (close on an FB edge
  near a REF edge) would shorten it; it belongs to the sequencer of the next issue.
- With 1.8 us from closing to the handover the locked row passed at 63 ppm, not the few ppm the
  settling alone would leave: 0.5 us means of the CKV frequency wander by +-300 ppm with a period
  near 1 us (same run). Cause: at N = 9.99 the undithered MASH puts its fractional tone at 1 MHz,
  inside the loop's 2.6 MHz bandwidth, and a 2 us least-squares fit over two periods of it reads
  tens of ppm. Open (pending locked_margin_fractional): dither the MASH's last bit, and measure the
  pump's charge error on long pulses, which can fold quantization noise down.

## divider at ss
- divider_margin missed at ss in the whole run: fmax 2.19 GHz against the ring's top 2.04 GHz
  (1.07, limit 1.2). Cause: the one-period path CKV -> first cell -> boundary decode -> first cell's
  modulus input at 125 C and 1.71 V, all regular-threshold devices; the bench had been run at tt
  and ff only. Fix: lvt nfets on that path's edges (10 devices; the kit's pfet_01v8_lvt starts at
  l = 0.35, slower here), wider output stages on the second cell's mod flop, a wider input pfet on
  the first cell's: fmax 2.59 GHz at ss (1.27), 3.06 at tt (1.46), 3.83 at ff (1.79), still 94
  transistors (signoff sim div at each corner). Widening the boundary NAND instead broke odd
  moduli at ss (a glitch on its output at the start of each cycle).

## closed-loop benches (lostref, compare)
- The whole loop costs far more than the budgets assumed. A 100 ns run at N = 6.01 (33 ps steps,
  tt) took 65 CPU-s with device bypass off, 51 s with bypass on, 40 s with bypass and without the
  twenty control-line buffers, and 36 s with the second-version detector, pump and filter in place
  of the static detector, timer and preset to C1. That is about 610 CPU-s a simulated microsecond
  at 600 MHz, against the 204 (0.6 of 340) the budgets took, and each loop run measured in the
  benches came out at 600 to 800 CPU-s a microsecond on the shared machine. The compare bench
  took 1621 and 1755 CPU-s at tt against 12 CPU-minutes a corner, the lost-reference bench 4137 CPU-s
  (its quiet run of 3.29 us alone 2815 s) against 10. Open: the budget holds only with a cheaper
  loop (fewer devices in the detector and pump, or the static control buffers shared).
- The lost-reference bench's first run at tt stopped at signoff's 45-minute time-out inside its
  quiet run, which the shared machine stretched to more than 45 minutes of wall time; the time-out
  is now 120 minutes a corner (90 for the compare bench).
- Each short ring run (ring, bias, divider and mux at one band and VCTRL) takes 8 to 18 CPU-s,
  about 4 of them loading the models, so the band bisection for both ratios costs about
  2 CPU-minutes of the lost-reference bench at each corner.
- The compare bench's first run at tt opened its settled window at the 5% settling time of the
  closing (0.68 us) and read 168.6 ppm against 100. Cause: 5% of the 1.7% frequency step is
  850 ppm, and the phase error was still decaying along the filter zero's tail; the model on the
  same state reads -209 ppm over that window, -36 ppm from 1.0 us and under 1 ppm from 1.5 us.
  Fix: the window opens once the phase error stays within 20 ps of its final value, and the run
  is planned from the model's forecast of that time: 29.8 ppm at tt over 1.26 to 1.90 us.
- The whole-loop deck's operating point goes through dynamic gmin stepping. The bias line came
  out at 0.755 V (its right state) at tt, but the gmin path is the one that left the bias in its
  wrong state before.
