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
