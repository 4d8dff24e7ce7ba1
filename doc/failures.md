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
- Jitter row, attempt 1: 86.3 ps at tt (model bench; ring 84.3, quantization 18.7 ps). Cause: the
  ring current is a copy of the 10 uA bias line, so that line's white and flicker noise and the
  re-mirror's moved the whole ring current (the bias line was about five times the ring's own
  devices at 1 MHz); of the ring's own devices, the bottom mirror diode ND (l = 0.15) dominated, its
  flicker copied by all three bottom starvers. Fix: the DAC's gate line is filtered (400 kOhm and
  7.2 pF, a pole near 40 kHz) behind a bypass that a timer opens 180 to 320 ns after the supply, and
  the bottom diode runs at l = 0.3. Jitter 28.6 ps at tt (ring 24.3 ps), met with little margin;
  the bottom diode (about 12 ps) and the bottom starvers (about 5 ps each) still lead.
- Bottom starvers at l = 0.3 with the diode (26.6 ps at tt, ring 21.7 ps) stopped band 0 at 125 C
  at tt (a 0.5 V sine near 0.6 GHz or a stable balance point). Cause: the larger starver-to-switch
  node (see the start failure below). Fix: starvers back at l = 0.15, only the diode at l = 0.3;
  the mirror's ratio then moves with the corner.
- The noise bench's kick fit failed on the ring with the l = 0.3 bottom mirror (edge residual 20 ps,
  above 2% of a period): its first periods after the initial condition still settle by 2%, and the
  fit took every edge before the first kick. Fix: only the edges of the last four cycles before the
  first kick enter the fit.
- The ring does not start from its balance point at the lowest bands at ss (osc bench's start
  check, 0.5 fC on one ring node). At 125 C the balance point is stable in band 0 at VCTRL 0.4 V
  and at mid, and at 27 C in band 0 at 0.4 V; with l = 0.3 bottom starvers, 27 C band 0 at 0.4 V
  instead settled into a 0.29 V sine near 0.5 GHz that the restorer never crosses. Cause: with the starvers saturated, the switches' sources are
  held only by the starver-to-switch nodes, so at balance a stage's gain falls to about the ratio
  of those nodes' capacitance to the ring node's, and the only small-signal mode is a fast one fed
  from those nodes whose swing the starver current limits. Tried: a parallel unstarved inverter
  (w = 2 and 1) starts every case but holds band 0 near 0.7 GHz at ss, above the range's low end;
  a weak keeper latch on each node starts 125 C but stops 27 C and -40 C; wider bottom starvers
  and 100 fF on the starver-to-switch nodes start a 0.5 to 0.9 V mode at 0.7 GHz. Open: a start-up
  kick that acts only while CKV stands still.
