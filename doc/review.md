# plumsa: review table

One row per finding of the design review of the plan (DR1 to DR14), with the test or run that
covers it and that test's latest result. "Built" means the test exists and runs in CI through
`signoff run signoff/pll.toml`; a figure names the run that made it (see the README's results).

| finding | what must be shown | test or run | status today |
|---|---|---|---|
| DR1 range span | >= 6.5:1 over the DAC at tt with wire loads; range_low, range_high, band_overlap at every corner and -40/27/125 C; again with wire loads at 0.45 of bare speed | osc bench (range_low, range_high, band_overlap; also kvco, step_span_max) | STATUS_DR1 |
| DR2 divider modulus changes | every ordered pair of moduli and the MASH sequences at N = 6.5, 7.5, 8.5 divide correctly at 1.2 x the ring's top | div bench (divider_margin; errors_1g) | STATUS_DR2 |
| DR3 lost-reference detection | no false flag over 2 us locked with the MASH running; flag and freeze within 4 periods at N = 6.01 and 9.99 | lostref bench (lost_ref, lost_ref_quiet) | not built yet: the detector and the lostref bench come with the logic issue (pending) |
| DR4 pump-gain correction | worst PM >= 50 deg with the 128-cycle gain count's error carried into the model | logic bench over 100 seeds, model bench (phase_margin) | not built yet: gain count, logic bench and model come with the logic and model issue (pending) |
| DR5 reset or restart on the PLL | SEL = REF first, reset of band/PRE/FRZ/MASH only once ACK shows REF; mux POR | mux bench (switchover: POR with a supply ramp, select both ways); sequencer in the logic bench | STATUS_DR5 |
| DR6 search residual | largest needed VCTRL offset <= 0.3 span over N 6.000..10.000; neighbour test; timeout path | model sweep; logic bench | not built yet: band search and model come with the logic and model issue (pending) |
| DR7 temperature drift | each corner's drift -40 to 125 C against a band's reach; VHI/VLO at mid +- 0.35 V | osc bench at -40/27/125 C; pump bench (VHI/VLO thresholds); model ramp; tt loop at 125 C | STATUS_DR7 |
| DR8 leaving a dead clock | RSTREF/RSTCKV hand over to the live clock with no pulse < 450 ps | mux bench (REF stopped high and low, CKV stopped) | STATUS_DR8 |
| DR9 simulation budget | signoff under 30 min on 8 cores; loop run starts locked; CPU table | the whole signoff run, timed; README's CPU table | STATUS_DR9 |
| DR10 jitter budget | jitter by source; MASH alone at Kvco 150/200/250 MHz/V | model bench (jitter) | not built yet: model comes with the model issue (pending) |
| DR11 FB rate during the search | MASH held during the search; flow times FB at its search rate | flow (logic_setup); model cold start at ff | not built yet: search, flow and model are later issues (pending); the first-cut logic holds the MASH until the loop closes |
| DR12 lock detector time base | UP/DN sampled at REF's falling edge, FB count 32 +- 1 twice | logic bench; loop run (cold_lock) | not built yet: lock detector comes with the logic issue (pending) |
| DR13 compare step | reference-frequency step at integer N | compare bench (model_settle, model_overshoot) | not built yet: compare bench comes with the model issue (pending) |
| DR14 pulse budget at 1.0 GHz | CKV duty 48 to 52% at every corner; mux and buffer distortion <= 20 ps; start_pulse | osc bench (duty_min_pct, duty_max_pct); mux bench (duty_dist_ps, switchover); loop run (start_pulse) | STATUS_DR14 |
