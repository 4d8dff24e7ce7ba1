plumsa: cases from the second review of the plan
================================================

Cases found by reading the plan and the specification (nothing was simulated by the review). Each
entry says, in the project's words, why the case held for the plan, what the project does about
it, and where it stands. The rules themselves are written into the logic's description
(doc/logic.md, rules R1 to R4); the unbuilt parts stand on the pending list (signoff/pending).

Case 1: acquisition raises LOST_REF with the reference present
---------------------------------------------------------------
Held for the plan. The plan's detector samples DN on FB's falling edge and flags two highs in a
row. When the loop first closes nothing aligns the divider, so FB can lead REF by several ns; DN
then stays high past FB's falling edge (FB is high for only about 2 ns), and the pump corrects the
ring by a few percent a cycle, so the next lead is still long enough for a second high. The flag
would freeze the pump and hand CLK_OUT away in the middle of a normal lock. The locked-start
bench (lost_ref_quiet) and one cold start at tt cannot show it.

Rule R1: the detector is cleared on every REF rising edge and flags only after three FB falling
edges without one. Status: not built yet (the lost-reference detector is part of the next
issue's logic); on the pending list as ``lostref_acquisition_case``.

Case 2: after REF returns, the search runs with CLK_OUT on the ring
--------------------------------------------------------------------
Held for the plan. Its return path (64 good cycles, divider restart, unfreeze, relock) never hands
CLK_OUT back to REF, so when REF is lost and regained before lock, a lock time-out restarts the
search at band 16 while the SoC is still clocked by the ring; at ff that band runs near 1.8 GHz,
with pulses far under 450 ps.

Rule R2: on REF's return before lock, or before any new search, CLK_OUT goes to REF first and
nothing changes the band or releases PRE until ACK shows REF. Status: not built yet; on the
pending list as ``refreturn_handback_case``.

Case 3: a reference lost before the loop closes is never flagged
----------------------------------------------------------------
Held for the plan. The detector is armed only once the loop is closed, and the sequencer that
would arm it runs on REF, so a loss during the bias wait, search or gain count (up to about
5.8 us, and again after each loss of lock) stops everything with CLK_OUT dead on REF. Arming the
FB-based test earlier does not help: FB runs far above REF during the search.

Rule R3: a timer retriggered by REF, expiring after 15 to 35 ns at every corner, independent of
FB and active in every state, raises the flag, FRZ and the hand-over. Status: not built yet; on
the pending list as ``lostref_before_close_case``.

Case 4: parking in the last locked band can hand over a clock above 1.0 GHz
---------------------------------------------------------------------------
Held for the plan. After a drift-triggered re-search, a REF loss before the new lock parks the
ring in the last locked band with PRE at mid-supply; that band was left because drift had pushed
VCTRL 0.35 V below mid, so at mid it runs about 7% above 1.0 GHz: pulses of 447 ps at 50% duty,
under 450 ps. The switchover bench tunes the ring to 1.0 GHz and cannot show it.

Rule R4: always park in band 0 with PRE at mid-supply, and hand CLK_OUT to the ring only once it
has settled there. Status: not built yet; on the pending list as ``park_band0_case``.