- Duty-correcting restorer, attempt 2 (the restorer of the first cut switched at a fixed level, 57 to
  60% at ff and -40 C). The ring node's waveform is close to a triangle whose centre moves with the
  corner: crossing its mean gives 48.6 to 50.6% at every corner, crossing VDD/2 gives 40 to 51%.
  Tried, in a standalone deck (one band point, 40 ns, ring with bias, divider and mux):
  - A comparator of n3 against the mean of the three ring nodes (three resistors and a capacitor,
    no fundamental in the sum, so it settles in a few ns). A complementary self-biased pair stuck
    with its output high at ff, -40 C. Complementary low-Vt pairs with mirror loads swung only 0.46
    to 1.31 V at their output and added 5 to 7% duty of their own (CKV 42 to 53%), cost 0.15 mW and
    slowed the ring by 5% through their gates. Dropped.
  - A duty loop (CKV's mean against VDD/2, integrated) can't be judged by the osc bench, which runs
    each point 24 cycles from an operating point where CKV stands still, so a loop state with a time
    constant above a few ns starts at a rail. A charge pump of IREF copies steered by CKV into the
    coupling node (the coupling capacitor as the integrator) settles in that time but read 40 to
    49%: the sources' drain nodes follow the node's 1.6 V swing and the charge they share each cycle
    is as large as the pump's own. A capacitive divider on the node cut the swing and slowed the
    ring by 35%. Not finished.
  - AC coupling biased from a separate self-biased inverter: 44 to 49% after 24 cycles, because
    its 3.7 ns time constant is not shortened by the stage's gain.
  Fix: each ring node AC-coupled (50 fF) into an inverter biased by 75 kOhm from its own output,
  which settles within the bench's 24 cycles; p:n of 2 gave 46.6 to 49.4% (ss, -40 C lowest), p:n
  of 3.3 at w = 5/1.5 gives 48.4 to 51.5% in the standalone deck at ss, tt and ff over -40 to
  125 C and keeps the ring within 4% of its old frequency. A slip in the first netlist shorted a
  dummy stage's output to the second stage's input node (both named r2); its 0.2 mW extra supply
  power showed it.
- The AC-coupled restorer ran band 0 faster at the hot corner: range_low read 0.623 GHz at ff,
  125 C (osc bench), against 0.574 GHz with the first cut's restorer; the mid bands moved by under
  4%. Fix: I0 at 5 units instead of 6 (0.580 GHz in the standalone deck). The restorer's three
  first stages also raise power_mw_1g at ff from 1.82, 2.11 and 2.28 mW to 2.07, 2.29 and 2.73 mW
  (-40, 27 and 125 C); open.
- The AC-coupled restorer failed the osc bench below about 0.25 GHz, and it is not in the ring
  (blocks/vco.spice keeps the first cut's restorer; the attempt stays on its own branch of the
  project's history). At ss, 27 C band 0 gave fewer than 6 CKV edges in 240 ns, and at tt and ss,
  -40 C a later point ran out of edges (`signoff sim -j 1 --samples 0 signoff/pll.toml osc --corner
  ss`, and `--at temp=-40` at tt and ss). Cause not found. Suspected first: the 75 kOhm
  self-bias pulls the coupled node back across the trip point within about 3 ns (0.7 R C), shorter
  than the low bands' half periods of 2 to 10 ns; but 600 kOhm (0.7 R C about 23 ns) failed the
  same runs, and no waveform of a failing point was read before the restorer was taken out.
  Open (vco_duty_budget, attempt 2 of 3): a restorer whose bias does not cross the threshold
  between edges, for example a replica-biased input with hysteresis.
- Duty-correcting restorer, attempt 3. A standalone deck (ring with bias, divider and mux, one band
  point a run) showed that the ring's DC balance point follows the centre of n3's triangle within
  35 mV at every corner (0.73 V at ff, -40 C, where n3 swings 0 to 1.41 V), while the first cut's
  restorer switched near 0.9 V. Its first stage is now a starved copy of a ring stage on PB and NB,
  with switches a quarter of the ring's, so it trips near the ring's own switching point; n1 and n2
  carry equal copies of it, each loaded by a copy of the second stage. A full quarter copy,
  starvers included, over-corrected (CKV 48.2% at ff, -40 C and 56.5% at ss, 125 C, band 6 at mid),
  because its output is again a slow ramp read by a second stage of fixed threshold. With its
  starvers at 0.4 of the ring's the stage sits between the ring's trip point and a plain
  inverter's, and a second stage of p:n 2.7 centres CKV: 49.1 to 51.5% at the standalone deck's
  points at ss, tt and ff from -40 to 125 C, band 0 included, and the same starts stop as before
  (band 0 at ss, 27 and 125 C).
  The osc bench then read CKV's duty 48.5 to 51.8% at ss, tt and ff at -40, 27 and 125 C (lowest
  at ss, -40 C, highest at ff, 125 C), inside the budget. The larger gates on the ring nodes slow a
  band by 1 to 3% (range_high 1.132 GHz at ss, -40 C against 1.170) and the copies' crossing current
  adds about 4% at a band, so power_mw_1g at ff reads 2.01, 2.20 and 2.59 mW at -40, 27 and 125 C
  against 1.82 to 2.28 mW (open).
- The drawn restorer's outputs carry more wiring than the schematic's estimate: 6.8 to 7.1 fF on
  r1, dm1 and dm2 (2 fF in the schematic) and 19.9 fF on r2 (none), once the first stages sit
  beside their second stages (21 to 24 fF before, with the second stages at the column's foot).
  Loaded so in the standalone deck, the first stage's output is slower and CKV falls to 43.8% at
  ff, -40 C (band 6 at mid), 48.5 to 48.7% at the other corners. Open: starvers at 0.67 of the
  ring's with a second stage of p:n 2.5 gave 48.4 to 51.5% with those loads at five points of the
  same deck (ff at -40 and 125 C, ss at -40 and 125 C, tt at -40 C), not yet run in the benches.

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
- The logic bench logged ACK only when a clear moved it, never when the mux's own flops did, so
  every hand-over looked missing. Fix: ACK is logged wherever it changes.
- The logic bench counted moduli other than Nint from the moment PRE went to mid-supply, while the
  MASH's run input still takes two FB cycles to reach the gated clock; the search itself was right.
  Fix: the modulus is watched from the end of the 16-cycle preset wait that precedes every search.
- The logic bench timed the drift freeze from the comparator's first rise, but the pump's ripple
  makes VHI chatter near its threshold for hundreds of ns. Fix: the run is timed from the first of
  the REF rising edges that saw the comparator high without a break, as the logic samples it.
- The logic bench first judged the lock flag by the ring's instantaneous frequency, which carries the
  pump's ripple. Fix: the flag is judged on the detector's own terms (UP and DN low at the REF falling
  edges before it, FB count over the last 60 cycles), and the mean frequency there is printed.
- The lock flag stayed 1 with REF lost while locked (logic bench: lost_locked_low, lost_locked_high,
  back_locked): it is a REF register, and REF had stopped. Fix: LOCK is cleared by the
  lost-reference flag itself, and STATUS.lock by the flag synchronised into PCLK; the bench now
  also reads STATUS.lock while parked.
- With the ring out of reach (gain cut to 5%, nocal_no_reach) the lock flag rose with VCTRL at a
  rail and the ring about 1% off: the slow phase slip passed both windows and the 32-cycle quiet run
  now and then, so lock, loss of lock and new searches followed each other and STATUS.error never
  came. Fix: VHI and VLO are part of the quiet run.
- The lock flag rose with the ring's mean frequency over the 63 cycles before it still -1.69% to
  +0.76% off N in the sweeps: the UP and DN samples see only phase errors beyond 5 ns, so a 32-cycle
  quiet run allows 3%. Fix: the quiet run must span both windows (64 cycles): -0.84% to +0.50%,
  lock 0 or 0.32 us later.
- With ACK and the bus unknown while reset was held, band, Icp, FRZ, PRE and PSLVERR were unknown (25
  bits over pll_logic and pll_cosim; the reset test counted only after release). Cause: the held
  controls reset only once ACK shows REF, and PSLVERR followed the bus. Fix: the held controls also
  reset after four REF cycles of reset, PSLVERR is 0 in reset, and the reset test counts unknown
  outputs while reset is held, from its fifth REF edge on.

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
- The lines were slow to settle. With one line for every block, about 94 unit gates (4 pF) hung on one
  10 uA diode and rose in about 0.3 us. With a line for each block, the ring's 68 DAC gates still
  held IREF_VCO 4% low 200 ns after a 1 ns supply ramp, and the start-up's sub-uA pull-up delayed
  the core by about 30 ns. Fix: the ring re-mirrors its line into an 8-unit diode at 80 uA that
  carries the DAC, the start-up pulls up with about 3 uA, and a follower lifts the pump's line until
  it nears its operating point.
- Releasing the start-up kick only once both lines were up held BP low too long: NG overshot to
  1.05 V and every line relaxed over about 100 ns. Fix: the kick is released by NG alone and the
  pump's line has a boost of its own.
- A deck solved through gmin stepping left the bias at NG 0.90 V, SU 0.68 V, relaxing for tens of ns.
  This is not a second state of the circuit. With its start-up, the core has one equilibrium at every
  corner (a sweep of forced NG has one zero, and it is stable). That operating point broke Kirchhoff's
  current law (6 uA unbalanced at SU) and appeared only with device bypass (bypass=1) in the operating
  point; the same deck solves right without it. The slow relaxation from there came from the heavy
  line. Fix: fast lines, so the bias recovers from that point within about 70 ns. The bias bench
  checks an operating point forced through gmin stepping and five forced initial states.

## mux
- The POR delay chain of l = 4 inverters took about 45 ns a stage pair and held the CKV side cleared
  long after POR fell; the bench's outcome check caught it. Fix: l = 1.5, about 6 ns.
- Clearing the ring's output flop from POR races the ring's rising edge: 234 ps pulses at CLK_OUT.
  Fix: POR clears only the first CKV flop; a delayed POR clears both (for a dead or stuck ring).
- The mux bench cost 1046 to 1235 CPU-s at tt in five decks (select 222 to 256, POR 196 to 217, ramp
  141 to 151, RSTREF 202 to 258, RSTCKV 253 to 286, tuning 63 to 66). Causes: the divider's 94
  devices on CKV in every deck (half of each deck's cost), cases of a fixed 32 to 35 ns whatever
  their hand-over needed, an operating point a deck through source stepping, and every tuning run's
  operating point through source stepping (about 5 CPU-s each). Fix: the divider's CKV input is
  stood in by a capacitor of its input charge over a rising swing (18.1 fF at tt, measured at the
  corner from two copies of the restorer, one driving the divider), and the tuning ends with the
  real divider at the chosen point (the stand-in moves the ring by -0.007% at tt); select, POR and
  lost-REF cases run case after case in one transient, each only until its hand-over and two whole
  pulses of the new clock are seen; the phase sweeps have three points a period, and the worst
  point is run again at half the spacing on either side; the tuning decks set the ring's third node
  and CKV as the kick leaves them, so their operating point is found directly. Bench 466 CPU-s at
  tt (hand-over deck 240, refine 25, RSTCKV 71, ramp 88, tuning and stand-in 43), 415 at ss and 421
  at ff, with 37 or 38 cases; the same hand-over deck took 190 and 240 CPU-s in two runs at tt on
  the shared machine.
- The same initial condition on CKV made the hand-over decks' operating point fail every method
  (SEL low at t = 0), and ngspice's transient operating point then ran for more than 10 minutes.
  Fix: the hand-over decks kick the ring's first two nodes only.
- POR released 40 ns after the supply ramp handed CLK_OUT to a ring still settling from its bias
  (0.95 GHz, duty below its tuned value): 473.1 ps at tt, the shortest pulse of the bench, though
  the ring was slower. The row's condition is the tuned ring, and the logic holds SEL at REF after
  reset. Fix: POR falls at 400 ns as before, where the ring runs at its tuned frequency.
- Open: the bench stays above the 300 CPU-s a corner that the bench budget allows (8 CPU-minutes for
  three corners). Each hand-over waits for two REF falling edges (10 to 20 ns at 100 MHz), and one
  towards REF for REF's first whole pulse (10 ns more); with 37 cases that is about 1.5 us of ring,
  mux and drivers at 0.2 to 0.26 CPU-s a ns and 50 steps a CKV cycle.
- The bench still cost 437 to 520 CPU-s a corner (24 CPU-minutes a run, budget 8). The ramp deck
  waited 300 ns after the supply ramp for the ring's bias, so that POR was released on the tuned
  ring. Every static line (band bits, a clear that does not move in its deck) had a six-device
  buffer, evaluated at every step with bypass off. RSTREF came two REF periods after REF's last edge
  and RSTCKV 15 ns after CKV stopped, though nothing in the mux moves in between. The RSTCKV deck's
  operating point went through gmin stepping that failed twice (about 5 CPU-s) before source
  stepping found it. Fix: the ramp deck ends two REF periods after the ramp (126 ns instead of 421),
  and POR's release with SEL 1 runs in a 40 ns deck of its own, whose ring starts from its operating
  point. Static lines go through the logic's output inverter (ctl_inv). RSTREF comes one REF period
  after REF's last edge (hand-over deck 881 ns instead of 941) and RSTCKV 5 ns after CKV stops
  (RSTCKV deck 171 ns instead of 191). The RSTCKV deck goes to source stepping at once, which gave
  the same operating point at ss and ff. Every figure moved by less than the pulse measurement's own
  resolution on the 20 ps step.
- Open: the bench still takes 245 to 334 CPU-s at ss in four runs and 332 at ff, on a machine
  shared with four other simulations (the old bench took 347 at ss in the same hour). The
  hand-over deck alone (28 cases, 881 ns at about 0.2 CPU-s a ns) takes 132 to 222 CPU-s. Of each
  step's cost the mux itself is about half and the ring with its bias a fifth.
- The hand-over deck is near the floor that its cases set. Profiled on its first 100 ns at tt, each
  time point takes 4.1 Newton iterations, and each matrix load (1109 equations, the mux about half
  of the devices' cost) takes 0.7 ms, so the deck costs about 0.23 CPU-s a ns (206 CPU-s for its
  881 ns). Each case already ends once its hand-over and two whole pulses of the new clock are seen,
  and the waits are the REF falls that the mux's two-flop switch needs. The tuning was cut to three
  probes of the band and six periods a run (about 8 CPU-s), which leaves the bench at 386 CPU-s at
  tt on a machine with three other simulations (361 before, with two) against the 160 a corner
  that its budget allows. Open: the 37 cases at 20 ps steps can't reach the
  budget without fewer devices evaluated at every step.
- The bench then took 378 to 426 CPU-s a corner in the last whole run (337.6 at tt on its own)
  against the 160 that its budget allows, since the transistor ring with its bias ran beside the mux in
  every hand-over deck at about half of each step's cost. Fix: the hand-over decks keep only the
  ring's output stage on CKV (its elements on CKV, taken from the netlist's vco) and drive its input
  (r2) from a replay. The tuning run with the real divider records r2 at the tuned point, and its
  last whole period, checked against the three before it (periods within 1 ps, waveforms within 3%
  of the supply, frequency within 0.1% of the run's), is read by a B source at a replay time that a
  PWL line holds. A repeating PWL source of the same points took four times the time points, since
  each of its corners is a breakpoint. The dead-CKV cases hold the replay time with CKV in the middle
  of its half period at the stated level, in place of the kit's clock gates. Device bypass is on in
  these decks only, since they hold no bias line to drift. The replay was checked with
  `python3 benches/mux.py --compare` (five hand-over cases from the hand-over deck run with the real
  ring, with the replay and with the replay and bypass, the replay's phase set to the ring's at
  10 ns), at tt and ff on 2026-12-21, schematic:

  | | tt | ff |
  |---|---|---|
  | shortest pulse of each case, replay against ring | -0.68 to -0.15 ps | -0.58 to +0.33 ps |
  | the same, bypass on against off | -0.03 to +0.01 ps | -0.22 to +0.01 ps |
  | CLK_OUT edges on the ring, against CKV's own shift | mean +0.1 ps, at most 1.3 ps | mean +0.1 ps, at most 0.9 ps |
  | CLK_OUT edges on REF | at most 2.9 ps | at most 3.9 ps |
  | CKV edges, replay against ring, from 12 to 150 ns | -0.1 to +5.2 ps | +1.0 to +5.8 ps |
  | the 150.5 ns deck, ring / replay / replay with bypass | 32.8 / 17.5 / 13.8 CPU-s | 35.0 / 21.0 / 17.8 CPU-s |

  At tt the replay deck took 7903 time points like the ring's, 3.8 Newton iterations a point against
  4.2, and 0.31 ms a matrix load against 0.58 (642 equations against 1086). The replayed CKV runs at
  the recorded frequency, 0.003% off the ring's with the stand-in, hence the drift of its edges. Its
  high time is 0.3 ps shorter at tt (494.6 against 494.9 ps in the hand-over deck), since the record
  comes from the run with the real divider, in which CKV's high time is 0.3 ps shorter than with the
  stand-in. The REF edges that differ by more than 0.1 ps are those where the two runs' 20 ps time
  points fell about 1 ps apart. At 70.555 ns the time points are 0.1 ps apart and the edges agree
  to 0.1 ps, and at 90.553 ns they are 1.1 ps apart and the edge moves by 2.9 ps. With the replay
  (`signoff sim -j 1 --samples 0 signoff/pll.toml mux --corner C`, 2026-12-21, schematic):

  | corner | bench CPU | min_pulse_ps | duty_dist_ps | power_mw_1g | ckv_ghz | load_shift_pct | cases |
  |---|---|---|---|---|---|---|---|
  | tt, ring in every deck | 337.6 s | 491.79 | 2.28 | 4.787 | 0.99979 | 0.0084 | 37 |
  | tt, replay, bypass off | 172.9 s | 491.44 | 2.23 | 4.787 | 0.99989 | 0.0084 | 37 |
  | tt | 155.0 s | 491.45 | 2.21 | 4.787 | 0.99989 | 0.0084 | 37 |
  | ss | 137.4 s | 484.44 | 6.51 | 4.378 | 0.99985 | 0.0011 | 37 |
  | ff | 181.8 s | 495.59 | 0.11 | 5.230 | 0.99988 | 0.0048 | 38 |

  The last whole run read 484.06 ps at ss and 497.09 ps at ff with the ring in every deck; the
  shortest pulse falls on whichever case catches a CKV pulse at the low end of the 20 ps steps'
  scatter (about 1 ps). Open: ff took 181.8 CPU-s, over the 160 a corner, though the three corners
  together (474 CPU-s) are inside the mux's 8 CPU-minutes; its tuning alone took 39 CPU-s (three
  band probes).

- On the extracted ring the replay's output stage met 22 wiring capacitors that couple CKV to the
  ring's inner nets (7.6 of 36.1 fF on CKV), which the replay does not hold, and the bench stopped.
  Fix: such capacitors go to VSS as long as they hold at most a quarter of CKV's capacitance. With
  `python3 benches/mux.py --compare` at tt on the extraction (2026-12-21), the five cases' shortest
  pulses agreed with the real ring's within 0.15 ps, and CLK_OUT's edges on the ring followed CKV's
  own shift within 0.41 ps.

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
- The divider bench cost 264 to 308 CPU-s a corner (14.5 CPU-minutes a run, budget 8). Half of it
  was the whole sequence, which repeated the screen's 20 values at the same frequency. CKV's PULSE
  source has four breakpoints a cycle (40% more time points), a wrong probe ran to its end, and
  every deck's operating point went through gmin stepping (about 2 CPU-s each). Fix: CKV's source is
  a smooth clock with the PULSE's mid-level crossings and edge slope. The phase run keeps the PULSE,
  because its supply power needs the short steps at the edges (1% low without them at tt). After a
  right screen only the rest of the sequence runs, each change in its early or late turn as before.
  A sequence run stops at the first check that finds FB high half a CKV period ahead of a predicted
  rise. The later decks start from the phase run's operating point as a node set, the delay runs end
  a CKV period after FB's expected rise, and the ring runs 16 cycles. Bench 146 CPU-s at tt, 120
  to 142 at ss and 183 to 191 at ff, with every figure as before (the old bench took 256 at ff in
  the same hour).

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
  near a REF edge) would shorten it; it belongs to the full sequencer, not built yet.
- With 1.8 us from closing to the handover the locked row passed at 63 ppm, not the few ppm the
  settling alone would leave: 0.5 us means of the CKV frequency wander by +-300 ppm with a period
  near 1 us (same run). Cause: at N = 9.99 the undithered MASH puts its fractional tone at 1 MHz,
  inside the loop's 2.6 MHz bandwidth, and a 2 us least-squares fit over two periods of it reads
  tens of ppm. Open (pending locked_margin_fractional): dither the MASH's last bit, and measure the
  pump's charge error on long pulses, which can fold quantization noise down.
- The locked figure (82.5 ppm at N = 9.99, 83.5 ppm at N = 10.0 with the modulator static) and
  the loop's wander (0.25 us means of CKV from -870 to +890 ppm, VCTRL moving by about 20 mV) came
  from the simulator's device bypass, not from a block. With bypass on, ngspice skips a device's
  evaluation while its voltages move less than reltol times their value (2.3 mV at 0.755 V), and
  the ring's bias line (IREF_VCO, gates of 30 DAC units and the line diode) drifted by up to 0.6 mV
  in the solution. The ring moves about 0.9% a millivolt of that line, so with VCTRL held by an
  ideal source it wandered by +-0.5% over a few hundred ns, which the locked loop could only track.
  Fix: the loop's decks run with bypass off (KLU, reltol 3e-3 and trtol 10 kept). The split, every
  run at tt:

  | run | held | figure |
  |---|---|---|
  | ring, bias, divider and mux, 0.8 us, KLU, reltol 3e-3, trtol 10, bypass | VCTRL 1.00 V (ideal), band 12, SEL rising at 0.4 us | 50 ns means of CKV -6940 to +4560 ppm; IREF_VCO 754.33 to 755.57 mV; 189 CPU-s |
  | the same at ngspice's default tolerances | as above | -4 to +110 ppm, no step at the hand-over; IREF_VCO 754.677 mV throughout; 209 CPU-s |
  | ring and bias, 0.5 us, KLU, reltol 3e-3, trtol 10, bypass | VCTRL 1.00 V, band 12, no mux | -2630 to +3360 ppm; 23 CPU-s |
  | the same, bypass off | as above | -4 to +103 ppm; 22 CPU-s |
  | ring and bias, reltol 3e-3 alone; KLU alone; trtol 10 alone; KLU and trtol 10 | as above | each -7 to +141 ppm, IREF_VCO constant to 1 uV |
  | ring and bias, bypass alone (default reltol) | as above | -1785 to 0 ppm, drifting; 16 CPU-s |
  | ring and bias, KLU, reltol 1e-3, trtol 10, bypass | as above | -656 to +765 ppm |

  The remaining +-100 ppm in 50 ns windows without bypass is edge-time resolution of 50 edges (20 ps
  steps) and averages out over the 2 us fit. The mux's load at the hand-over did not move the ring
  (second row).
- The whole sign-off run stopped the loop bench with "time or phase does not rise at every
  sample". Cause: an event of the co-simulated logic repeats a time point in ngspice's output, and
  the ring's phase then did not rise between the two samples. Fix: a repeated time point is read
  once (its last sample); time that falls back, or phase that does not rise between distinct
  times, still fails (tests/test_loop_fallback.py). The same bench then read 16.3 ppm and
  8.00 mW at tt (`signoff sim signoff/pll.toml loop --corner tt`).
- Bypass off made the whole loop too slow for its bench: the loop bench at N = 10.0 with bypass off
  and the kit's drivers on REF and the 21 control lines (136 more transistors, all evaluated at
  every step once bypass is off) had run 53 CPU-minutes of its 3.97 us when signoff's 60-minute
  time-out stopped it, against 23 CPU-minutes for 4.07 us with bypass and no drivers. The first
  60 ns of the same deck (preset, ring running; user CPU, operating point included) cost 27 s with
  bypass and 100 Ohm resistors in place of the drivers, 37 s with bypass off, 43 s with bypass and
  the drivers, 47 s with bypass off and the drivers: the drivers cost more than bypass off. Open:
  the locked and power rows are not measured with bypass off, and the loop bench is over its
  25-minute budget until the drivers' cost is cut.
