# plumsa: the logic

The logic (rtl/, SystemVerilog for sky130hd) starts the loop, picks the ring's band, sets the pump
current from a measured gain, closes the loop, flags lock, watches for loss of lock, drift and a lost
reference, and selects the clock on CLK_OUT. Software reaches it through an APB3 register block, but
none is needed: the reset values lock the loop at N = 10.0.

## Blocks and files

| file | module | clock | job |
|---|---|---|---|
| rtl/pll_logic.sv | pll_logic | all | top: wires the blocks below, the control outputs and their overrides |
| rtl/sequencer.sv | sequencer | REF | start-up, band search, neighbour test, gain count and Icp code, closing, lock and loss of lock, drift, lock timeout, return of REF, mux select |
| rtl/fb_counter.sv | fb_counter | FB, FB/2 | free-running Gray count of FB rising edges, built for 433 MHz |
| rtl/lost_ref.sv | lost_ref | FB, async | FB-edge detector (R1), the lost-reference flag, the parking count |
| rtl/mash.sv | mash | gated FB | MASH 1-1, 16-bit fraction, modulus 5..12 |
| rtl/clock_gate.sv | clock_gate | FB | the kit's clock gate (sky130_fd_sc_hd__dlclkp_1) for synthesis, a latch model in simulation |
| rtl/apb_regs.sv | apb_regs | PCLK | APB3 registers, status, interrupt |
| rtl/sync2.sv | sync2 | any | two-flop synchroniser |
| rtl/pll_cosim.sv | pll_cosim | | the d_cosim wrapper: one input vector, one output vector, the register reset values as parameters |

## Ports of pll_logic

| port | dir | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | REF_IN, 100 MHz |
| fb | in | 1 | divider output FB |
| rst_n | in | 1 | chip reset, active low, asynchronous |
| up, dn | in | 1 | pfd UP and DN, sampled at REF's falling edge |
| vhi, vlo | in | 1 | pump comparators, VCTRL above mid + 0.35 V or below mid - 0.35 V |
| ack | in | 1 | mux ACK, 1 while the CKV side drives CLK_OUT |
| rlost | in | 1 | pfd RLOST, 1 when REF has had no rising edge for 15 to 35 ns |
| pclk, presetn | in | 1 | APB3 clock and reset |
| psel, penable, pwrite | in | 1 | APB3 controls |
| paddr | in | 8 | APB3 address (byte address, 32-bit registers) |
| pwdata | in | 32 | APB3 write data |
| prdata | out | 32 | APB3 read data |
| pready | out | 1 | always 1 (no wait states) |
| pslverr | out | 1 | 1 on a refused NDIV write, 0 in reset |
| band | out | 5 | ring band code |
| icp | out | 4 | pump current code, Icp = (code + 1) x 10 uA |
| frz | out | 1 | pump frozen (VCTRL held) |
| pre | out | 2 | preset: 00 released, 01 VCTRL at mid-supply, 11 at mid + 0.4 V |
| sel | out | 1 | mux select, 0 = REF |
| rstref, rstckv | out | 1 | clear the mux's REF side or CKV side (that clock is dead) |
| por | out | 1 | mux power-on reset, equal to ~rst_n |
| p | out | 4 | divider modulus 5..12 |
| lock | out | 1 | lock flag, 0 while the lost-reference flag is set |
| irq | out | 1 | interrupt, active high |

The parameters NINT, FRAC, FORCE_BAND, BAND, ICP_AUTO, ICP and BIAS_WAIT are the reset values of
the registers (table below).

## Clock domains and crossings

| domain | clock | contains |
|---|---|---|
| REF | ref_clk rising (UP/DN also sampled on the falling edge) | sequencer, target division, lock detector, control registers |
| FB | fb rising (falling for the detector chains), FB/2 from the counter's first stage (both edges), FB through the clock gate | Gray FB counter, lost-reference detector, parking count, MASH |
| PCLK | pclk | registers, sticky status, interrupt |

FB reaches about 433 MHz during the search at ff (band 16, modulus 6). Only the counter's first
stage, the two-flop synchronisers into FB, the detector chains, the 4-bit parking count and the
clock gate run at that rate; the counter's other bits run at FB/2. The MASH's clock is gated off
(sky130_fd_sc_hd__dlclkp_1) except while the loop is closed, where FB's shortest period is 8.3 ns.
The gate opens one FB cycle before the MASH starts and closes once it has returned to P = Nint.

