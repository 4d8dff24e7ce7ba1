plumsa: design review
=====================

This table holds every case that the design reviews found, with the fix or the reason for none and
the test or run that covers it. No limit of the specification was eased for any of them.

The cases were found at four points of the work. DR1 to DR14 were worked on the plan of record before any circuit
existed, from the specification and the plan alone. R1 to R4 came from a second reading of the plan
and the specification, with nothing simulated. RC1 to RC8 were found on the first cut of the whole
loop at tt, by reading its netlists, benches and logic, its lock transient and tuning plots, and one
divider run at ff, 125 C. AP1 to AP5 were found on the amended plan, its limits and the first cut's
measured run times. The fixes are written into the architecture, and R1 to R4 also into the logic's
description, under Lost reference.

Severity is *high* where a binding row of the specification or the chip's function fails, *medium*
where a budget of the plan or a row's margin is lost, and *low* where only the record or the project's
own form is wrong. Status says how far the fix and its test are built in this repository: *built*,
*partly built* or *not built yet*. The test column names the bench and its figure, the test case, the
fault or the make target. Where it gives a result, that result comes from the last whole sign-off run
on the schematic (``signoff run signoff/pll.toml``) or from a run recorded in the long runs or the
design failures, and says which. A test named without a result is not claimed to pass. What is still open stands on the pending list (signoff/pending) with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 21 6 22 30 16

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
     - osc bench on the extracted ring at tt, ss and ff, each at -40, 27 and 125 C (range_low,
       range_high, band_overlap) and over 10 mismatch seeds (overlap_mismatch). All four were met at
       every point in the whole run of 72f726a (1.114 GHz at ss, -40 C; 0.531 GHz at ff, 125 C). The
       slow-wire case is answered by the extraction itself, which runs band 31 at 0.54 and band 0 at
       0.29 of the bare schematic at tt (ring bench). The band step is printed (step_span_max) and
       judged by no row.
     - partly built: the step budget, up to 0.40 of a span at 125 C on the extraction (pending
       vco_step_budget)
   * - DR2
     - A change of modulus across 7/8 that lands mid-cycle divides wrongly, and the FB to P path had no
       timing.
     - high
     - P is latched inside the divider at the cycle boundary, and the extension switches only there.
       The flow times the FB to P path.
     - div bench: a sequence holding every ordered pair of moduli, then one MASH period at N = 6.5, 7.5
       and 8.5, bisected between 1.2 and 1.8 times the ring's top (divider_margin). Met at every corner in
       the last whole sign-off run. The FB to P timing belongs to the flow (logic_setup).
     - partly built: the flow is not built yet
   * - DR3
     - Sampling REF with FB at lock hits the flop's aperture every cycle, so LOST_REF rises falsely and
       freezes the pump.
     - high
     - FB's falling edges are counted by two chains that REF's levels clear, and the flag rises after
       three with no REF edge between them (as amended by R1). FRZ comes straight from the flag, which
       is armed once the loop is closed.
     - lostref bench at every corner, the detector, pump, filter and bias in transistors with the
       logic co-simulated: the quiet run at N = 6.01, a settling run with the ring and divider fitted
       to the transistor ring in the bench (a closing with FB 5 ns ahead of REF, then 1 us locked
       with the modulator running, lost_ref_quiet), ends in REF's stop, and a short run at N = 9.99
       with the ring and divider in transistors stops REF at the other level (lost_ref). In the last
       whole sign-off run, with the quiet run still on the transistor ring for 2 us: 0 flags over
       2.05 us locked at every corner, and the flag and freeze 1.33 to 2.05 periods after the first
       missing edge.
     - built
   * - DR4
     - One count of error in a 64-cycle gain count moves the Kvco estimate by -50% to +400%, and the
       phase margin falls to 36 deg.
     - high
     - A 128-cycle count with VCTRL preset to mid + 0.4 V, against the chosen band's count at mid. The
       model carries the count error into its phase margin.
     - logic bench cases gain_tt_9.990, gain_ss_6.010 and gain_ff_8.500 (the Icp code over 100 seeds
       of gate phase against the band map's gain). model bench: the phase margin with the code of
       every count within one of its true value (phase_margin), met at every corner in the last whole
       sign-off run.
     - built
   * - DR5
     - A reset while on the PLL changes SEL, band and PRE together, and the ring retunes before the mux
       lets go: pulses of 310 to 370 ps. The mux's flops also power up anyhow.
     - high
     - SEL = REF first, and band, PRE, FRZ and MASH reset only once ACK shows REF (or after four REF
       cycles of reset). A POR in the mux enables the REF side and clears the CKV side.
     - mux bench: select both ways, POR at swept phases, a supply ramp with POR high (switchover), met
       at every corner in the last whole sign-off run (484.1 ps at ss to 497.1 ps at ff). logic bench cases reset_search,
       reset_on_pll, restart_search, restart_gain and restart_on_pll.
     - built
   * - DR6
     - Five tests end up to a whole band step below the target, whose top is then out of reach, and
       nothing ends a lock that never comes.
     - high
     - One more 64-cycle test of the neighbour keeps the nearer band. A 4 us lock time-out, one new
       search, then STATUS.error.
     - logic bench cases search_tt, search_ss and search_ff (N = 6.000 to 10.000 by 0.010: nearer band,
       reach, lock and hand-over) and nocal_top_low, nocal_bottom_high and nocal_no_reach (the
       time-out path). model bench: the search at N = 6.000 to 10.000 by 0.001 at each corner prints
       the largest needed VCTRL offset (vctrl_need_span_max), which no row judges.
     - built
   * - DR7
     - The ring drifts with IREF by about 0.5%/K, so lock is lost after 10 to 30 K and VCTRL rails.
     - high
     - VHI and VLO at mid +- 0.35 V. Held 1 us while locked, or on loss of lock, they freeze the pump,
       hand CLK_OUT to REF, search, relock, hand back, and set status and interrupt.
     - logic bench cases drift_slow_tt, drift_fast_ss, drift_blip_tt and r4_drift_then_lost. pump
       bench: the comparators' thresholds (vhi_err_mv, vlo_err_mv). osc bench: the band map at -40, 27
       and 125 C, with no figure of a corner's drift against a band's reach.
     - partly built: the osc bench's drift figure, the model's ramp from -40 to 125 C and the tt loop
       at 125 C on the band found at -40 C are not built
   * - DR8
     - A mux cannot leave a dead clock, so a lost REF during the search or a hand-over stops CLK_OUT
       and the bus.
     - high
     - RSTREF clears the REF side and RSTCKV the CKV side. The ring is parked before lock, registers
       never wait on REF, and on REF's return 64 good cycles pass before the flag clears and the
       sequence starts again.
     - mux bench: REF stopped high and low 0, 1 and 2 falls after SEL with RSTREF, CKV stopped high and
       low with RSTCKV (switchover, met as under DR5). logic bench: the ref_loss cases, the back_*
       cases, ring_dead_locked and ring_dead_search.
     - built
   * - DR9
     - Cold starts of the whole transistor loop put CI past 30 minutes on 8 cores and 120 on 2.
     - high
     - Runs that need lock start near it from the register block's reset values, and each bench has a
       CPU budget (amended by RC6 and AP1).
     - the whole sign-off run, timed, and the README's CPU table. The loop, lostref and compare benches
       start from the co-simulation wrapper's reset values (benches/cosim.py).
     - partly built: the whole run of 72f726a took 200.3 CPU-minutes (README's CPU table), over the
       180 of a 2-core CI after three attempts, with every bench run under 30 (pending ci_cpu_budget)
   * - DR10
     - MASH quantization alone is 13 to 22 ps over the Kvco range, which leaves the ring about 20 ps
       of the 30 ps row.
     - medium
     - Budget MASH 17 ps and ring 15 ps (-93 dBc/Hz at 1 MHz). A multi-phase divider for the stretch
       row is later work.
     - model bench: jitter by source, and jitter at 26.5 ps at tt in the whole run of 72f726a on the
       extracted ring (an estimate from simulated sensitivities and device noise, met). Test: tests/test_model.py, MASH
       alone at 150, 200 and 250 MHz/V against 12.9, 17.3 and 21.7 ps.
     - partly built: the ring's share is 20.1 ps at tt on the extraction (model bench), over its
       15 ps budget; switches or starvers at twice the minimum length lost range_high or band 0's
       start (doc/failures.md, vco drawn for the extraction; pending vco_noise_budget)
   * - DR11
     - At ff the search's FB reaches 300 to 400 MHz, so FB-clocked logic timed for 100 MHz miscounts.
     - high
     - MASH held during the search. The flow times each domain at its fastest clock in any mode.
     - logic bench cases mash_held_9.990, mash_held_6.500 and lock_flag_ss_7.500 (no modulus but Nint
       during the search). model bench: the cold start at ff (lock_time), met at every corner in the
       last whole sign-off run. The flow's setup slack (logic_setup) is not built.
     - partly built: the flow is not built yet
   * - DR12
     - The logic has no clock to measure a phase window in CKV periods.
     - medium
     - UP and DN sampled at REF's falling edge, and an FB count of 32 +- 1 in two windows.
     - logic bench: every sweep and acquire case checks the lock flag against UP and DN at the REF
       falling edges and the FB count before it (logic_bench, met). Test: the lock rule's cases in
       tests/test_model.py. The recorded transistor cold start (RC8) has no make target.
     - partly built: the transistor cold start is not built yet
   * - DR13
     - At fractional N the MASH ripple swamps a frequency step small enough to stay linear.
     - medium
     - Step the reference frequency at integer N.
     - compare bench at N = 6 at every corner (model_settle, model_overshoot): once the closing has
       settled, REF steps by 0.5% in frequency, and the model runs the same closing and step from the
       same state. In the last whole sign-off run settling differed by 1.3 to 5.7% and overshoot by
       5.2 to 14.8%. The closing's own response (slewing, overshoot near zero in both) is no longer
       compared, since a relative error of two overshoots near zero read 91% at ss in an earlier run.
     - built
   * - DR14
     - A ring of 47% duty leaves 20 ps for restorer, mux and buffer against 450 ps at 1.0 GHz.
     - high
     - CKV duty 48 to 52% at every corner. Mux and buffer distortion at most 20 ps.
     - osc bench (duty_min_pct, duty_max_pct over every corner and temperature, with the restorer's
       first stage a starved copy of a ring stage: 48.5 to 51.8% on the schematic in the whole run of
       1fbe5b1). mux bench (duty_dist_ps and min_pulse_ps for switchover, 457.0 ps at ss to 487.6 ps
       at ff on the extraction). The recorded transistor cold start's shortest CLK_OUT pulse (RC8) has
       no make target.
     - partly built: on the extracted ring CKV's duty is 47.0% at ss, 125 C to 53.2% at ff, 125 C
       (osc bench, whole run of 72f726a), and switchover 457.0 ps at ss with thin margin (pending
       vco_duty_budget); the cold start is not built yet
   * - R1
     - At first closing FB can lead REF by several ns, so DN is still high at two FB falling edges and
       LOST_REF rises with REF present.
     - high
     - The detector clears on every REF edge and flags after three FB falling edges without one.
     - logic bench cases r1_lead5_tt, r1_lead5_ss and r1_lead5_ff (FB 5 ns ahead at the first
       closing). lostref bench at every corner: the transistor quiet run closes with FB 5.0 ns ahead of
       REF, placed by a phase step of REF before the closing (lost_ref_quiet).
     - built
   * - R2
     - When REF returns before lock, a time-out restarts the search at band 16 with CLK_OUT still on
       the ring (near 1.8 GHz at ff).
     - high
     - CLK_OUT goes to REF first, and nothing changes the band or releases PRE until ACK shows REF.
     - logic bench cases back_bias, back_search, back_gain, back_closed and back_locked. The fault
       tests/faults/override_on_rlost.patch was caught by logic_bench in the last whole sign-off run.
     - built
   * - R3
     - A reference lost before the loop closes is never flagged, and CLK_OUT stays dead on REF.
     - high
     - A timer in the detector (RLOST), retriggered by every REF edge and expiring after 15 to 35 ns at
       every corner, sets the flag in every state.
     - pump bench: the timer's expiry with REF stopped high and low (rlost_ns, rlost_min_ns), printed
       and judged by no row. logic bench cases lost_bias_low, lost_search_low, lost_search_high,
       lost_neighbour_low, lost_mid_high and lost_gain_low. lostref bench (lost_ref).
     - built
   * - R4
     - Parking in the last locked band can hand over a clock 7% above 1.0 GHz (447 ps pulses).
     - high
     - Always park in band 0 with PRE at mid-supply, and hand over only once the ring has settled.
     - logic bench: every ref_loss case checks band 0, PRE at mid, the hand-over at least 50 ns after
       band 0 and the parked ring at most 1.0 GHz, and r4_drift_then_lost parks after a drift.
     - built
   * - RC1
     - The first-cut detector is two dynamic edge flops with no delay stage, whose nodes leak with REF
       stopped at 125 C.
     - high
     - A static tristate NAND detector with an explicit reset delay.
     - pump bench at every corner: the reset pulse (reset_pulse_ps, reset_pulse_max_ps), and UP and
       DN against their rails after 1 us of REF stopped high at ss (stop_rail_mv). No row judges these
       figures.
     - built
   * - RC2
     - The locked row read 82.5 ppm against 100, also at integer N, with 0.25 us means of CKV's
       frequency swinging by about 900 ppm.
     - high
     - The cause was the simulator's device bypass, which let the ring's bias line drift by up to
       0.6 mV in the solution. Every loop deck runs with bypass off.
     - runs at default tolerances and with bypass on and off, recorded in the design failures (loop).
       loop bench: the phase error against the ideal grid (phase_range_ps, phase_resid_ps). pump
       bench: charge against pulse width (charge_slope_ua, charge_nonlin_pct). In the last whole
       sign-off run the loop bench read 16.3 ppm at N = 9.99 over its 2 us window (locked), the phase
       error's fit residual 21.9 ps; the compare bench read 17.1 to 40.0 ppm at N = 6. A few ppm at
       integer N over 2 us is not shown.
     - partly built: a few ppm at integer N is not shown
   * - RC3
     - MASH quantization alone is about 24 ps at the built 274 MHz/V and 100 uA.
     - medium
     - The gain count (DR4) sets Icp from the measured gain. The Kvco budget of 150 to 250 MHz/V stands.
     - logic bench gain cases (DR4). model bench: jitter by source, and jitter at 28.3 ps at tt in the
       last whole sign-off run (an estimate, met).
     - built (Kvco 263 MHz/V at tt, pending vco_kvco_budget)
   * - RC4
     - About 94 unit gates (about 4 pF) on one 10 uA diode take 0.3 us to rise.
     - medium
     - A mirror line for each block (IREF_CP, IREF_VCO). The ring re-mirrors its line into an 8-unit
       diode, and the pump's line diode is four units.
     - bias bench at every corner: line_settle_ns, judged by no row (152 ns at tt and 177 ns at ss in
       the design failures, against the 640 ns bias wait), and bias_start, met at every corner in the
       last whole sign-off run.
     - built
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
     - CPU sum under 180 minutes, no bench over 30. The compare bench's whole transistor form runs
       only as a make target.
     - the README's CPU table from the whole run (each bench notes its own CPU at its end,
       ``make cpu-table`` sums them). ``make compare-whole`` carries the compare bench's whole form.
     - partly built: the whole run took 236.6 CPU-minutes (README's CPU table), over the 180 of a
       2-core CI, with every bench run under 30 (pending ci_cpu_budget)
   * - RC7
     - The first cut missed the specification's check and style: untested measurement code, ideal
       clock and control sources in benches, lock judged at tt only, no Icarus reset test, figures
       that don't name their source.
     - high
     - Each met as the specification words it.
     - tests/test_*.py in ``make unit`` (edges, periods, duty, ppm, worst-of picks, loop and phase
       measures). Benches drive clocks and controls through benches/drive.spice.
       tests/blocks_are_transistors.py in ``make blocks``. compare bench (lock_corners) and logic bench
       (logic_reset), both met in the last whole sign-off run.
     - partly built: blocks/div.spice, blocks/mux.spice and blocks/pll.spice open with a summary of
       ports and figures (pending block_headers)
   * - RC8
     - A transistor cold start in CI takes 45 to 50 CPU-minutes in one bench, against the
       specification's use of the model for cold start.
     - high
     - Lock on transistors from preset at tt (locked) and at every corner (lock_corners). Cold start
       in the model (lock_time). The transistor cold start at tt a make target with recorded results.
     - compare bench (lock_corners, 17.1 to 40.0 ppm) and model bench (lock_time, 7.17 to 7.21 us),
       both met at every corner in the last whole sign-off run. loop bench (locked, 16.3 ppm at tt).
       The transistor cold start has no make target.
     - partly built: the cold start target
   * - AP1
     - The amended plan came to 285 to 330 CPU-minutes, over 143 minutes on 2 cores.
     - high
     - A CPU budget for each bench summing under 180, compare at N = 6, one lost-reference run a
       corner, and runs that need lock start near it.
     - the README's CPU table from the whole run, with the 2-core estimate. The compare bench runs at
       N = 6, and the lostref bench one quiet-then-stop run and one short run a corner.
     - partly built: the whole run took 236.6 CPU-minutes (README's CPU table), over the 180 of a
       2-core CI, with every bench run under 30 (pending ci_cpu_budget)
   * - AP2
     - The MASH clocks at about 400 MHz during the search at ff, and its adders take 4 to 5 ns at the
       slow Liberty corner.
     - high
     - The MASH's clock is gated off (the kit's clock gate) except while the loop is closed.
     - logic bench mash_held cases (no modulus but Nint during the search). The flow's setup slack
       with each clock at its rate in every mode (logic_setup) is not built.
     - partly built: the flow is not built yet
   * - AP3
     - After REF stops during the search, band and PRE no longer clock, so CLK_OUT stays on the dead
       REF for good.
     - high
     - LOST_REF forces band 0 and PRE at the controls' outputs, and an FB-clocked settle count asserts
       RSTREF.
     - logic bench: a ref_loss case in every state, from lost_bias_low to lost_locked_high, each
       bounding how long CLK_OUT stays dead. lostref bench at every corner (lost_ref), met in the last
       whole sign-off run.
     - built
   * - AP4
     - The logic, model and corners did not fit one stage of work.
     - low
     - The reference spur moves to the drawn ring's stage. The transistor cold start, the cross-corner
       runs and the house style of older files move to the last.
     - the pending list (coldstart_record, cross_corner_runs, block_headers). The reference spur
       and the extraction in the loop are built.
     - partly built: each moved part stands on the pending list
   * - AP5
     - Met on the wire-loaded ring, the reference spur would leave the pending list with nothing
       recording that the specification takes it on the extracted layout.
     - medium
     - The pump bench lists vco, and the row is judged once the ring is drawn.
     - pump bench (ref_spur at ss) on the extracted ring's measured gain: -77.1 dBc at ss and -74.7
       dBc at worst over the corners (ref_spur_all) in the whole run of 72f726a. Test: the spur
       arithmetic in tests/test_measure.py and tests/test_pump_measure.py.
     - built