- With every control through the logic's own output inverter (ctl_inv, the kit's inv_1) in place
  of the buffers, the loop still costs about 780 CPU-s a simulated microsecond at tt with bypass
  off: 352 CPU-s for the first 0.45 us (band 13, closing at 0.272 us), 121 CPU-s for 150 ns, each
  with its operating point. A 40 ns piece took 2278 time points (2000 from the 20 ps step), 4.4
  Newton iterations each, and 2.6 ms of device evaluation an iteration for its 444 MOSFETs (pfd 76,
  cp 91, div 94, mux 78, vco 41, bias 14, drivers 50), about 5.8 us a device. Device bypass took
  only 10% off that piece, vntol 100 uV with abstol 1 nA 15%. Cause: every device is evaluated at
  every iteration, and the step is held at 50 a cycle. The bench needs 3.3 us (closing by 0.30 us,
  1 us of settling, the 2 us window), about 2600 CPU-s with the band runs, over the 30-minute bound
  of any bench, so it was not run through signoff. The specification's two-run form does not fit
  either: a behavioural ring and divider leave 309 of the 444 devices, about 540 CPU-s a
  microsecond and 1800 CPU-s for the settling run alone. Open: the locked and power rows are not
  measured. Each device costs about 1.75 CPU-s a simulated microsecond, so the bench fits 25
  minutes with about 150 fewer devices evaluated at every step, or with a larger budget for it.
- The 0.45 us piece showed the loop closing from the preset with a 1.7% frequency error (band 13 at
  1015.6 MHz at mid-supply against 999 MHz; band 12 gives 955.6 MHz): VCTRL fell from 0.902 V to
  0.687 V within 80 ns of closing and was back at 0.78 V at 0.45 us, CKV at 962 to 978 MHz. The
  settling within 1 us of closing is not yet seen. VDD drew 3.50 mA before closing with CLK_OUT on
  REF (6.3 mW), so the locked loop with CLK_OUT at 1 GHz into 1 pF should sit near 9.5 mW (an
  estimate from that piece, not the power row).
- A development run with every block behavioural (PLUMSA_BEHAV=all) stopped at 2.3 ns with
  "Timestep too small", at REF's first edge through its buffer; so did runs with the detector, the
  ring or the divider alone behavioural, while the behavioural mux alone ran. Not found yet; the
  stand-ins stand in for no row.
- The cause of that "Timestep too small" is not in the stand-ins. The logic's outputs are unknown
  until its first REF edge, and their bridges then leave their unknown level (mid-supply) for a
  rail; at a maximum step of 40 or 50 ps the whole transistor deck stopped there too (at 20 ps and
  100 ps it ran), and the settling run stopped with the ring's model, the ACK model and FB all
  removed. Fix: an unknown logic output drives its control low (the bridges' unknown level is the
  low control's). The whole transistor deck then passes that edge at 20, 30, 40, 60 and 100 ps
  (3 ns runs). The older stand-ins are not used by any bench.
- The settling run's behavioural FB first landed up to 130 ps after its phase crossing, scattered
  by 54 ps: a B source holds no charge and the inverter's gate charge is below chgtol, so the step
  control let 100 to 200 ps steps straddle the 40 ps edge. Fix: a 1 pF capacitor behind 20 Ohm on
  the edge gives the control a charge to watch, and the settling run's step is bounded at 50 ps;
  the FB edge then sits a fixed 135 ps after the crossing, within 8 ps peak to peak (15 ps at a
  100 ps bound).
- The two-run form fits the bench's time once the ring's model toggles nothing at 1 GHz: with the
  ring and divider as one model that integrates the fitted frequency and emits FB alone, the
  settling run costs 154 CPU-s a simulated microsecond (508 CPU-s for 3.3 us), against about
  540 estimated for stand-ins that still clock CKV, and the ten cycles on transistors about
  90 CPU-s a run.
- A first trial of the ten cycles on transistors (the settling run's VCTRL, VZ and REF offset, the
  moduli from a Python model of the MASH) gave a correction of the wrong sign with REF early: UP
  outweighed DN by 0.95 ns over ten cycles, yet VCTRL fell by 5.8 mV. Two causes. VCTRL was
  started at its value 1 ns before an FB edge, 8 mV above VZ with the last pulse's charge still on
  C2, and relaxed into C1 while the pump was frozen. And the lock point (the first FB edge of the
  last 0.3 us) sat at the top of the MASH's pattern of REF's offset (+332 ps, against -899 to
  +332 ps in that span), so the ten cycles carried a net DN of their own, and REF late gave five
  times the charge of REF early. Fix: VCTRL starts at rest on VZ and its step is taken as the last
  REF period's mean; the lock point is the FB edge from which REF's offset over ten cycles averages
  to its mean over the window.

## divider at ss
- divider_margin missed at ss in the whole run: fmax 2.19 GHz against the ring's top 2.04 GHz
  (1.07, limit 1.2). Cause: the one-period path CKV -> first cell -> boundary decode -> first cell's
  modulus input at 125 C and 1.71 V, all regular-threshold devices; the bench had been run at tt
  and ff only. Fix: lvt nfets on that path's edges (10 devices; the kit's pfet_01v8_lvt starts at
  l = 0.35, slower here), wider output stages on the second cell's mod flop, a wider input pfet on
  the first cell's: fmax 2.59 GHz at ss (1.27), 3.06 at tt (1.46), 3.83 at ff (1.79), still 94
  transistors (signoff sim div at each corner). Widening the boundary NAND instead broke odd
  moduli at ss (a glitch on its output at the start of each cycle).

## noise (ring, pump and filter resistor noise estimate)
- The first kick transient put 2 fC kicks of one sign into a ring node: at the peak of the impulse
  sensitivity (2.3e13 rad/C) each kick moved the phase by 7 ps, the lags piled up over the run and
  the kick phases bunched (two kicks at 0.834 and 0.835 of a cycle). Fix: 1 fC kicks of
  alternating sign, so the lag stays within one kick's.
- The band search ran out of edges at the slow bands with a period guessed from the target. Fix:
  a coarse 40 ns run sizes each search run, as in the osc bench.
- ngspice's ASCII raw file puts a blank line between points; the first parser read it as a cut
  short file. Fix: blank lines are skipped, and a file that really ends early still fails.
