# plumsa: review table

One row per finding of the design review of the plan (DR1 to DR14), with the test or run that
covers it and that test's latest result. "Built" means the test exists and runs in CI through
`signoff run signoff/pll.toml`; a figure names the run that made it (see the README's results).

| finding | what must be shown | test or run | status today |
|---|---|---|---|
| DR1 range span | >= 6.5:1 over the DAC at tt with wire loads; range_low, range_high, band_overlap at every corner and -40/27/125 C; again with wire loads at 0.45 of bare speed | osc bench (range_low, range_high, band_overlap; also kvco, step_span_max) | built and passing for the locked rows: 10.7:1 at tt (0.197 to 2.102 GHz); range_low worst 0.490 GHz (ff 125 C), range_high worst 1.339 GHz (ss -40 C), overlap worst 62.7% (whole run). Open: band step up to 0.41 of a span when hot (budget 0.3); the 0.45-speed wire-load run is not built yet (pending dr1_slow_wire_case) |
| DR2 divider modulus changes | every ordered pair of moduli and the MASH sequences at N = 6.5, 7.5, 8.5 divide correctly at 1.2 x the ring's top | div bench (divider_margin; errors_1g) | built: every ordered pair and the MASH sequences at 1.0 GHz with 0 wrong periods at every corner; divider_margin 1.27 at ss, 1.46 at tt, 1.79 at ff (final whole run) |
| DR3 lost-reference detection | no false flag over 2 us locked with the MASH running; flag and freeze within 4 periods at N = 6.01 and 9.99 | lostref bench (lost_ref, lost_ref_quiet) | not built yet: the detector and the lostref bench come with the logic issue (pending) |
| DR4 pump-gain correction | worst PM >= 50 deg with the 128-cycle gain count's error carried into the model | logic bench over 100 seeds, model bench (phase_margin) | not built yet: gain count, logic bench and model come with the logic and model issue (pending) |
| DR5 reset or restart on the PLL | SEL = REF first, reset of band/PRE/FRZ/MASH only once ACK shows REF; mux POR | mux bench (switchover: POR with a supply ramp, select both ways); sequencer in the logic bench | partly built: the mux's POR (with a supply ramp) and select both ways pass switchover at every corner (worst 482.3 ps, whole run); the sequencer's ordering (SEL = REF first, reset of band/PRE/FRZ/MASH once ACK shows REF) is not built yet (pending logic_full) |
| DR6 search residual | largest needed VCTRL offset <= 0.3 span over N 6.000..10.000; neighbour test; timeout path | model sweep; logic bench | not built yet: band search and model come with the logic and model issue (pending) |
| DR7 temperature drift | each corner's drift -40 to 125 C against a band's reach; VHI/VLO at mid +- 0.35 V | osc bench at -40/27/125 C; pump bench (VHI/VLO thresholds); model ramp; tt loop at 125 C | partly built: the osc bench runs each corner at -40, 27 and 125 C (the ring follows IREF: 1.68 to 2.50 GHz at the top of tt over temperature); the pump bench measures VHI 1.255 V and VLO 0.553 V at tt (ss and ff within 22 mV of mid +- 0.35 V). Not built: the drift figure against a band's reach, the model ramp, the 125 C loop run |
| DR8 leaving a dead clock | RSTREF/RSTCKV hand over to the live clock with no pulse < 450 ps | mux bench (REF stopped high and low, CKV stopped) | partly built: the mux bench stops REF high and low (0, 1, 2 edges after SEL) and stops CKV, and hands over with no pulse under 450 ps at every corner; the logic still ties RSTREF and RSTCKV low (pending logic_full) |
| DR9 simulation budget | signoff under 30 min on 8 cores; loop run starts locked; CPU table | the whole signoff run, timed; README's CPU table | built and measured: the loop run starts from a forced band and the preset; whole signoff run 25 min 22 s wall, 84 CPU-minutes on 8 cores (clean clone, 18:50 UTC); the loop bench (1438 s) is the critical path; not yet timed on 2 cores (README's CPU table) |
| DR10 jitter budget | jitter by source; MASH alone at Kvco 150/200/250 MHz/V | model bench (jitter) | not built yet: model comes with the model issue (pending) |
| DR11 FB rate during the search | MASH held during the search; flow times FB at its search rate | flow (logic_setup); model cold start at ff | not built yet: search, flow and model are later issues (pending); the first-cut logic holds the MASH until the loop closes |
| DR12 lock detector time base | UP/DN sampled at REF's falling edge, FB count 32 +- 1 twice | logic bench; loop run (cold_lock) | not built yet: lock detector comes with the logic issue (pending) |
| DR13 compare step | reference-frequency step at integer N | compare bench (model_settle, model_overshoot) | not built yet: compare bench comes with the model issue (pending) |
| DR14 pulse budget at 1.0 GHz | CKV duty 48 to 52% at every corner; mux and buffer distortion <= 20 ps; start_pulse | osc bench (duty_min_pct, duty_max_pct); mux bench (duty_dist_ps, switchover); loop run (start_pulse) | built and passing for the locked rows: 10.7:1 at tt (0.197 to 2.102 GHz); range_low worst 0.490 GHz (ff 125 C), range_high worst 1.339 GHz (ss -40 C), overlap worst 62.7% (whole run). Open: band step up to 0.41 of a span when hot (budget 0.3); the 0.45-speed wire-load run is not built yet (pending dr1_slow_wire_case)4 |
