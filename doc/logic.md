# plumsa: the logic's description

What the SystemVerilog logic (rtl/) must do, as the project builds it. The plan of record is the
architecture's section on the sequencer, calibration and modes; this page adds the rules that the
project's own reviews found (doc/design_review.rst) and says what is built today.

## Built today (first cut)
- rtl/mash.sv: MASH 1-1 (second order), 16-bit fraction, clocked by FB, adds -1..+2 to Nint, drives
  the divider's modulus P[3:0] (5..12).
- rtl/pll_logic.sv: a first-cut sequence that closes the loop from a preset: reset holds SEL = REF,
  the forced band, PRE at mid-supply, FRZ and the MASH; after release the loop closes from
  mid-supply, and after a fixed count of REF cycles CLK_OUT is handed to the PLL. Register values
  are strap inputs for now.
- rtl/pll_cosim.sv: the d_cosim wrapper, one input vector and one output vector.

## Not built yet: rules they must keep
The full sequencer, band search, gain count, lock and loss-of-lock detectors, lost-reference
detector, registers (APB3) and the mux's select logic. Besides the plan of record:

- R1 (lost-reference detector, false flag at first closing). The detector clears on every REF rising
  edge, and raises LOST_REF only after three FB falling edges with no REF rising edge between them
  (DN sampled on those edges is no longer the test). A loop closing with FB leading REF by a
  large share of a period then gives no flag; after a real loss the flag still rises within about
  two to three reference periods.
- R2 (REF returns before lock). When REF returns before lock, or before any new search, CLK_OUT is
  handed to REF first, and nothing changes the band or releases PRE until ACK shows REF.
- R3 (REF lost before the loop closes). A timer retriggered by each REF edge, expiring after 15 to
  35 ns at every corner, independent of FB and active in every state (bias wait, search, gain
  count, closed loop), raises LOST_REF, FRZ and the hand-over of CLK_OUT to the ring. The
  FB-based detector alone cannot serve before closing: FB runs far above REF during the search.
- R4 (parking). A parked ring is always band 0 with PRE at mid-supply, and CLK_OUT is handed to it
  only after it has settled there (never the last locked band, which drift can leave above 1.0 GHz).