- The ring misses its noise budget by far: at 999 MHz (tt, band 12, VCTRL 1.00 V) L(1 MHz) is
  -68.3 dBc/Hz against -93 (DR10). Cause: the bias block's gate line carries about 5 to 7 pA/rtHz
  on each 10 uA unit (its own white and flicker noise, the beta multiplier's loop included), which
  the DAC copies, fully correlated, onto the ring's whole current; this is 9.4 times the ring's own
  noise at 1 MHz. The ring's own part (-77.3 dBc/Hz, flicker corner 14.5 MHz) is three quarters
  the bottom mirror's diode ND (w=10, l=0.15), whose flicker the three bottom starvers copy.
  Fix, not made here: a low-pass on the ring's IREF line ahead of the DAC units (res_high_po and
  MIM, pole well below the loop bandwidth, outside the tuning path), and longer, wider ND and
  bottom starvers (the review's twice-minimum length in switches and starvers).
## model (loop model and its bench)
- The ring map's deck failed on its eighth point: band 1 at 0.4 V runs at 0.6 of the point before
  it, so the run sized from the last period held too few CKV edges and the measure failed. Fix:
  points run in an order where each is near the last (every band at mid, then at 0.4 V, then the
  bands that serve the output range in a serpentine), a short first run sizes the first point, and
  each run has room for a point 1.4x slower or faster.
- The preset's currents came out with the wrong sign (ngspice's i(V) is already the current the
  pump delivers into the forced node), and the bench stopped on its own check that the preset pulls
  VCTRL back to its level. Fix: the sign.
- The time-domain loop took 12 s for one step response at 100 steps a reference cycle. Fix: one
  long step while the pump is off and no edge is near, with VCTRL's exact path integrated for the
  ring's phase; 1.6 s, with the same overshoot to 0.2%.
- The filter fit failed on a filter with C2 at C1/5 (a planted fault): a one-dimensional search for
  C2 assumed a single minimum of the spread of R's estimate, and that spread has a hump between 0 and
  the true C2. Fix: a linear least-squares fit of Y (1 + jw R C1) = jw (C1 + C2) - w^2 R C1 C2, with
  columns normalised; it gives the clean filters' values to 1e-4 and the faulty one's exactly.
- The model's cold start had fallen behind the sequencer. It counted a quiet run of 32 cycles of UP
  and DN alone, took BIAS_WAIT without its floor of 20 cycles, gave the neighbour test 3 + 64 cycles
  instead of 1 + 3 + 64 and a skipped test none instead of 2, compared the stored distances at 8
  fraction bits where the logic keeps 4, ran the guard cycles after a band change at the previous
  band's frequency, and started the closed loop between two REF edges, so the closing edge's UP
  pulse was lost. Fix: the model follows the sequencer's RTL cycle by cycle, with the lock flag's
  rule run at each REF rising edge on the synchronisers' outputs and VHI and VLO at the pump's own
  thresholds (a DC sweep in the model bench).
- Where the sequencer's RTL and the logic's description differ, the model follows the RTL. Every FB
  count reaches the sequencer two cycles late through the Gray synchroniser, so a count based three
  cycles after a band change holds the FB edges from one cycle after it: the description's guard of
  3 cycles is 1 cycle for the ring (10 ns), the gain count starts after 14 of the 16 cycles of
  preset wait, and the first lock window holds the two cycles before closing. The quiet run starts
  with the UP and DN sample half a cycle before closing (a falling-edge flop, then a rising-edge
  flop) and sees VHI and VLO two cycles late. The MASH gives its first modulus at the third FB edge
  after closing. The reset synchroniser and the start state take 2 or 3 cycles by REF's phase at
  release, and the model keeps 3.
- The ring map's fine points ran in a serpentine in which a point could run up to 1.7 times faster
  than the one before it at ff, so some had about 42 steps a period against 50, and the map took
  191 CPU-s at ff. Fix: each point's run is sized from an estimate of its own period (at mid from
  the two bands below it, elsewhere from the band's period at mid and the ratio that the band below
  showed at the same VCTRL), 7.5 estimated periods at 72 steps, and a point that comes out faster
  than 72/50 of its estimate is run again. The map took 119 CPU-s at ff, its frequencies within
  about 300 ppm of the old map's.
- The one-band fit's ring deck failed at its first estimate: ngspice read `$p2-5.67e+08` as a
  variable named `p2-5.67e`, since a variable's name runs on through a minus sign. Fix: a space
  before the minus.
- The VLO and VHI sweeps took 77 CPU-s at ff: 302 DC points at 2 mV, most through gmin stepping.
  Fix: 10 mV steps over the whole span, where each flag must switch once with the right sense, then
  2 mV steps over the 10 mV step that switches (points of the same 2 mV grid); 22 CPU-s at ff with
  the same thresholds (0.5800 and 1.3167 V).

## pfd and cp, third version (static detector, timer, preset to C1)
- The static NAND detector's first sizing gave a 527 ps reset pulse at tt. Cause: seven gates in the
  reset loop (the reset NAND fed from the output inverters) and weak pull-ups on the u gates. Fix: a
  4-input reset NAND on both flops' a and b nodes, wider u and latch gates, two reset delay
  inverters kept: 279, 363 and 218 ps at tt, ss and ff.
- UP/UPB skew reached 10 ps at ss after that resizing. Cause: the complement path's first inverter
  outran the always-on gate path. Fix: that inverter trimmed (2.8 um pull-up on UP, 1.2 um pull-down
  on DN): 1.2 to 4.1 ps.
- The missing-edge timer spanned 16.4 to 35.5 ns over the corners with a detector switching at
  VDD/2. Cause: R and C both high at ss (+17% and +15%) and low at ff, on top of the threshold's
  drift. Fix: an nfet-strong detector whose threshold follows the nfet's Vt, which falls when hot:
  18.0 to 32.7 ns.
- In phase, DN came out 40 ps wider than UP (a static phase offset). Cause: the timer's gates load
  the REF pin and slowed REF's edge. Fix: a dummy copy of that load on FB: 8 ps left.
- The preset's high tap was 90 mV low once the string was cut to 0.56 kOhm a side. Cause: the
  switches' resistance at 1.7 to 3 mA. Fix: wider shorting pfet and retrimmed resistors.
- Releasing the preset stepped C1 by 7.9 mV. Cause: the string's bottom switch opened one inverter
  delay before the top switch and the gates' pfets, so the tap pulled C1 towards VDD. Fix: the gates
  open first and the string is disabled two inverter delays later: 0.16 mV.
- The DC sweeps fell back to gmin stepping at every point at code 0. Cause: the pass nfets that
  hand VBPC to a current group's cascode gates were written with their drain on VBPC, so every off
  group held one device reversed, and Newton failed there. Fix: drain on the group's gate line.
  About 150 fallbacks a run remain, in the dump follower's half whose input pair is cut off (the
  pfet half above about 0.7 V, the nfet half near 0.4 V): its mirror diode is then biased by
  subthreshold current alone; at ff (-40 C) they reach about 850 a run and the bench takes 6
  CPU-minutes. Open.
- Under a mismatch sample each current group (one instance with m = 2, 4 or 8) drew a single unit's
  mismatch. Fix: mult beside m, which the kit's mismatch divides by its square root.
- After a long UP or DN pulse (five missing edges, code 9) the dump node sat 0.49 or 0.68 V from
  VCTRL, and the next six in-phase cycles delivered -92 and +295 fC (1.0 and 3.2 ns of Icp). Cause:
  the class-A follower (40 uA tails) can't hold the dump node against 100 uA, and each switching
  edge then shares the steering nodes' charge at the wrong potential. Open.
- Released, the preset gate on C1 leaks 12 nA at ss (125 C) into the floating string, against 55 pA
  at tt and 1.5 pA at ff. Cause: the 64 and 32 um off gates at 125 C. Open: a gate with its middle
  node tied to a rail while released.
- The preset settles within 10 mV in 153 ns at ss (119 tt, 81 ff), not 100 ns. Cause: the tap's
  0.28 kOhm source and the gates' on-resistance at 1.71 V and 125 C against 63 pF. Open.
- Up/down mismatch with device mismatch reached 5.19% at seed 5 (2.8 to 5.2% over five seeds, at
  VCTRL = VDD - 0.4 V). Cause: the up and down mirrors share no device, and the two-unit reference
  leg and the unit sinks are small (w = 4, l = 2). Open.
- With P3..P0 through the logic's drivers (the kit's buf_2) and CKV through the restorer's stages,
  the div bench's fmax at tt fell from 3.06 to 2.74 GHz (divider_margin 1.46 to 1.30). Every
  wrong period follows a late change, whose 50% point reaches the pins one CKV period before the
  boundary as the divider's window allows, and every one wants the third cell (moduli 8 to 12
  read as 4 or 5). Cause, as far as these runs show: the P drivers, whose edges are slower than
  the ideal 30 ps ones (an ideal CKV with FB's old 10 fF fails alike at 2.90 GHz, and the same
  run with the late changes 1.3 CKV periods before the boundary divides right there). Open: the divider's window (up to one CKV period before
  the boundary) does not hold above about 2.7 GHz with a real driver; the logic changes P just
  after FB's rising edge, far from that limit, but the bench keeps the window as written.

## benches (drivers and next stages)
- The ring with the divider alone on CKV (static modulus 10, band bits through the kit's buffers)
  gave no answer in 10 minutes at tt, while the same deck with the mux beside the divider ran in
  30 s. Cause not found; the divider's dynamic nodes float in the operating point, as the loop
  deck's .ic lines note. Every deck that loads the ring with the divider also carries the mux,
  and the decks of the osc bench have a time-out scaled to their points.
- With KLU and device bypass the same deck put the ring at 2.59 GHz in band 12 at 0.9 V, against
  0.972 GHz with the default solver: the operating point lands in another state of the bias
  block (see the pending bias_second_state). The osc bench keeps the default solver.
- The divider and the mux on CKV in every point of the band map cost five times the ring's own
  CPU time (30 s against 5.7 s for four points at tt), which the osc bench's CPU budget can't
  carry. The map keeps a 20 fF stand-in, and the range, gain and power points run with the real
  next stages; the stand-in moved the ring by 0.02% at band 12 and 0.05% at band 31.
## cp, fourth version (matching, dump follower, preset leakage)
- Up/down mismatch under device mismatch (five fixed seeds at tt) came from the unit devices'
  threshold spread at gm/Id near 10: about 1.2% a down unit (w = 4, l = 2) and 1.9% an up unit
  (w = 10, l = 1). Fix: down units and the reference leg's nfets at w = 6.9, l = 4 (3.4 times the
  area), up units and the reference leg's pfets at w = 30, l = 3 (9 times), same gm/Id and device
  count: 1.07 to 1.81% over seeds 1 to 5 (2.81 to 5.19% before).
