plumsa: design review
=====================

This table holds every case that the design reviews found, with the fix or the reason for none and
the test or run that covers it. No limit of the specification was eased for any of them.

The cases were found at four points of the work. DR1 to DR14 were worked on the plan of record before any circuit
existed, from the specification and the plan alone. R1 to R4 came from a second reading of the plan
and the specification, with nothing simulated. RC1 to RC8 were found on the first cut of the whole
loop at tt, by reading its netlists, benches and logic, its lock transient and tuning plots, and one
divider run at ff, 125 C. AP1 to AP5 were found on the amended plan, its limits and the first cut's
measured run times. The fixes are written into the architecture, and R1 to R4 into the logic's
description (doc/logic.md).

Severity is *high* where a binding row of the specification or the chip's function fails, *medium*
where a budget of the plan or a row's margin is lost, and *low* where only the record or the project's
own form is wrong. Status says how far the fix and its test are built in this repository: *built*,
*partly built* or *not built yet*. The figures of each run are in the README's results, and what is
still open stands on the pending list (signoff/pending) with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27 8

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - DR1
     - The plan's 4.2:1 range leaves no margin over a 2.5x corner spread, so the search rails at band
       31 at ss once the ring is extracted.
     - high
     - At least 6.5:1 over the DAC at tt on the wire-loaded schematic, band step at most 0.3 of a span.
     - osc bench at every corner and at -40, 27 and 125 C (range_low, range_high, band_overlap), and
       once with the ring's wire loads scaled to 0.45 of bare speed.
     - partly built
   * - DR2
     - A change of modulus across 7/8 that lands mid-cycle divides wrongly, and the FB to P path had no
       timing.
     - high
     - P is latched inside the divider at the cycle boundary, and the extension switches only there.
     - div bench: every ordered pair of moduli and the MASH sequences at N = 6.5, 7.5 and 8.5 at 1.2
       times the ring's top (divider_margin).
     - built
   * - DR3
     - Sampling REF with FB at lock hits the flop's aperture every cycle, so LOST_REF rises falsely and
       freezes the pump.
     - high
     - DN is sampled on FB's falling edge (FB high for at least 2 CKV periods), and the flag and FRZ
       come from that flop, armed once the loop is closed.
     - lostref bench: 2 us locked with the MASH running (lost_ref_quiet), then REF stopped at N = 6.01
       and 9.99 (lost_ref).
     - not built yet
   * - DR4
     - One count of error in a 64-cycle gain count moves the Kvco estimate by -50% to +400%, and the
       phase margin falls to 36 deg.
     - high
     - A 128-cycle count with VCTRL preset to mid + 0.4 V; the model carries the count error into its
       phase margin.
     - logic bench over 100 seeds of gate phase, codes fed to the model (phase_margin).
     - not built yet
   * - DR5
     - A reset while on the PLL changes SEL, band and PRE together, and the ring retunes before the mux
       lets go: pulses of 310 to 370 ps. The mux's flops also power up anyhow.
     - high
     - SEL = REF first, band, PRE, FRZ and MASH reset only once ACK shows REF; a POR in the mux.
     - mux bench: POR at swept phases, a supply ramp, select both ways (switchover); the sequencer in
       the logic bench.
     - partly built
   * - DR6
     - Five tests end up to a whole band step below the target, whose top is then out of reach, and
       nothing ends a lock that never comes.
     - high
     - One more 64-cycle test of the neighbour keeps the nearer band; a 4 us lock time-out, one new
       search, then STATUS.error.
     - model sweep of N from 6.000 to 10.000 at each corner (largest needed VCTRL offset); logic bench
       for the time-out.
     - not built yet
   * - DR7
     - The ring drifts with IREF by about 0.5%/K, so lock is lost after 10 to 30 K and VCTRL rails.
     - high
     - VHI and VLO at mid +- 0.35 V; held 1 us while locked, or on loss of lock: freeze, hand CLK_OUT
       to REF, search, relock, hand back, status and interrupt.
     - osc bench at -40, 27 and 125 C; pump bench (VHI, VLO); model ramp from -40 to 125 C; tt loop at
       125 C with the band found at -40 C.
     - partly built
   * - DR8
     - A mux cannot leave a dead clock, so a lost REF during the search or a hand-over stops CLK_OUT
       and the bus.
     - high
     - RSTREF clears the REF side, RSTCKV the CKV side; the ring is parked before lock; registers
       never wait on REF; on REF's return 64 good cycles, then unfreeze.
     - mux bench: REF stopped high and low 0, 1 and 2 edges after SEL, CKV stopped (switchover).
     - partly built
   * - DR9
     - Cold starts of the whole transistor loop put CI past 30 minutes on 8 cores and 120 on 2.
     - high
     - Runs that need lock start near it from the register block's reset values; a CPU budget for
       each bench (amended by RC6 and AP1).
     - the whole sign-off run, timed; the README's CPU table.
     - partly built
   * - DR10
     - MASH quantization alone is 13 to 22 ps over the Kvco range, which leaves the ring about 20 ps
       of the 30 ps row.
     - medium
     - Budget MASH 17 ps and ring 15 ps (-93 dBc/Hz at 1 MHz); a multi-phase divider for the stretch
       row is later work.
     - model bench: jitter by source, MASH alone at 150, 200 and 250 MHz/V.
     - not built yet
   * - DR11
     - At ff the search's FB reaches 300 to 400 MHz, so FB-clocked logic timed for 100 MHz miscounts.
     - high
     - MASH held during the search; the flow times each domain at its fastest clock in any mode.
     - flow (logic_setup) with FB at its search rate; model cold start at ff.
     - not built yet
   * - DR12
     - The logic has no clock to measure a phase window in CKV periods.
     - medium
     - UP and DN sampled at REF's falling edge, and an FB count of 32 +- 1 in two windows.
     - logic bench; the recorded transistor cold start (RC8).
     - not built yet
   * - DR13
     - At fractional N the MASH ripple swamps a frequency step small enough to stay linear.
     - medium
     - Step the reference frequency at integer N.
     - compare bench (model_settle, model_overshoot).
     - not built yet
   * - DR14
     - A ring of 47% duty leaves 20 ps for restorer, mux and buffer against 450 ps at 1.0 GHz.
     - high
     - CKV duty 48 to 52% at every corner; mux and buffer distortion at most 20 ps.
     - osc bench (duty_min_pct, duty_max_pct); mux bench (duty_dist_ps, min_pulse_ps); the recorded
       transistor cold start's shortest CLK_OUT pulse (RC8).
     - partly built
   * - R1
     - At first closing FB can lead REF by several ns, so DN is still high at two FB falling edges and
       LOST_REF rises with REF present.
     - high
     - The detector clears on every REF rising edge and flags after three FB falling edges without one.
     - lostref bench (lost_ref_quiet) with a closing far from phase.
     - not built yet
   * - R2
     - When REF returns before lock, a time-out restarts the search at band 16 with CLK_OUT still on
       the ring (near 1.8 GHz at ff).
     - high
     - CLK_OUT goes to REF first, and nothing changes the band or releases PRE until ACK shows REF.
     - logic bench.
     - not built yet
   * - R3
     - A reference lost before the loop closes is never flagged, and CLK_OUT stays dead on REF.
     - high
     - A timer retriggered by every REF edge, expiring after 15 to 35 ns at every corner, active in
       every state.
     - logic bench; lostref bench.
     - not built yet
   * - R4
     - Parking in the last locked band can hand over a clock 7% above 1.0 GHz (447 ps pulses).
     - high
     - Always park in band 0 with PRE at mid-supply, and hand over only once the ring has settled.
     - logic bench.
     - not built yet
   * - RC1
     - The first-cut detector is two dynamic edge flops with no delay stage, whose nodes leak with REF
       stopped at 125 C.
     - high
     - A static tristate NAND detector with an explicit reset delay.
     - pump bench: reset pulse 150 to 400 ps at every corner; UP and DN at their rails after 1 us of
       REF stopped high at ss.
     - not built yet
   * - RC2
     - The locked row read 82.5 ppm against 100, also at integer N, with 0.25 us means of CKV's
       frequency swinging by about 900 ppm.
     - high
     - Find and mend the cause (the mux's load at the hand-over, the pump's steering charge, the
       dump node, the loosened tolerances are suspects).
     - loop bench: phase error against the ideal grid, a run at default tolerances, a few ppm at
       integer N over 2 us; pump charge against pulse width.
     - not built yet
   * - RC3
     - MASH quantization alone is about 24 ps at the built 274 MHz/V and 100 uA.
     - medium
     - The gain count (DR4) sets Icp from the measured gain; the Kvco budget of 150 to 250 MHz/V stands.
     - model bench, jitter by source.
     - not built yet
   * - RC4
     - About 94 unit gates (about 4 pF) on one 10 uA diode take 0.3 us to rise.
     - medium
     - A mirror line for each block (IREF_CP, IREF_VCO).
     - bias bench: every gate line within 1% of final inside the 64-cycle bias wait, at every corner.
     - partly built
   * - RC5
     - The review table's DR14 row repeated DR1's text, so DR14 had no test.
     - low
     - DR14 has its own row and test.
     - this table.
     - built
   * - RC6
     - At about 340 CPU-seconds a microsecond of loop, the planned runs put a 2-core CI past 120
       minutes.
     - high
     - CPU sum under 180 minutes, no bench over 30.
     - the README's CPU table from the whole run.
     - partly built
   * - RC7
     - The first cut missed the specification's check and style: untested measurement code, ideal
       clock and control sources in benches, lock judged at tt only, no Icarus reset test, figures
       that don't name their source.
     - high
     - Each met as the specification words it.
     - tests/test_measure.py in make test; benches through benches/drive.spice; compare bench
       (lock_corners); logic bench (logic_reset).
     - partly built
   * - RC8
     - A transistor cold start in CI takes 45 to 50 CPU-minutes in one bench, against the
       specification's use of the model for cold start.
     - high
     - Lock on transistors from preset at tt (locked) and at every corner (lock_corners); cold start
       in the model (lock_time); the transistor cold start at tt a make target with recorded results.
     - compare bench; model bench; make target for the cold start.
     - partly built
   * - AP1
     - The amended plan came to 285 to 330 CPU-minutes, over 143 minutes on 2 cores.
     - high
     - A CPU budget for each bench summing under 180; compare at N = 6; one lost-reference run a
       corner; runs that need lock start near it.
     - the README's CPU table from the whole run, with the 2-core estimate.
     - partly built
   * - AP2
     - The MASH clocks at about 400 MHz during the search at ff, and its adders take 4 to 5 ns at the
       slow Liberty corner.
     - high
     - The MASH's clock is gated off except while the loop is closed.
     - flow setup slack with each clock at its rate in every mode (logic_setup).
     - not built yet
   * - AP3
     - After REF stops during the search, band and PRE no longer clock, so CLK_OUT stays on the dead
       REF for good.
     - high
     - LOST_REF forces band 0 and PRE at the controls' outputs; an FB-clocked settle count asserts
       RSTREF.
     - logic bench case in every state; lostref bench at every corner.
     - not built yet
   * - AP4
     - The logic, model and corners did not fit one stage of work.
     - low
     - The reference spur moves to the drawn ring's stage; the transistor cold start, the cross-corner
       runs and the house style of older files to the last.
     - the pending list (ref_spur, vco_layout).
     - built
   * - AP5
     - Met on the wire-loaded ring, the reference spur would leave the pending list with nothing
       recording that the specification takes it on the extracted layout.
     - medium
     - The pump bench lists vco; the row is judged once the ring is drawn.
     - pump bench (ref_spur at ss).
     - not built yet