The flow must know these timing exceptions:
- FB/2 (fb_counter's first flop) is a generated clock, divide by 2 of FB, used on both edges.
- The detector chains are cleared asynchronously by REF's level. Each chain shifts in ones, so it
  is a reset synchroniser and its release needs no recovery timing.
- The lost-reference flag is set asynchronously by RLOST or a chain; it is read only through
  two-flop synchronisers and in the output overrides (band, PRE, FRZ, LOCK).
- The reset-age chain (four flops on REF) is held cleared while RST_N is high and shifts in ones
  during a reset, so it is a reset synchroniser and its release needs no recovery timing.
- Nint and F reach the MASH from REF registers that change only while the MASH's clock is off.
- The handshake data (configuration, status word) is held while its request crosses, so those paths
  need only a maximum delay of one destination period.

| signal | from | to | how |
|---|---|---|---|
| FB count (10 bits) | FB | REF | Gray code, one two-flop synchroniser a bit, decoded in REF |
| MASH run, detector arming | REF | FB | two-flop synchroniser each |
| Nint, F into the MASH | REF | FB | held while the MASH clock is off, then qualified by the synchronised run |
| UP, DN | async | REF | flop on REF's falling edge, then one on the rising edge |
| VHI, VLO, ACK, RLOST | async | REF | two-flop synchroniser each |
| lost-reference flag | async set | REF, FB, PCLK | two-flop synchroniser into each |
| configuration and restart | PCLK | REF | request/acknowledge handshake on a held transfer register |
| status word | REF | PCLK | request/acknowledge handshake on a held transfer register |
| status events | REF | PCLK | toggle through a two-flop synchroniser, edge sets the sticky bit |

The register block never waits on REF or FB: a handshake that cannot finish only delays the copy.

## Normal sequence

All counts are REF cycles (10 ns) unless stated. The model of lock time mirrors this section.

1. Reset. While RST_N is low, SEL = 0 and POR = 1. Band, PRE, FRZ and the MASH take their reset
   values (band = BAND register, PRE = 01, FRZ = 1, MASH clock off, P = Nint) only once ACK shows REF,
   or once the reset has seen four REF rising edges (30 to 40 ns). The mux's POR has taken ACK low
   long before that (within about 6 ns), so the second condition only matters when ACK is unknown
   at power-up or stuck high, where it keeps the controls from staying undefined.
   After RST_N rises, a two-flop reset synchroniser on REF (2 cycles), then the start state waits for
   the synchronised ACK to be 0 (1 cycle at a cold start) and takes Nint and F from the registers.
   A restart (CTRL.restart, CTRL.enable set again) enters the same start state: SEL = 0 at once, and
   the band, PRE, FRZ and MASH keep their values until the synchronised ACK is 0.
2. Bias wait: max(BIAS_WAIT, 20) cycles (BIAS_WAIT resets to 64). The target T128 = 128 N / Nint,
   with N taken to 8 fraction bits, is divided out meanwhile by a restoring divider (19 cycles).
3. Band search, skipped when CTRL.force_band is 1 (band = BAND.code). PRE = 01, FRZ = 1, MASH off,
   P = Nint. Five tests, MSB first from band 16. Each test sets its band, waits a guard of 3 cycles,
   takes the FB count as its base, and judges the running count at gates 4, 8, 16, 32 and 64 cycles
   after the base. Note that the Gray count reaches the sequencer through its synchroniser two cycles
   late, so every window counts FB edges from two cycles before its base and judging cycles: a
   test's count holds FB edges from one cycle after the band change, the gain count's from the 14th
   cycle of its 16-cycle preset wait, and the first lock window takes in the two cycles before
   closing. The ring's frequency 40 ns after a band change lies within 0.089% of the settled band at
   every corner and temperature on the extraction (osc bench, band-step runs, 2026-12-22). The first
   30 ns after that one cycle are not measured. They hold at most 12 FB edges even at the search's
   fastest FB (about 400 MHz at ff), so an error there would have to exceed about 17% for the whole
   30 ns to move a count by the 2 edges that a decision needs. At each gate the count is compared with the target T_g = g N / Nint (8 fraction
   bits): count - T_g >= 2 means the ring is fast and the tested bit is cleared; T_g - count >= 2
   means it is slow and the bit is kept; otherwise the test goes on to the next gate. At gate 64 with
   |count - T_64| < 2 the search ends on the tested band (exact match). A test therefore lasts
   3 + g cycles, and the next test's band is set on the judging cycle. Each decided test keeps its
   distance |count - T_g| x 64 / g (4 fraction bits, saturating at 255.9) and its gate.
4. Neighbour test (DR6). The search leaves a pair of adjacent bands, lo and hi = lo + 1, that bracket
   the target: after five decisions lo is the last band judged slow and hi the last judged fast; after
   an exact match on band t, the pair is (t, t + 1) when t's count was below target, else (t - 1, t).
   A member outside 0..31 ends the test on the other. One cycle after the search's last judging, the
   member whose stored result is less precise (judged at an earlier gate, or never tested; the
   upper one on a tie) gets its band and is counted for 3 + 64 cycles. Its distance at gate 64 is
   compared with the other's stored distance and the band with the smaller distance is kept; a tie
   keeps the lower band. When both members were judged at gate 64, or one is missing, the test is
   skipped and the choice takes 2 cycles.
5. Mid count, only when ICP.auto is 1. The chosen band at PRE = 01 is counted for 128 cycles
   (C_mid). When the chosen band is the one the neighbour test just counted, its count continues to
   128 cycles from the same base (64 more cycles); otherwise the band is set and the count takes
   3 + 128 cycles. With a forced band the count is taken on the forced band (3 + 128). With
   ICP.auto = 0 the loop closes on the cycle that chooses the band.
6. Gain count, only when ICP.auto is 1 (DR4). PRE = 11 (mid + 0.4 V), 16 cycles of preset wait, then a
   128-cycle count C_hi. Then PRE = 01 for 16 cycles, during which the Icp code is worked out
   (next section). With ICP.auto = 0 the code is ICP.code and steps 5 and 6 are skipped.
7. Close: PRE = 00, FRZ = 0, the MASH clock is enabled and the MASH runs. The lost-reference detector
   (R1) is armed. The lock timer starts.
8. Lock (DR12). Back-to-back 32-cycle windows of the FB count start at closing. A window is good when
   its count is 31, 32 or 33. The quiet run counts consecutive cycles in which UP and DN (sampled at
   each REF falling edge), VHI and VLO are all low. The lock flag rises at the end of a window when
   both of the last two windows were good and the quiet run has reached 64, so it spans both windows.
   The lock flag is cleared at once, without REF, by the lost-reference flag.
9. Hand-over: the cycle after the lock flag, SEL = 1 (unless CTRL.bypass is 1). CLK_OUT then comes
   from the ring through the mux's own two-flop switch.

### Icp code

D = C_hi - C_mid is the FB count gained by 0.4 V over 128 cycles, so the ring's gain is
Kvco = D x Nint x 100 MHz / 51.2 V. The code is chosen for a crossover fc of about 1.9 MHz with the
filter's R of 6 kOhm (fc = Icp R Kvco / (2 pi N)): with m = code + 1,

    m = round(K x N / (Nint x D)),  K = 102,  m clipped to 1..16,

and m = 16 when D <= 0. In hardware N / Nint is T128 / 128, and m is the largest value in 1..16 with
(2m - 1) x D x 64 <= (K x T128_8.8) >> 8, found by one comparison a cycle (at most 15 cycles, inside
the 16-cycle preset wait); D saturates at 255. Each count is within one of its true value, so D is
within two. At the smallest expected gain (Kvco 150 MHz/V, Nint 10, D = 7.7) two counts move m by
about 26%; at Kvco 270 MHz/V and Nint 10 (D = 13.8) by 15%; the code's own step adds up to half a
step (5% at m = 10).

### Lock criterion

The UP and DN samples show a phase error only beyond 5 ns, half a REF period. A quiet run of 32
cycles therefore lets the phase move by up to 10 ns across it, a mean frequency error of up to 3%,
and windows of 32 +- 1 allow as much. With the run spanning both windows (64 cycles) the bound is
1.6%. In the logic bench's sweeps (N = 6.000 to 10.000 by 0.010 on the tt, ss and ff band maps) the
ring's mean frequency over the 63 REF cycles before the flag is within -0.84% to +0.50% of N, where a
32-cycle run gave -1.69% to +0.76%. The flag comes 5.66 to 7.90 us after reset release, at most one
window (0.32 us) later than with the 32-cycle run, against the specification's 10 us. Two other
tests were run in the same sweeps and not kept: a third good window with a 32-cycle run still left
-1.36%, and a last window of exactly 32 left -1.62% and took up to 8.79 us.

VHI and VLO are part of the quiet run. When the ring cannot reach the target (a band with too little
gain), VCTRL goes to a rail and the ring stays about 1% off; the phase then slips slowly enough that
both windows and a 32-cycle run pass now and then. Without the comparators the flag would rise and
fall in turns, each loss of lock would start a new search, and the lock timeout would never end it
in STATUS.error. A loop that needs VCTRL beyond a comparator's threshold is not given a lock flag; it
times out and searches again.

### Time to lock (for the model)

| step | REF cycles |
|---|---|
| reset synchroniser and start | 3 |
| bias wait | max(BIAS_WAIT, 20) |
| search | sum over the tests run of (3 + g), g the deciding gate |
| neighbour test | 1 + 3 + 64, or 2 when skipped |
| mid count (ICP.auto only) | 64 when the counted neighbour is kept, else 3 + 128 |
| gain count and return to mid (ICP.auto only) | 16 + 128 + 16 |
| lock | loop settling, then the end of the second of two good windows with UP, DN, VHI and VLO low through both (windows end at 32, 64, 96, ... after closing) |
| hand-over | 1 after the lock flag |

With a forced band, the search and neighbour test are replaced by nothing (ICP.auto = 0, closing
on the bias wait's last cycle) or by the mid count (3 + 128). A lock timeout adds 400 + 16 cycles
and a second pass from step 3.

The smoke test (tests/logic_smoke.sv, `make smoke`) closes the logic around a behavioural loop with
a linear band map (band 0 at 200 MHz, 59.5 MHz a band, Kvco 270 MHz/V, R 6 kOhm, C1 60 pF) and
reads the lock flag 6.1 to 7.2 us after reset release at N = 6.0, 6.5, 8.0, 9.0, 9.99 and 10.0,
with closing after 5.2 to 6.3 us.

## Running, loss of lock and drift

While locked, a window is bad when its count is outside 31..33 or UP or DN was high at 4 or more of
its 32 falling edges. Two successive bad windows are a loss of lock. VHI or VLO held for 100
consecutive cycles (1 us) is drift (DR7). Either one, or a dead FB, sets FRZ = 1 and SEL = 0, waits
for ACK = 0, sets the sticky status bit (STATUS.loss_of_lock or STATUS.drift) and the interrupt, and
runs steps 3 to 9 again after 16 cycles of preset wait at PRE = 01. CLK_OUT is handed back to the
ring once the new lock flag rises.

## Lock timeout and calibration error

If the lock flag has not risen 400 cycles (4 us) after closing, the logic runs steps 3 to 8 once more
(after 16 cycles at PRE = 01). If that lock also times out, STATUS.error is set, the interrupt is
raised and the ring is parked: band 0, PRE = 01, FRZ = 1, MASH off, CLK_OUT on REF. It stays there
until CTRL.restart or a reset.

## Lost reference

| rule | as built |
|---|---|
| R1 | Two chains of three flops on FB's falling edge count FB falling edges. One is held cleared while REF is high and the other while REF is low, so every REF edge clears one of them; three FB falling edges with no REF edge between them set the lost-reference flag. Both chains are held cleared until the loop is closed (armed), because FB runs far above REF during the search. |
| R3 | The pfd's RLOST input sets the flag in every state after reset (bias wait, search, gain count, closed loop). |
| FRZ | FRZ = 1 straight from the flag (an asynchronously set flop), so the pump is frozen without REF. LOCK is cleared by the flag in the same way, and STATUS.lock by the flag synchronised into PCLK. |
| R4 and parking | While the flag is set, the band output is forced to 0 and PRE to 01 over the REF-domain registers, and the MASH stops (P = Nint). The flag, synchronised into FB (2 FB cycles), starts a count of 16 FB cycles; after it, RSTREF = RLOST and SEL = 1, so CLK_OUT is handed to the parked ring. If CLK_OUT was already on the ring (locked), it stays there while the ring slows to band 0. |
| R2 | When REF returns, RLOST falls at its first rising edge, so RSTREF and the parking's SEL fall. The sequencer, seeing the synchronised flag, sets SEL = 0, band 0, PRE = 01, FRZ = 1 in its own registers and waits for ACK = 0. Only then does it count 64 consecutive good cycles (synchronised RLOST low), clear the flag, and run steps 2 to 9 (the bias wait divides the target again). The band and PRE cannot change before that because the flag's override holds them. A REF gap long enough to raise RLOST while the loop runs takes the same path. |

STATUS.lost_ref is sticky and raises the interrupt; the interrupt also follows the flag directly, so
it rises without PCLK.

## Mux select and resets (DR5, DR8)

| output | value |
|---|---|
| SEL | sequencer's select, or 1 while parked with RLOST high |
| RSTREF | parking done and RLOST high (REF dead) |
| RSTCKV | FB count's three low bits unchanged for 32 cycles (FB dead); while locked this is also a loss of lock |
| POR | ~RST_N |

## Registers

APB3 on PCLK, 8-bit byte addresses, 32-bit data, no wait states. Every write is copied to the REF
domain through a handshake (a few REF and PCLK cycles). NDIV is taken by the sequencer when it
starts, that is after reset, CTRL.restart, or CTRL.enable going to 1, and a restart always carries
the values written before it. CTRL.force_band, CTRL.bias_wait, ICP and BAND are read when the
sequence reaches the step that uses them, so write them before a restart. CTRL.enable, CTRL.bypass
and the interrupt enables act at once. Sticky bits are cleared by writing 1. RST_N resets the
register block too; PRESETN resets it alone.

| address | name | bits | field | access | reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | RW | 1 |
| | | 1 | restart (write 1 to restart the sequence) | W | 0 |
| | | 2 | force_band: skip the search, use BAND.code | RW | FORCE_BAND (0) |
| | | 3 | bypass: keep CLK_OUT on REF | RW | 0 |
| | | 7:4 | interrupt enables: loss of lock, lost reference, drift, error | RW | 1111 |
| | | 15:8 | bias_wait, REF cycles | RW | BIAS_WAIT (64) |
| 0x04 | NDIV | 15:0 | F, fraction of N in 1/65536 | RW | FRAC (0) |
| | | 19:16 | Nint | RW | NINT (10) |
| 0x08 | ICP | 3:0 | code used when auto is 0 | RW | ICP (7) |
| | | 4 | auto: code from the gain count | RW | ICP_AUTO (1) |
| | | 11:8 | code in use | R | |
| 0x0C | BAND | 4:0 | forced code | RW | BAND (16) |
| | | 12:8 | band in use | R | |
| 0x10 | STATUS | 0 | lock (0 while the lost-reference flag is set) | R | 0 |
| | | 1 | loss of lock | W1C | 0 |
| | | 2 | lost reference | W1C | 0 |
| | | 3 | drift | W1C | 0 |
| | | 4 | search done (the calibration of this sequence has finished) | R | 0 |
| | | 5 | error (calibration failed twice, or a refused write) | W1C | 0 |
| | | 6 | lost reference now (the flag) | R | 0 |
| | | 11:8 | state | R | 0 |

A write to NDIV with N = Nint + F / 65536 outside 6.0 <= N <= 10.0 is refused: NDIV keeps its value,
STATUS.error is set and PSLVERR is 1 for that transfer. Reads of unused addresses return 0.

State codes: 0 start, 1 bias wait, 2 preset wait, 3 search, 4 neighbour test, 5 mid count, 6 gain
count, 7 return to mid, 8 closed, 9 locked, 10 leave (SEL to REF), 11 REF return, 12 error, 13 idle
(CTRL.enable = 0), 14 choice of the pair (one cycle after the search).

The interrupt is the OR of the sticky bits, each with its enable, registered on PCLK, and of the
lost-reference flag itself when its enable is set.

## Co-simulation wrapper

rtl/pll_cosim.sv presents the logic to ngspice's d_cosim as one input and one output vector, most
significant bit first in the deck's bracket lists: din = [REF FB RST_N UP DN VHI VLO ACK RLOST] and
dout = [BAND4 BAND3 BAND2 BAND1 BAND0 ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 SEL RSTREF RSTCKV POR P3 P2
P1 P0 LOCK IRQ]. The APB3 bus is idle and PCLK is REF. Its parameters are the registers' reset
values, and benches/cosim.py's logic_model() builds it from them. A run that must start near lock
sets them as the product would: a forced band, ICP.auto = 0 with a code, and a short bias wait.

## Size

`make cells` synthesises pll_logic with Yosys (read_slang, synth, the kit's typical Liberty, lpflow
cells excluded) and prints the cell count: 2794 cells, 540 of them flops, 28455 um2 of cell area.
The sequencer is about 1900 of them, the registers 460, the MASH 230.