- Down units at w = 8, l = 4 (the contract's W/L) carried 11.6 uA each off the w = 4, l = 2 line, so
  Icp came out 22% high. Cause: the kit's threshold depends on length. Fix: w = 6.9 (10.0 uA).
- The class-A dump follower lost the dump node on long pulses (see above). Fix: an nfet and a pfet
  input pair whose currents are summed into two diodes that drive a push-pull output at ten times
  their current: the dump node stays within 0.15 V of VCTRL through five missing edges, and the six
  cycles after them deliver -1.7 to -3.7 fC at tt (-92 and +295 before). The output can deliver
  100 uA at the ends of the window, where one pair is cut off, and 200 uA in between, so codes above
  9 still pull the dump node off VCTRL at the window's ends. It draws about 130 uA at mid-window.
- The new follower made the DC sweeps fall back to gmin stepping at most points near the ends of the
  window (366 fallbacks, 82 CPU-s for the DC deck at tt). Raising itl2, other solvers, pivot
  options, and small keep-alive currents into the starved diodes did not help; itl1 = 1000 cut the
  fallbacks to 133 but doubled the deck's time. Newton needs more than 100 iterations wherever an
  input pair is cut off. Workaround in the bench: one sweep a code with UP and DN both on, the up
  and down currents read from the two steering switches, at 0.1 V steps (176 points instead of
  624). The fallbacks themselves remain open.
- The released preset gate on C1 leaked into the floating string (12 nA at ss). Cause: the wide off
  gates at 125 C between C1 and a string whose potential only leakage sets. Fix: while released, a small transmission gate holds the tap at DUMP, a copy of VCTRL, so the gates
  to VCTRL and C1 see only VZ - VCTRL: 133 pA at ss, 1.2 pA at tt, with VZ swept 0.5 V either side.
- The divider bench cost 891 CPU-s at tt and the bias bench 192, against about 160 and 40 a corner.
  Cause: a whole sequence (137 moduli, about 1150 CKV cycles at 0.15 to 0.2 CPU-s a cycle) at
  1.0 GHz and at every probe that passed its screen, a phase run before every divider run, and
  ramp and gmin decks held for hundreds of ns after the lines had settled. Fix: the divider runs
  one whole sequence (the MASH's repeating period once, 104 moduli) at the highest screened probe
  above 1.2 times the ring's top, and predicts FB's phase from one short run (264 CPU-s at tt);
  the bias decks stop once the runs show the lines settled (72 CPU-s at tt).
- The mux bench costs 1243 CPU-s at tt: 43 hand-over cases take about 1.9 us of ring, divider and
  mux at about 0.5 CPU-s a ns, at 50 steps a CKV cycle. Only its tuning was cut (seven runs of 9 to
  15 CPU-s, the band found by interpolation, each run as long as its frequency needs). Open.
- A divider schedule predicted from FB's delay at 1.0 GHz (465 ps behind its CKV edge at tt) put
  the changes 21 ps off at 3.05 GHz, where the delay is longer. Fix: the delay is interpolated in
  the CKV period between runs, a short run measures it where a probe leaves that range, and a run
  whose FB lands more than 5 ps off its schedule runs once more.

## div, modulus-change window with the kit's drivers
- With the kit's buffers on P3..P0, changes that move P3 (5 to 8 up to 12, 12 to 6) were divided
  as 4 or 5 when P moved one CKV period before the cycle boundary, above 2.74 GHz at tt
  (divider_margin 1.25 at tt, where it had been 1.46); the next period divided right. At 1.5 CKV
  periods the same changes fail from 3.21 GHz at tt. Which node is late was not traced.
  Fix: none in the divider. The loop moves P only on FB's rising edge, and an FB period is then at
  least 8.3 ns, so the window is stated as 1.5 CKV periods before the boundary, which divides right
  at 3.05 GHz at tt (1.47), 2.56 GHz at ss (1.26, where modulus 5 divides by 4 first) and 3.43 GHz
  at ff (1.63).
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
- The closed-loop benches did not fit a sign-off run (180 CPU-minutes in all, 30 a bench at a
  corner). Fix: the compare bench runs the specification's two runs, the lost-reference bench short
  runs without the mux, and each whole transistor form runs only through a make target for the
  record (make compare-whole, make lostref-quiet, with CORNER). The lost-reference short runs leave
  the mux out (its input loads measured in the same bench, 3.78 fF on CKV and 3.19 fF on REF_IN at
  tt, stand in for it, and ACK is behavioural) and drive every control through the logic's output
  inverter: a 0.38 us run at N = 9.99 took 239 CPU-s at tt, against 272 to 379 CPU-s for 0.42 us
  with the mux and the kit's buffers. The bench at tt (N = 9.99, REF stopped high and low) gave
  2.00 and 1.48 periods in 567 CPU-s, the ring runs for band and gain 74 s of it.
- The first settling run at N = 6 missed its aimed phase error, and the detector was not idle at
  the closing. Cause: the behavioural divider latches P at each FB edge, the logic sets P only at
  its third or fourth REF edge (P reads 0, a modulus of 2, until then), and moving the ring's
  starting phase moved the first FB edge across that point. Fix: the ring's phase starts 30 cycles
  back in the pre-run and the run alike, so FB's first edge comes after P is set.
- At tt the band nearest 600 MHz at mid-supply (band 6, 597.3 MHz) leaves a closing step of only
  +0.35%, below the 0.5% that the whole form times as a frequency step. Its fall-back, a 0.5% REF
  step once settled (DR13), made the settling run 2.93 us long (411 CPU-s). Fix: the step is the
  closing's 2 ns phase error, and its response is FB less REF at each REF edge, settled within 5%
  of the step, for the settling run and the model alike.
- The compare bench in the two-run form cost 838 CPU-s at tt on the shared machine (load about 10
  on 8 cores), over its 10-minute budget: the model's fit 273 s, the ring fit 73 s, the pre-run
  55 s, the settling run 285 s for 1.73 us, the ten cycles on transistors 130 s. The same fit
  took 182 and 221 CPU-s in two earlier runs of the day. Open: the fit's ring map (about 100
  ring points) is a third of the bench.
- The quiet run at ss closed with FB 8.88 ns ahead of REF instead of about 5 ns, and moving REF and
  the reset release 3.9 ns earlier moved FB with them (8.88 ns again). Cause: the divider starts
  dividing by the modulus that the logic sets at a REF edge, so FB's phase follows REF's timing and
  only the ring's frequency under the preset walks it until the closing. Fix: REF takes a phase
  step after the modulus is set and before the closing (pump frozen), spread over periods of at
  most 2.5 ns change each, measured and corrected by up to three runs up to the closing.
- The whole sign-off run read model_overshoot 91% at ss: the closing from the preset (ring 5% off,
  FB 2 ns behind REF) slews and settles with almost no overshoot in either the settling run or the
  model, and a relative error of two overshoots near zero says nothing (the same bench read 0.0%
  against 0.0% when run again). Fix: the settling run goes on past its settled window, REF steps by
  0.5% in frequency there (DR13), and settling and overshoot are those of that step, CKV's
  frequency over each FB period, for the settling run and the model alike. At ss: settling
  0.647 us against 0.617 us (4.6%), overshoot 14.9% against 12.7% (14.8%), 952 CPU-s
  (`signoff sim signoff/pll.toml compare --corner ss`).
- The quiet run's phase step first came from two runs up to the closing (268 CPU-s at tt) before
  the quiet run repeated the same start. The step is now set inside the quiet run: it pauses before
  the step (`stop when`, then `resume`), and a short script reads FB so far and sets the step. Two
  ngspice traps came up in small decks. A `stop when` condition stays armed, so `resume` stopped
  again at once until `delete all` cleared it. `alter` of the whole PWL (about 2600 numbers) failed
  with "too many args", and the run went on with the old edges and no error line. Fix: REF is three
  PWL sources in series (edges before the step, the step's first period, the rest), and the step
  moves the delays of the last two.

- The compare bench cost 961 to 1146 CPU-s a corner in the whole run, against 720 (its 36
  CPU-minutes over three corners). The model's whole fit took 230 to 324 CPU-s of it, though the
  step response needs one band's curve, the pump at one code, the preset, the reset pulse and the
  filter. Fix: a fit of those parts alone, the band nearest 600 MHz found by a bisection at
  mid-supply (five ring runs); 23 to 40 CPU-s, with the same band, gain count, code and Kvco.
  Open: the settling run (4.05 us at ss, 450 and 617 CPU-s in two runs on the shared machine) and
  the ten cycles on transistors (110 to 170 CPU-s) keep the bench at 685 to 963 CPU-s a corner.
- The ring fit's points measured over 6 periods instead of 12 (23 CPU-s less a corner) moved the
  settling run's step at ss from 0.647 to 0.667 us and from 14.9 to 15.5% overshoot, and the
  model's overshoot error from 14.8 to 18.2%. Cause: the step's settling time comes in whole FB
  periods and its overshoot moves by about 0.6% of the step whenever the settling run changes at
  all, here through a fit that moved by under 0.05%. Fix: back at 12 periods, so the settling run
  is the one the figures were taken on.
- The lock point of the ten cycles on transistors was searched over the settling run from the
  settled window to its end, REF's step included, so the window's mean offset took in the step's
  response and the point fell in it at every corner of the whole run (0.47 to 0.6 us after the
  step). Fix: the search sees the record up to the step only.
- The loop decks' trtol of 10 held only in decks without XSPICE devices: with the logic
  co-simulated, ngspice prints "Reducing trtol to 1 for xspice 'A' devices" and runs at 1. On the
  lostref bench's quiet deck (tt, the first 0.4 us) that gave 18699 time points, 3362 of them
  rejected, against 12546 and 16 with xtrtol = 10, and 169 against 121 CPU-s. Against the same deck
  at 100 steps a CKV cycle, FB's period under the preset drifts by 2282 ppm at trtol 1 and 3473 ppm
  at trtol 10, both within the error of 50 steps a cycle (at 100 steps the two agree within 20 ppm);
  closed, the loop takes either offset out. Fix: xtrtol = 10 in the transistor loop decks
  (benches/loopdeck.py), so the quiet run took 862 CPU-s at tt instead of 1343 with 2.01 periods
  and no flag as before. The same option in the settling runs (benches/loop.py) moved the compare
  bench at ss: the phase settled 2.24 us after the closing instead of 1.48, the window shrank and
  the step's response had not settled by the end of the record, so the bench failed; the
  behavioural ring's phase node is integrated on the step's error control, and those runs keep
  trtol 1.
- Simulator settings did not cut the transistor loop's step. The comparisons ran on the quiet deck
  of the lost-reference bench at tt, cut to 0.15 us. They used the short run's logic build (band 13,
  N = 9.99), because a run folder's logic model is rebuilt for each run, so their iteration counts
  compare like with like and their absolute figures are not the quiet run's. A time point takes 4.4
  to 4.8 Newton iterations, and the device load is 76% of the transient's CPU (the KLU factor 10%,
  the solve 3%). SPARSE in place of KLU took 95 CPU-s against 66 with the same 22484 iterations.
  Gear of order 2 took 22911 iterations, abstol = 1e-10 took 22416 and vntol = 1e-5 took 22153, so
  none was kept. With the logic and ACK replaced by fixed sources (for the measurement only) the
  deck took 20695 iterations and 60.5 CPU-s, so the co-simulation costs about 10%. Removing the
  detector or the divider (also for the measurement only) moved the CPU by less than the machine's
  own spread, because the same deck took 66 and 105 CPU-s in two runs under other helpers' load. The
  ring alone (its band 6 ring run, 20 ps steps) takes 3.7 iterations a point as well. With the quiet
  run's own logic build, 1.3 us of the quiet deck took 183297 iterations over 41243 points and
  619 CPU-s on the loaded machine.
- The quiet run's lock flag came 96 REF cycles after the closing at every corner. Cause: with FB
  about 5 ns ahead at the closing (rule R1's case), UP or DN is high at the first two REF falling
  edges, so the logic's 64-cycle quiet run cannot end at the 64-cycle window, and the flag waits for
  the next window end. The preset's frequency is not the cause, since the ring ran 0.86% fast there
  at tt (FB's period 9.9145 ns). The phase error was within 2 ns of REF at every REF edge from 70 ns
  after the closing, with the MASH's dither at about +-1.4 ns. Fix: the quiet run counts its 2 us
  from that measured lock (benches/lostref.py, LOCK_PHASE), and the lock flag must still rise
  before REF stops.
- With that lock planned 30 REF cycles after the closing, the quiet run took 795 CPU-s at tt for
  2.62 us (1099 for 3.28 us the same day), but the bench failed at ss and ff. Cause: under the
  preset the ring ran 7.9% fast at ss (FB's period 9.2708 ns) and 5.8% at ff (9.4553 ns), against
  0.86% at tt, so the closing slewed and the phase came within 2 ns only 750 ns (ss) and 390 ns (ff)
  after it, leaving 1.57 and 1.93 us locked. Fix: 80 cycles planned, 16 fewer than the lock flag's
  96. Once the preset puts the ring near lock at every corner (as at tt), about 30 cycles will do,
  0.66 us less of the quiet run at each corner.

## bias lines with the larger pump units
- With the pump's larger mirror units (w=6.9 l=4 and w=30 l=3, for matching) the pump's lines were
  the slowest of all: IREF_CP within 1% only 461 ns after a fast supply ramp at tt and VBNC 490 ns,
  and from a forced wrong state the bias current was still 1.33 of its value after 300 ns (bias
  bench, `signoff sim signoff/pll.toml bias --corner tt`). Cause: about four times the gate area on
  a 10 uA line and on the pump's 10 to 20 uA bias legs. Fix: the IREF_CP line diode is four units
  at 40 uA (the same gate voltage, four times the gm) and the pump's cascode-bias and reference
  legs carry four times their current at the same density: every line within 1% in 152 ns at tt
  and 177 ns at ss, state ratio 1.000 (same command at tt and ss). Cost: about 0.3 mW.

## osc bench
- The osc bench's mismatch samples first measured only the two edges of the control window in each
  band: one sample in ten failed with 12 CKV edges where 13 were needed (whole run, tt sample 2),
  because each point's window is sized from the point before and a jump across the whole window
  left too few cycles. Fix: the samples keep the mid points of the map and drop only the loaded,
  gain and start runs.
- The map sized each point's steps from the period of the point before it, so points after a rise
  in frequency ran under 50 steps a cycle (42.6 at ss, -40 C, band 18 at 1.31 V; about 44 at tt
  sample 1, band 12 at 1.4 V) and points after a fall ran over it. Near 50 steps a cycle trap's frequency
  rises by about 45 ppm a step, so the step, duty and overlap figures carried the order of the
  points: at tt, 27 C the uneven steps alone made step_span_max 0.86% higher than at 51 steps a
  cycle for both bands, and at ss, -40 C the duty's extremes were its two most under-stepped points
  (band 18 at 1.31 V read 45.43% at 42.6 steps a cycle and 45.12% at 51). Fix: every point's steps
  come from an estimate of its own period.
- The supply power left out the part of a step at each end of its window, where CKV's edge draws
  the peak current, so it read low by up to half a percent: 2.10632 mW against 2.11638 mW with the
  ends interpolated on the same loaded run at tt, 27 C (2.16479 against 2.16663 mW at ss, -40 C).
  Fix: the window's ends are interpolated.
- The first cut of the cheaper map started each VCTRL level from band 31 of the level before with
  its steps shortened by 1.2 for safety. That point then ran at about 61 steps a cycle, which put
  band 31 at 0.4 V 420 ppm high at tt and moved overlap_min_pct by 0.2 points. Fix: bands 31 and 30
  of each level get a short run that measures their period first; the lower bands extrapolate
  from the two bands above, which fell 0.03 to 6.3% short of the period on every corner's band map
  (more steps, never fewer), and a point that still gets too few steps or cycles runs again from
  its own period. The mismatch samples map the edges of the window only.
- KLU in the map deck took the same 133944 Newton iterations and 58.2 s of analysis against 56.3 s
  with the default solver (tt, 27 C), since the matrix load takes 41 s of it at four iterations a
  time point. Setting the ring's third node and CKV in the loaded deck's initial condition cut its
  operating point from 1006 to 713 iterations, still through gmin stepping, about 0.2 s a point.
  Neither was kept. Open: at tt, 27 C the map is about 57% of the bench (92 CPU-s), the loaded
  points (divider and mux on CKV) 29% and the start runs 14%.

## vco layout
- The first extraction did not match: one nfet group more in the layout than in the schematic, and
  seven gates on IREFN instead of six. Cause: the DAC rows' unit gate strap also covered the two
  dummy finger pairs, so those pairs had their sources and drains on VSS but their gates on IREFN
  and were not dropped as shorted dummies. Fix: the strap covers the active fingers only, and the
  dummy pairs' gates go to the row's VSS rail with the end dummies'.
- Metal1 spacing failed in both decks (86 in KLayout's, 395 in Magic's): a via1 landing pad
  (0.36 um wide) on a 0.26 um gate stub left a 0.055 um notch against the gate strap. Fix: the
  stub is as wide as the via's metal1 pad.
- Metal1 least area failed (17 in KLayout's deck, 51 in Magic's): the generator draws a lower gate
  pad on every finger of a single-finger l = 0.15 device and of XND, 0.067 um2 alone, and the
  layout used only the upper row. Fix: a metal1 strap joins the unused lower pads.
- LVS refused the schematic: its wire-load capacitors (Cwl1 to Cwl3, CwlST, CwlFS) are ideal
  elements that no layout can match. Fix while the loop still simulates the schematic: make layout
  writes blocks/vco.spice without them, and LVS compares the layout with that copy.
- The ring nodes of the first drawing carried 42.2, 41.6 and 34.9 fF of wiring (against the
  schematic's 22 fF wire load), and band 31 ran at 1.548 GHz at tt against 2.127 GHz for the
  schematic with its wire loads (`signoff sim signoff/vco.toml ring --corner tt`). Cause: the
  three node trunks ran side by side at the least spacing along the whole ring column, 12 fF from
  n1 to n2, and n3 had a quieter neighbour than the others. Fix: the ring's devices are grouped by
  kind (the three top starvers, then the switches, the restorer inputs and the bottom starvers), so
  the node trunks span only the switch groups; each node trunk has two empty tracks either side;
  and every line of a stage node runs on to the farthest trunk of its kind. The nodes now carry
  29.0 to 29.7 fF, and band 31 runs at 1.890 GHz at tt.
- The ring bench's time step of 8 ps, then 5 ps, gave fewer than 50 steps a cycle on the schematic
  at ff (2.55 GHz with wire loads, 4.17 GHz without), and the bench stopped as it should. Fix:
  4 ps, 50 steps a cycle up to 5 GHz.
- The ring bench could not tell the schematic from the extraction: signoff rewrites a schematic's
  title line to the cell's name, so the bench's check on the title found neither and the run
  failed. Fix: the extraction is known by Magic's heading line, and the schematic by its device
  names and its wire loads.

## vco, drawn for the extraction
- Once the loop simulated the extracted ring, range_high read 0.940 GHz at ss, -40 C (`signoff sim -j 1
  --samples 0 signoff/pll.toml osc --corner ss --at temp=-40`, first drawing), against 1.132 GHz on the
  schematic with its 22 fF wire loads. The ring nodes carry 33 to 34 fF of wiring, of which 6.3 fF lies
  between neighbouring nodes, and each starver-to-switch node of the top starvers 20 fF.
- Switches and starvers at l = 0.3 (the noise budget's request), tried on the schematic with the wire
  loads of the extraction added by hand (a standalone deck of the osc bench's points, band 31 at
  VDD - 0.4 V with the divider and mux, ss, -40 C). With every starver and mirror diode at l = 0.3 and
  twice its width, and the switches at their widths, band 31 ran at 0.845 GHz, against 0.988 GHz for
  the l = 0.15 ring in the same deck. Twice the starver current gave 1.031 GHz, and that current with
  switches of twice the width 1.076 GHz, while wider switches at the old current gave only 0.736 GHz.
  The extraction runs about 5% below that deck (0.940 against 0.988 GHz), so l = 0.3 switches stay
  short of 1.06 GHz at any current the starvers can carry. Cause: twice the channel length in each
  switch gives four times its gate-delay product. Fix: switches at l = 0.15.
- Starvers at l = 0.3 with l = 0.15 switches (mirror diodes at l = 0.3 as well, the same ratios) ran
  band 31 at 1.665 GHz at ss, -40 C in the same deck, but the low bands stopped. With the starvers at
  twice their widths, band 0 at mid VCTRL settled to its balance point at tt, and bands 1 and 2 fell
  into a mode of 1.0 to 1.4 GHz swinging only 0.59 to 1.17 V, which the restorer never crosses. With the
  starvers at their old widths, ff at -40 and 125 C stopped in bands 0 to 4 at VCTRL 0.4 V. Cause: the
  one of the start failure above, since a long starver is a stiffer current source with more charge on
  its starver-to-switch node. Fix: starvers at l = 0.15, only the bottom diode XND at l = 0.3.
- With XND at l = 0.3 and the bottom starvers at l = 0.15, the bottom starvers carried less than the
  top ones (the shorter channel has the higher threshold), and that limited the top of the range. Bottom
  starvers of w = 24 instead of 16 ran band 31 at 1.214 GHz at ss, -40 C on the extraction, but band 0
  at VCTRL 0.4 V at 0.643 GHz at ff, 125 C (range_low fails) and CKV at 54 to 56% duty at tt (65% in band
  0). Fix: bottom starvers of w = 20 and top starvers of w = 44, the restorer's starvers at 0.5 of the
  ring's. On the extraction (standalone deck, loaded range points) band 31 at VDD - 0.4 V runs at
  1.114 GHz at ss, -40 C and band 0 at 0.4 V near 0.52 GHz at ff, 125 C, and band 31 over band 0 at mid
  VCTRL is 7.4:1 at tt (1.831 against 0.249 GHz).
- CKV's duty on the extraction follows the corner: with the restorer's starvers at 0.68 of the ring's,
  52.0 to 53.0% at ff, -40 C (bands 2 and 8 at mid) and 46.5 to 47.2% at ss, 125 C (bands 14 and 28 at
  mid and band 31 at 0.4 V); at 0.5, 51.2 to 51.7% and 46.9%; at 0.36, 51.8% and 46.7 to 47.5%
  (standalone deck). The restorer's share moves ff, -40 C but hardly ss, 125 C, so the spread comes from
  the ring's own top-to-bottom balance, which moves with the corner through XND's longer channel.
  Open (vco_duty_budget): the osc bench on the extraction reads 47.0 to 48.1% at ss, 125 C, 47.6 to
  48.1% at ss, 27 C, 51.4 to 52.2% at ff, 27 C and 51.7 to 53.2% at ff, 125 C, inside 48 to 52% at tt,
  at ss, -40 C and at ff, -40 C.
- The osc bench stopped at ff, 125 C on the extraction: band 0 at VCTRL 0.4 V with the divider and
  mux gave 11 CKV rises where 12 were needed, in the run and in its repeat. Cause: there the ring swings
  only 0.19 to 1.45 V and CKV starts one ring cycle after the initial condition's kick, while a loaded
  run of 12.5 cycles left half a cycle to spare; every later cycle reached CKV (standalone deck, 40 ns).
  Fix: the loaded runs last 13.5 cycles.
- The model bench stopped on the extraction ("held noise: no waveform for PB, NB"). Cause: Magic writes
  the inner nets in lower case (pb, nb), and the noise bench matched the gate lines' names exactly.
  Fix: the held-noise step matches the sensed nodes without regard to case.
- From its balance point, with no initial condition, the extracted ring does not start in band 0 at
  tt, 125 C (VCTRL 0.4 and 0.9 V) and at ss (0.4 V at -40, 27 and 125 C, and 0.855 V at 125 C) (osc
  bench start checks); at tt, -40 and 27 C and at ff, 125 C every start point runs. Open
  (vco_start_balance).
- The static devices of the left column (XPD, XMI, XPI, XPO, XNO and the DAC switches XS2 to XS4) are
  drawn in fewer, wider fingers, so the extraction holds 233 device instances instead of 256; the DAC
  units stay one finger each for the common centroid.
- The extraction slows the ring far more at the low bands than at the top: at tt with VCTRL at
  VDD - 0.4 V, band 31 runs at 1.920 GHz extracted against 3.534 GHz on the bare schematic (0.54) and
  band 0 at 0.364 against 1.257 GHz (0.29) (`signoff run signoff/vco.toml`, ring bench, and `signoff sim
  signoff/vco.toml ring --corner tt --schematic`).

- The extracted ring made every bench that holds it about three times dearer: the osc bench at tt
  took 957 CPU-s for its three temperatures on Magic's netlist against about 275 on the schematic.
  Cause: Magic writes every finger as its own transistor (204 fingers, most of them DAC units and
  dummies), and device evaluation is about three quarters of a loop deck's time step (lostref bench).
  Fix: the loop's configuration simulates Magic's netlist with each group of parallel fingers (same
  model, w, l and nets) written as one instance of m fingers, junction areas and perimeters summed on
  their own nets (layout/merge_fingers.py, make extraction); every wiring capacitor is kept, and
  signoff matches the netlist against the schematic. 56 instances instead of 204; the osc bench at
  tt took 307 CPU-s with the same figures to five digits, and the band map's 103 periods agreed
  within 18 ppm (standalone, the osc map deck at tt, -40 C, both netlists).

- The model bench stopped at ss in the whole run on the extraction (`.ci/run` on a clean clone of
  72f726a, 2026-12-21): its first ring run, band 0 at mid VCTRL for 24 ns, held fewer than five CKV
  rises, since the extracted band 0 runs near 0.2 GHz at ss, 125 C (0.29 of its bare schematic).
  Fix: that run lasts 24 guessed periods instead of 8. `signoff sim -j 1 --samples 0 signoff/pll.toml
  model --corner ss` then gave lock_time 7.53 us and phase margin 57.4 deg.
- The lostref bench stopped at ss in the same whole run: under the preset the extracted ring ran 5.9%
  above the band fit at mid-supply (FB's period 9.01 ns at N = 6 before the closing, band 7 fitted at
  628.9 MHz), the closing slewed, and the phase stayed within 2 ns of REF only from 2090 ns after
  it, so the quiet run held 0.73 us locked before REF's stop against 2 us (80 REF cycles planned;
  tt and ff locked 490 and 230 ns after the closing). Cause of the ring's offset under the preset not
  found (pending loop_preset_frequency). Fix: a run of the loop up to the closing (0.24 us, about
  60 CPU-s) measures FB's period under the preset, as the logic's own search counts FB there, and
  the quiet run takes the band nearest N x fref with the fit scaled by that ratio: band 7 ran 5.84%
  above its fit at ss, so band 6 was taken, and FB's period before the closing came out 10.076 ns
  against 10.0 (`signoff sim -j 1 --samples 0 signoff/pll.toml lostref --corner ss`, 2026-12-21).
- The compare bench stopped at ff in the same whole run: UP was high half a period before the
  closing. The ring ran 0.73% fast under the preset, so the bench set FB 2 ns ahead of REF, but the
  run's first REF edge comes about 70 ns before the ring's first FB edge, and the detector pairs each
  REF edge with the next FB edge until FB's drift carries it past REF; at 0.73% FB drifted only about
  1.5 ns before the closing, so the detector read the phase as REF 8 ns ahead (a rerun of the
  settling deck to 320 ns showed UP high from each REF edge to the next FB edge). FB 2 ns behind REF
  at every corner then failed at ss in the next whole run (ring 5.1% fast: FB drifted past REF
  before the closing, so it read FB ahead). Fix: a short check run of the settling deck to the
  closing for each placement, the usual side first (behind a slow ring, ahead of a fast one) and the
  other if the detector is busy there; the rows compare the response to the later step of REF.

## reference spur (pump bench)
- With 100 ps steps at most, the net charge a cycle at lock read 0.49 fC where a 10 ps run gave
  -0.07 fC (ss, VCTRL 0.55 V), and FB's offset then moved the wrong way. Cause: the detector's
  pulses are resolved only by the error control. Fix: 20 ps steps at most (0.13 fC from the 10 ps
  run, about 1.3 ps of phase, the tone within 3%).
- The first whole run stopped the pump bench at ff: the second lock run moved the charge a cycle
  by only 50 uA a second of FB's offset against the charge run's 104.6, and the bench took that as
  a failed run. Cause: near zero offset the charge is not linear in it (from 0 to 9.4 ps 50 uA,
  from 9.4 to 19.6 ps 96 uA). Fix: the offset is moved by a secant on the last two runs until the
  charge a cycle is within a tenth of the in-phase run's (three or four runs at ff).
- The second whole run stopped the pump bench at ss: the in-phase charge was only -215 aC, and
  the secant's runs at 1.40, 1.71 and 2.16 ps read -81, +66 and +117 aC, never within a tenth of
  it. Cause: the charge a cycle is resolved to about 0.1 fC at 20 ps steps, so a tenth of a small
  in-phase charge lies below the measurement. Fix: a run within 150 aC of zero also ends the
  search (the tone moves by about 1% over those 2 ps).
- The third whole run stopped it at tt: at 1.20 V the runs read +913, +223, -220 and +152 aC, the
  last just over the 150 aC that ends the search. Fix: the zero is interpolated between the pair of
  runs that bracket it most closely (here -220 and +152 aC), and the runs stop after four.
- Every point of the DC deck's sweeps fell back to gmin stepping (276 of 320 points at tt), and the
  deck cost 76 CPU-s. The deck set itl1 = 100, which is the default and governs only an operating
  point's first attempt; a sweep point's own Newton is limited by itl2. Raising itl2 to 400 left the
  276 fallbacks and took the deck's analysis from 82 to 126 s, so the Newton from the last point
  oscillates rather than converges slowly. Fix: noopiter sends a failed point to gmin stepping
  at once (63 s, every current the same to 1e-15 A), and each flag's threshold sweep runs 25 mV
  steps over its range, then the original 5 mV steps over the coarse step that holds the crossing
  (19 points instead of 61 for each flag). A first cut of the fine sweep centred on the coarse
  crossing, off the 5 mV grid, moved vhi_err_mv from 5.78 to 6.19 mV, because the comparator
  switches within one 5 mV step. On the grid, the DC part took 41 CPU-s at tt with every figure as
  before (236 fallbacks).

## osc bench, start and band-step runs
- The start check judged CKV over at most the last 100 ns of a run capped at 300 ns and needed 5
  rising edges there. Band 0 at ss, -40 C runs at 45.1 MHz, so the window held 4 and a ring that
  ran would have read as stopped. Its 0.5 fC kick also put about 8 mV on a ring node of 63 fF,
  well above a small-signal start. Fix: every band at 0.4 V and at mid starts from its own DC
  point with a 1 mV kick (the charge from the node's capacitance in an ac run at 100 GHz at the
  point), runs 30 mapped periods, and is judged over the last 8. The unit test holds a 45 MHz ring
  grown from 1 mV. With the extracted ring, bands 0 to 2 at 0.4 V and 0 to 1 at mid stop at tt and
  ss, 125 C, and bands 0 and 1 at 0.4 V stop at ss, 27 C (`signoff sim -j 1 --samples 0
  signoff/pll.toml osc --corner tt`, then ss and ff, 2026-12-21).
- A pulse source of zero width holds its peak to the end of the run in ngspice 45. In the first
  trial a 1 fC kick had put 19.5 fC on the node 100 ps later. The kick is now 1 fs wide.
- The band DAC moves its own reference at a band change, so the ring reads off its settled band
  40 ns after a step at mid. On the extracted ring, 16 to 8 reads -6.56% at tt, 27 C, and 0 to 16
  reads up to +20.34% at ss, -40 C (same runs). Open: the DAC is being changed so that each unit
  keeps its operating point whatever its bit.

## CPU of the sign-off run (lostref quiet run, pump DC sweeps)
- The lostref bench cost 417.6, 331.8 and 356.9 CPU-s at tt, ss and ff (`signoff sim -j 1 --samples
  0 signoff/pll.toml lostref --corner C`, 2026-12-21, a872cfe), 313 CPU-s of it in the quiet run at
  tt (3.12 us of the transistor loop). Fix: the quiet run as a settling run with 1 us locked and the
  preset run dropped, since the fitted ring runs on its fit under the preset: 257.1, 204.5 and
  257.2 CPU-s. The quiet run then cost 121, 95 and 134 CPU-s for 2.12 us at a 50 ps step bound, and
  the behavioural divider's Verilator build 28 s of wall time, most of it Verilator's own library at
  -Os. With the step bound at 100 ps and the build at -O0 (11 s): 155.1, 150.5 and 218.3 CPU-s, the
  same figures (2.01, 2.21 and 1.33 periods, 0 flags) and FB within 0.19 ns of its 5 ns lead at the
  closing. The settling run locks 6, 59 and 8 REF cycles after the closing, so the plan keeps 80.
- The pump's DC deck went to gmin stepping at every sweep point (236, 218 and 237 fallbacks at tt,
  ss and ff). Finer steps (10 mV, and 0.1 mV at mid-supply), itl2 up to 2000, KLU, and looser
  reltol, vntol or abstol each left every point failing; in a copy of the deck without the flags,
  the dump follower and the preset string only one point failed. Cause: the first point of each
  sweep goes through gmin stepping (noopiter), and from a point reached that way the next point's
  own Newton fails too, at any step. A sweep that starts from a nodeset of a solution continues by its own
  Newton, except where it runs into the follower's idle half or an off unit's cascode source in
  subthreshold. Fix: the code sweeps start from a nodeset of a seed at the loop's code with UP and
  DN on: 89, 78 and 121 fallbacks in all at tt, ss and ff (28 of them in the code sweeps at tt), and
  28 and 34 instead of 177 in the two mismatch samples of `--samples 2`, whose DC decks took 5.7 and
  5.8 CPU-s instead of 11.9.
- The flags' threshold sweeps seeded the same way (UP and DN off at code 15, 5 fallbacks) moved
  vhi_err_mv from 5.78188 to 5.78185 mV and vlo_err_mv from 2.61213 to 2.61234 mV at tt, within the
  solution's tolerance but not the same figures, so the flags and the leakage keep gmin stepping at
  every point. A first seed left out every node named with #, the kit buffers' internal nodes among
  them, and the code sweeps fell back 49 times instead of 28. Open: at ff the seeded code sweeps
  give mismatch_pct 0.1732 against 0.173201 (0.1 pA of the 18.2 nA worst mismatch, under the 1 pA
  abstol); every other pump figure is the same at tt, ss, ff and in both samples.

## div at the ring's floor (slow, hot CKV)
- At ff, 1.89 V, 125 C, with M = 12 from the div bench's CKV source and FB into the detector, FB
  counted 12, 7, 12, 3 at 0.45 GHz, and moduli 6, 8, 10 and 12 divided wrong there (9 and 11 too at
  0.3 GHz), against a ring floor of 0.53 GHz. Cause: X of cell 1's a flop, low while CKV is high,
  rose to 0.3 to 0.5 V when mo1 rose (its gate and the stack node under it, left near 1 V, with
  q0 = 0), and leaked up through the clocked PMOS; the lvt stage-2 NMOS then pulled Y down through
  the long CKV-high phase and a1 rose mid-phase. Fix: a keeper on X. One-off runs of a private
  deck, 2026-12-21.
- A single keeper NMOS (l = 1.0, gate Y) put about 3.5 fF on every Y, and the div bench's search at
  ss, with five probes, found fmax at the 1.2 bar (2.09 GHz, against 2.37 GHz before). Fix: a
  minimum device on Y in series with a long one whose gate is on VDD.
- The same keeper on mo1's flop slowed the X rise that ends the one-period path (fmax 2.28 GHz at ss
  with it, 2.43 without, same search). Fix: no keeper there, whose X floats low only where a
  leak is harmless.
- X keepers alone still failed at ff, 125 C, 0.15 GHz (moduli 7, 9 and 12): a1, high through the
  CKV-low phase, sagged through its lvt NMOS into cell 2's clocks. A pull-up-only hold on a1 still
  failed there (a1 low crept up, a2 sagged and cell 3's Y leaked up). Fix: a hold on both sides.
- The div bench's smooth CKV source with a step of a fiftieth of the period gave wrong counts at ss,
  -40 C, 38 MHz that a 50 ps step and the PULSE source both divided right. Fix: the low-end runs
  use the PULSE, whose corners are breakpoints.
- With the keepers the divider starts from its operating point two CKV edges earlier, and the phase
  run's P moves fell in the open latch: the pins read 9 ps slow, and the sequence runs stopped the
  bench at ss with changes 11 to 13 ps off their schedule. Fix: the phase run checks its moves
  against FB and moves them 2.5 CKV periods later once if one lands there.
- The first low-end runs stopped at tt, 125 C: in band 0 the extracted ring's period still shortens
  after the kick (3.85 to 3.26 ns in 14 periods, 2.5 ns after 40), and the floor run required it
  steady. Fix: the floor is the slowest period after the first. FB also started 10 CKV edges later
  at tt, -40 C and 2 later at ss, -40 C than in the phase run, each costing a whole second run
  (about 12 CPU-s). Fix: a start off by whole periods is counted where it lands; any other stops at
  a check half a CKV period before the expected rise and runs again from FB's phase.

## vco, start from the balance point
- The extracted ring did not start from its DC balance point in the lowest bands: at ss, 125 C, band
  0, VCTRL 0.4 V, a 1 mV kick on n1 decayed at 0.48 per ns (a development deck of the ring with its
  bias, one tran per point without an initial condition, the kick 0.065 fC; the same at ss, 125 C,
  mid VCTRL, at ss, 27 C and at tt, 125 C). Cause: at the balance point both starvers were
  saturated (ss, 125 C: top |VDS| 0.133 V against a VDSAT of 0.104 V, bottom 0.160 against 0.076 V,
  31.5 uA in the stack), so each switch had its source on the high output resistance of its starver
  (gm of the switch times that resistance 5.2 at the top, 9.3 at the bottom). The stage's
  transconductance then rises from about the starver's output conductance at low frequency to the
  switch's gm only above the corner of the starver-to-switch node, a phase lead of about 50 degrees
  a stage, and the three stages lose the lag that a ring needs where their gain is above one. Where
  one starver was in triode (ff, 125 C: bottom |VDS| 0.081 V against 0.111 V, gm times resistance
  1.6) the ring started.
- Tried in the same deck on edited copies of the extraction (growth of the kick per ns at ss, 125 C
  band 0 at 0.4 V; tt, 125 C; ff, 125 C): ring-node wiring halved -0.37, -2.15 (worse, less lag);
  starver-to-switch wiring doubled -0.41, -1.58; switches twice as wide -0.18, -0.20; bottom
  starvers at 0.3 of their width +0.43, +0.39, -0.14 (ff stops, since the top starver is then the
  one in triode at ss but not at ff); top starvers at 2.5 times +0.72, -0.69, -1.19; top starvers
  at 0.4 times +0.30, +0.87, +0.07 (range not run). Bottom starvers (and the restorer's)
  at 2 and 3 times started every tested point but ran band 0 at 0.4 V at 0.85 and 0.93 GHz at ff,
  125 C (range_low). Top starvers at 0.75 with the bottom diode's feed XPM at 1.25 times left ss,
  125 C decaying (-0.11).
- Fix: top starvers at w = 30 instead of 44 (the restorer's at 15, half of them) and XPM at w = 30
  instead of 20, so the bottom starvers carry about twice the top's current and sit in triode at the
  balance point at every corner (|VDS| 0.033 to 0.041 V against 0.084 to 0.128 V at ss, tt and ff,
  125 C, band 0; the switch's gm times the starver's resistance 0.5 to 0.8). Every band at 0.4 V and
  at mid VCTRL starts at ss, tt and ff at -40, 27 and 125 C (576 points, 150 ns a point, CKV rail to
  rail over the last 75 ns; slowest at ss, -40 C in the top bands, about 0.15 per ns, where the
  sum of the two thresholds leaves the balance point subthreshold). Band 0 at 0.4 V at ff, 125 C runs
  at 0.507 GHz against 0.531 before, and band 31 at VDD - 0.4 V at ss, -40 C at 1.170 GHz against
  1.114 (osc bench, `signoff sim -j 1 --samples 0 signoff/pll.toml osc --corner C`, 2026-12-21).
- The weaker top raised CKV's duty to 49.9 to 53.8% (osc bench at ss, tt and ff). The restorer's
  second stage at p:n 3.2 read 46.9 to 51.8%, and at 3 (two fingers of 1.5) 47.9 to 51.9%. Single
  fingers of w = 2.9, 3.0, 3.1, 3.3, 3.4 and 3.5 in that stage failed LVS with opens in the
  restorer's lines (two nets more in the layout than in the schematic; 2.7 and 3.2 pass); cause not
  found.

## band DAC, held through a band change
- A unit whose bit was off dropped its drain to VSS and left saturation, and the gate charge that
  it gave or took came from IREFN behind the line filter: band 16 to 8 at tt, VCTRL at mid, moved
  IREFN by -7.4 mV and the extracted ring read 6.65% slow 40 ns after the change against band 8
  started from its own DC point (a development deck of the osc bench's circuit with the bias block
  and the kit's drivers, 2026-12-21; the ring's frequency over three cycles from 40 ns). Fix: every group cascoded on VCAS from a low-voltage diode stack,
  and each bit steered into PB or, through an nfet whose gate is the bit's complement, into VDD.
- The first drawing of the steering failed LVS: each bit's complement came out on VSS. Cause: the
  inverters' nfets at w = 0.5 have both diffusion lines at one height, so each line ran over the
  other contact's via. Fix: every inverter nfet at least 1 um wide.
- With one re-mirror unit into the stack and 0.4 pF on VCAS, the extracted ring read -0.163% 40 ns
  after band 0 to 16 at ss, -40 C. Cause: the MSB's cascode drain fell 0.2 V at the change, its
  gate-drain capacitance pulled VCAS 9 mV down, and VCAS came back with a time constant near 20 ns,
  which the unit drains followed; and BAND4B's lines crossed IREFN's trunk (0.2 fF), leaving 0.36 fC
  on the filtered line. Fix: four units into the stack with no capacitor, and IREFN's track between
  VDD and VSS, clear of every line that a band change moves (a first move to the west half's end
  put it beside NB's and PB's trunks, 4.5 and 8.8 fF in the extraction, and was never simulated).
  The same case then read -0.042%.
- With the units cascoded and the line's diode not, every unit copied 4 to 6% less than before
  (op at tt, ss and ff, band 0 and 31): its drain sat near 0.3 V where the diode's sits at its
  gate voltage. Fix: the diode cascoded on VCAS as the units are. Band currents then lie within
  -2.3 to +1.9% of the unswitched DAC's, whose units had copied more at the high PB of the low
  bands and less at the high bands.
- The osc bench stopped at tt, 125 C on the extraction (`signoff sim -j 1 --samples 0
  signoff/pll.toml osc --corner tt`, 2026-12-21): the kicked ring at band 0, VCTRL 0.4 V, sped up
  over 300 ns and stopped, so its loaded run found too few CKV edges. Band 0 there carries 75.7 uA
  against 77.3 uA before, and the ring sits at the edge of holding its oscillation: 1.6 uA drawn
  from PB keeps the new extraction running at 311 MHz, and 1.6 uA fed into PB stops the old one
  (development deck, the same circuit). Open: the ring's start at low current when hot, not the
  DAC.
- The loop's ring ran up to 5.8% above its fit under the preset (lostref at ss, 2026-12-21). Cause:
  the band change that comes before the preset, which moved IREFN as above and recovered over
  microseconds, while every fit starts from a DC point. Fix: the steered DAC. The osc bench's
  band-step runs on the extraction then read at most 0.089% at every corner and temperature
  (whole run of 564ce6c, 2026-12-22), and the lostref bench no longer needs a transistor run under
  the preset to find its band.


## div bench, FB's start edge
- With ckv_drv's second-stage pfet at w = 3 (the restorer's p:n of 3), the div bench stopped at ff
  (`signoff sim -j 1 --samples 0 signoff/pll.toml div --corner ff`, 2026-12-22, and the whole run
  of that day): every fmax probe read wrong, then the 1.0 GHz run stopped 15 ps off its schedule.
  Cause: the divider's count from its operating point started 4 CKV edges later (rise 4 on edge 25
  at 1.0 GHz, 29 at 3.0 GHz, against 21 at both with w = 2.7), and the bench placed every run's P
  changes on the phase run's edge and took any other start as a miscount. Fix: a short run at the
  first modulus at each new frequency gives FB's start edge and delay there, and the sequence runs
  are placed on them and checked against them; a phase run made again places its moves from its
  own FB rises. fmax_ratio at ff is then 1.626 with either driver.
- Open: at 1.0 GHz, ff, FB's delay behind its CKV edge moves with the changes of P: 399 to 418 ps
  over the sequence, and a late change made 9.6 ps later moved the next rise 11.8 ps earlier
  (the bench's 1.0 GHz decks rerun by hand, 2026-12-22). A run placed on FB's rises from the run
  before was again 15 ps off, so that retry was not kept. The whole sequence at 1.0 GHz, which
  runs only when every probe at the bar is wrong, stops with a change 15 ps off its schedule at ff.
