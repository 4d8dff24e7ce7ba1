* plumsa PLL: div, the multi-modulus divider (moduli 5 to 12).
*
* .subckt div CKV P3 P2 P1 P0 FB VDD VSS
*   CKV      full-swing clock from the ring's level restorer; it clocks cell 1's two flops directly
*            (about 13 um of gate plus wire, near 16 fF; the restorer is sized for 20 to 50 fF)
*   P3..P0   modulus M = binary P3..P0, 5 to 12, CMOS levels; changed by the logic (MASH clocked by FB)
*            at any time within an FB period after FB's rising edge, up to 1.5 CKV periods before the
*            next rising edge (doc/interfaces.md; at one CKV period a change of P3 is misread above
*            2.74 GHz at tt)
*   FB       CKV / M; its rising edge is the timing edge into the phase detector, a fixed delay (one
*            TSPC flop output and three gates: 322 ps at tt, 260 ps at ff, 412 ps at ss into 10 fF,
*            CKV to FB at mid-swing, 1 GHz, M = 7; one-off runs before the keepers, which add 4 to
*            12 ps in the bench's phase run) after a CKV rising edge; FB is
*            low for the last CKV period of each cycle (less the chain's ripple) and high for the
*            other M - 1 (4 to 11 CKV periods)
*   Latency: a value of P written after FB's rising edge k is divided in the FB period from rising
*            edge k+1 to k+2 (one FB period, as the MASH and the loop model assume).
*
* Structure: a Vaucher-style chain of three TSPC 2/3 cells with extension, two flops a cell and no
* other flop: cell 1's mod out is also the output's timing source, and P is held by a latch that is
* open for the one CKV period before each cycle boundary.
*   cell k (cell 1 on CKV, cell 2 on a1, cell 3 on a2) holds a (output) and mo (mod out), updated on
*   its clock's rising edge:
*     a  <- NOR(a, mo & p)       divide by 2, held one more input period when mo & p = 1 (divide by 3)
*     mo <- a & m                mod out to the faster cell: one input period wide, once a cycle
*   m1 = mo2, m2 = mo3, p1 = q0, p2 = q1, p3 = q2 (the latched P0..P2). mo is registered on the same
*   edge as a textbook cell's swallow flag, so the swallow is mo & p itself and needs no flop of its own.
*   Extension (q3 = latched P3): cell 3 has m3 = 1 and mo3 <- a3 | not q3. q3 = 0 holds mo3 = 1, and
*   with P2 = 1 (true for M = 5, 6, 7) a3 <- NOR(a3, mo3 & q2) holds a3 = 0: cell 3 parks at a3 = 0,
*   mo3 = 1, the very state it is in at every cycle boundary while it runs. Cell 2 then ends the chain
*   (M = 4 + 2 P1 + P0); q3 = 1 gives M = 8 + 4 P2 + 2 P1 + P0. Since q3 only moves at the boundary,
*   a park or an unpark continues the count seamlessly.
*   Boundary: L = a1 & mo2 (static NAND, then an inverter) is high for exactly the last CKV period of
*   each cycle. mo1 <- L (a CKV-clocked flop), and FB = not L: FB rises when a1 falls on the CKV edge
*   that ends the cycle, so its timing is one TSPC stage and three gates, with no ripple of the chain.
*   DR2: the P latch is open while L = 1 (transmission gates, NMOS on L, PMOS on Lb). No flop of the
*   chain reads a P bit in that period; cells 1 to 3 read the latch on the first edges of the new
*   cycle, and cell 3 holds q3 all cycle. So a value written after FB's rising edge k (up to 1.5 CKV
*   periods before edge k+1) is divided in the period from edge k+1 to k+2, and no change of modulus
*   or of chain length lands mid-cycle. The latch's gates are off one and two gate delays before FB
*   rises (FB = not L): a change the logic makes on FB's rising edge arrives after it has closed.
*   An edge-level model of this chain (each domain on its own clock, slower domains updating after
*   faster ones) divides every modulus 5..12 from all 64 start states, and the bench's whole sequence
*   with each P bit arriving at any CKV edge of its period, independently, with latency one.
*   q0..q2 are dynamic (the gate's output node and the gates it drives): each is read within two CKV
*   periods of the close. q3 is read on every edge of cell 3, so its latch is static (a weak keeper).
*   The flops' X nodes and a1 are dynamic too. At ff, 1.89 V, 125 C with CKV at 0.45 GHz (the ring's
*   floor there is 0.53 GHz), cell 1's a-flop X took charge from its pull-down stack and leaked up
*   through its clocked PMOS, and moduli 6, 8, 10 and 12 divided wrong, so every flop but mo1's keeps
*   X low with a weak keeper and a1 has a weak hold (see the cells).
* Timing (what sets fmax): within one CKV period, CKV -> a1 -> mo2 (a1-clocked) -> L's NAND -> mo1's
* input stage; within two, a1 -> a2 -> mo3b (a2-clocked) -> mo2's stage. The slow corner sets it: at
* ss (1.71 V, 125 C, 2.6 GHz) CKV -> a1 takes 114 ps, a1 -> mo2 108, mo2 -> Lb 70 and Lb -> mo1's X
* 66 ps (27 ps to spare); the previous cut, all regular-threshold, took 121, 138, 83 and 82 ps (at
* 2.19 GHz), so mo1 missed L above 2.19 to 2.30 GHz and odd moduli lost the swallow. The NMOS of the
* edges on that path (cell 1's a stages 2 and 3, mo2's stages 2 and 3, L's NAND) are lvt; mo2's
* output stages and mo1's input PMOS are wider. At ss the first 20 values of the bench's sequence
* divide right at 2.60 GHz, not at 2.66 (which path fails there was not traced). These delays were
* taken before the X keepers and the a1 hold, and were not taken again; with them the bench's fmax
* at ss went from 2.31 to 2.43 GHz at its probes' resolution.
* Glitch-free clocks: a TSPC output dips when it stays high across its clock edge. a1, a2, mo1 and
* mo2 are never high on two successive edges of their clocks (a3 parks low): they carry no dip into
* clocks, L or FB. mo3b dips just after a2 rises; its readers are mo2's stage (a1-clocked, then in its
* hold phase) and the mo3 inverter into cell 3's own stage (also in its hold phase).
*
* Figures, wire-loaded schematic, bench benches/div.py, measured by
*   signoff sim signoff/pll.toml div --corner ss      (and --corner tt, --corner ff)
*   fmax: every modulus 5..12, all 64 ordered changes, one period of the MASH 1-1 at N = 6.5, 7.5,
*   8.5, latency one FB period, changes 100 ps after FB's rising edge or 1.5 CKV periods before the
*   next by turns; ring top: band 31, VCTRL = VDD - 0.4 V (row divider_margin: fmax / ring top at
*   least 1.2 at every corner).
*     ss (125 C, 1.71 V): fmax 2.43 GHz (wrong at 2.56, 5 unsteady), ring top 1.74 GHz, ratio 1.40
*     tt (27 C, 1.8 V):   fmax 2.95 GHz (wrong at 3.11, 5 divides by 4), ring top 1.91 GHz, ratio 1.55
*     ff (-40 C, 1.89 V): fmax 3.31 GHz (wrong at 3.48, 8 divides by 4), ring top 2.14 GHz, ratio 1.55
*   FB high at least 4.14 (ss), 4.09 (tt), 4.05 (ff) CKV periods at fmax; supply power at 1.0 GHz,
*   modulus 10: 0.175, 0.189, 0.204 mW (0.151, 0.162, 0.174 before the keepers). CPU 104, 104 and
*   107 s a run, 50 to 56 s of it at the low end.
*   Low end (low_end_failures): the ring's floor (band 0, VCTRL 0.4 V) at -40, 27 and 125 C is
*   0.045, 0.085, 0.156 GHz at ss, 0.110, 0.180, 0.275 at tt and 0.288, 0.410, 0.527 at ff; every
*   modulus and the changes between them divide right at the floor / 1.2 at each.
*   Hold against the logic: with P moving (the bench's 30 ps edges) from 50 ps before FB's
*   mid-crossing, the first 30 values of the bench's sequence still divide right at 1.0 GHz, at ss, tt
*   and ff (one-off runs of the bench's run_at with T_EARLY = -50 ps, not part of the bench, before
*   the keepers; not run again).
* Simulation cost (DR9), measured on an earlier sizing (94 transistors, all regular threshold; not
* re-run since): 40 ns of ring + bias + div at VCTRL = 1.0 V, band 12, P = 9
*   (about 1 GHz), .option method=trap klu reltol=3e-3 trtol=10 bypass=1, .ic v(ckv)=0, .tran 20p
*   40n, rusage:
*   transient analysis time 3.6 s median (2.8 s least) of 7 interleaved runs, against 7.5 s (6.2 s)
*   for the previous 218-transistor cut and 1.3 s (0.8 s) for ring and bias alone, on a shared host.
*
* Devices: sky130_fd_pr 1.8 V core devices, L = 0.15 um (the speed path; 1.0 um on q3's keeper and
* on the long devices of the X keepers and the a1 hold), diffusion as doc/interfaces.md; 10 of them
* are nfet_01v8_lvt (the one-period path above; the kit's pfet_01v8_lvt starts at L = 0.35, so every
* PMOS is regular). 110 transistors flattened (94 before the keepers; the previous cut: 218).
* Wire loads: 2 fF on every routed net and on each TSPC flop's internal X, Y nodes; stack-internal
* diffusion nodes carry none.

* ---------------------------------------------------------------------------------------------
* Helper cells (used only by div). Sizes wn, wp are set per instance with the reason there.
* ---------------------------------------------------------------------------------------------

* Static inverter.
.subckt div_inv A Y VDD VSS wn=0.42 wp=0.84
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends div_inv

* Static two-input NAND (series NMOS at wn each), L's NAND only: its falling edge is on the one-period
* path, so the series NMOS are low-threshold (lvt, L = 0.15: more drive at ss, 1.71 V, 125 C).
.subckt div_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMPa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNa Y A n1 VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNb n1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends div_nand2

* TSPC flop, Q <- not D on CK rising. Stage 1: clocked-PMOS inverter (transparent while CK = 0);
* stage 2: precharged NMOS stage, Y = not X while CK = 1; stage 3: Q = not Y while CK = 1, held
* while CK = 0. In every TSPC cell, wn / wp size the input stage and wn2 / wp2 stages 2 and 3.
* Used for mo1 only, with no X keeper: X floats low only in a CK-high phase in which D has fallen
* and rises in the next CK-low phase anyway, so a leak can only bring mo1's rise forward within
* that phase, while a1 is high and holds cell 1's a-flop X low. A keeper's long device on X slowed
* the X rise that ends the one-period path.
.subckt div_tspc_inv CK D Q VDD VSS wn=0.84 wp=1.68 wn2=0.84 wp2=1.68
XP1a n1 D VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP1c X CK n1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN1a X D VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP2 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
XN2x Y X n3 VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XN2c n3 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XP3 Q Y VDD VDD sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
XN3y Q Y n4 VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XN3c n4 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
* wire load
CwlX X VSS 2f
* wire load
CwlY Y VSS 2f
.ends div_tspc_inv

* TSPC flop, Q <- NOR(A, B) on CK rising (stages 2 and 3 as above).
.subckt div_tspc_nor2 CK A B Q VDD VSS wn=0.84 wp=1.68 wn2=0.84 wp2=1.68
* stage 1: three PMOS in series (A, B, CK), wp doubled on this stack only; the clocked PMOS sits
* next to X so that no stack node shares charge onto X while CK = 1
XP1a n2 A VDD VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1b n1 B n2 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1c X CK n1 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XN1a X A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN1b X B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP2 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
XN2x Y X n3 VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XN2c n3 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
* X keeper: holds X low while CK = 1 and Y is high, against the clocked PMOS's leakage and
* charge from the input stack when CKV is slow and hot. It also pulls on a high X until Y has
* fallen, so its current is set by a long device with its gate on VDD, which loads neither X nor Y
XNKy k Y n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKl X VDD k VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 Q Y VDD VDD sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
XN3y Q Y n4 VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XN3c n4 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
* wire load
CwlX X VSS 2f
* wire load
CwlY Y VSS 2f
.ends div_tspc_nor2

* The same flop with low-threshold NMOS in stages 2 and 3 (clock to output on the one-period path:
* Y's fall and Q's rise and fall); stage 1 and all PMOS stay regular (pfet_01v8_lvt needs L >= 0.35).
.subckt div_tspc_nor2_lv CK A B Q VDD VSS wn=0.84 wp=1.68 wn2=0.84 wp2=1.68
* stage 1: three PMOS in series (A, B, CK), wp doubled on this stack only; the clocked PMOS sits
* next to X so that no stack node shares charge onto X while CK = 1
XP1a n2 A VDD VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1b n1 B n2 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1c X CK n1 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XN1a X A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN1b X B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP2 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
XN2x Y X n3 VSS sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XN2c n3 CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
* X keeper (as in div_tspc_nor2)
XNKy k Y n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKl X VDD k VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 Q Y VDD VDD sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
XN3y Q Y n4 VSS sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XN3c n4 CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
* wire load
CwlX X VSS 2f
* wire load
CwlY Y VSS 2f
.ends div_tspc_nor2_lv

* TSPC flop, Q <- NOR(C, A & B) on CK rising: a cell's a flop (C = a, A = mo, B = p).
.subckt div_tspc_aoi21 CK A B C Q VDD VSS wn=0.84 wp=1.68 wn2=0.84 wp2=1.68
* pull-up: C, then A || B, then the clocked PMOS next to X; three deep, so 2 wp
XP1d n2 C VDD VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1a n1 A n2 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1b n1 B n2 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1c X CK n1 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
* pull-down: C || (A series B)
XN1d X C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN1a X A n5 VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
XN1b n5 B VSS VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
XP2 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
XN2x Y X n3 VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XN2c n3 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
* X keeper (as in div_tspc_nor2)
XNKy k Y n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKl X VDD k VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 Q Y VDD VDD sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
XN3y Q Y n4 VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XN3c n4 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
* wire load
CwlX X VSS 2f
* wire load
CwlY Y VSS 2f
.ends div_tspc_aoi21

* The same flop with low-threshold NMOS in stages 2 and 3 (clock to output on the one-period path),
* as div_tspc_nor2_lv.
.subckt div_tspc_aoi21_lv CK A B C Q VDD VSS wn=0.84 wp=1.68 wn2=0.84 wp2=1.68
* pull-up: C, then A || B, then the clocked PMOS next to X; three deep, so 2 wp
XP1d n2 C VDD VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1a n1 A n2 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1b n1 B n2 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1c X CK n1 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
* pull-down: C || (A series B)
XN1d X C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN1a X A n5 VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
XN1b n5 B VSS VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
XP2 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
XN2x Y X n3 VSS sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XN2c n3 CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
* X keeper (as in div_tspc_nor2)
XNKy k Y n3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKl X VDD k VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 Q Y VDD VDD sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
XN3y Q Y n4 VSS sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
XN3c n4 CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
* wire load
CwlX X VSS 2f
* wire load
CwlY Y VSS 2f
.ends div_tspc_aoi21_lv

* ---------------------------------------------------------------------------------------------
* The divider
* ---------------------------------------------------------------------------------------------
.subckt div CKV P3 P2 P1 P0 FB VDD VSS

* cell 1, on CKV itself (no input buffer: two inverters would only add CKV-rate edges; the ring's
* restorer drives the two flops' clock gates). The speed path.
* a1 <- NOR(a1, mo1 & q0): input stage at wn 0.84 / wp 1.68 (a light load on a1 and mo1), output
* stages at 1.5 / 3.0 for the a1 net (about 20 fF: own stage, cell 2's two clocks, L's NAND), lvt
* NMOS there: a1's rise (CKV -> Y falls -> a1 rises) opens the one-period path
XA1 CKV mo1 q0 a1 a1 VDD VSS div_tspc_aoi21_lv wn=0.84 wp=1.68 wn2=1.5 wp2=3.0
* a1 hold: a1 floats through every CKV-low phase and clocks cell 2, and its lvt NMOS leak a high
* a1 away when CKV is slow and hot. A minimum inverter and a feedback inverter hold it; the
* feedback's current is set by long devices with their gates on the rails, so the loop adds about
* 1 fF to a1
Xa1i a1 a1h VDD VSS div_inv wn=0.42 wp=0.42
XK1p a1 a1h kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1pl kp VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1n a1 a1h kn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1nl kn VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mo1 <- L (input Lb): high for the first CKV period of each cycle; drives A1's AOI inputs (about
* 8 fF). Input stage wp 3.0: X's rise through the two series PMOS (Lb low, CKV low) ends the
* one-period path and must be done before CKV rises; the cost is about 2.6 um more gate on Lb
XM1 CKV Lb mo1 VDD VSS div_tspc_inv wn=0.84 wp=3.0 wn2=0.84 wp2=1.68
* Lb = NAND(a1, mo2): falls within the CKV period after a1 rises (the one-period path CKV -> a1 ->
* mo2 -> Lb -> mo1's stage), series NMOS 1.2, lvt, for that edge; drives mo1's stage, L's inverter
* and the four latch PMOS (about 14 fF). Not wider: at the start of each cycle a1 rises while mo2 is
* still high for one stage delay, and a stronger NAND turns that overlap into a dip on Lb (2.0 um
* broke odd moduli at ss); the lvt mo2 stage ends the overlap sooner, so Lb stays above 1.0 V
XLn a1 mo2 Lb VDD VSS div_nand2 wn=1.2 wp=0.84
* L: the four latch NMOS gates and FB's inverter (about 6 fF); its falling edge times FB
XLi Lb L VDD VSS div_inv wn=0.84 wp=1.68

* cell 2, on a1 (half the CKV rate or less): minimum input stages (light loads on mo2, a2 and the
* a1 clock), output stages 0.84 / 1.68.
* a2 <- NOR(a2, mo2 & q1): a2 clocks cell 3 (about 12 fF with the inverter and wire)
XA2 a1 mo2 q1 a2 a2 VDD VSS div_tspc_aoi21 wn=0.42 wp=0.84 wn2=0.84 wp2=1.68
* mo2 <- a2 & mo3 = NOR(a2b, mo3b): its clock-to-output is on the one-period path into Lb, so its
* output stages are 1.2 / 2.4 with lvt NMOS (mo2 rises sooner after a1, and falls sooner when a1
* rises again, which shortens the a1 & mo2 overlap above)
XM2 a1 a2b mo3b mo2 VDD VSS div_tspc_nor2_lv wn=0.42 wp=0.84 wn2=1.2 wp2=2.4
* a2b for mo2's stage: minimum
Xa2i a2 a2b VDD VSS div_inv wn=0.42 wp=0.84

* cell 3, on a2 (a quarter of the CKV rate or less): minimum sizes; carries the extension q3
* a3 <- NOR(a3, mo3 & q2)
XA3 a2 mo3 q2 a3 a3 VDD VSS div_tspc_aoi21 wn=0.42 wp=0.84 wn2=0.42 wp2=0.84
* mo3b <- NOR(a3, q3b) (mo3 = a3 | not q3)
XM3 a2 a3 q3b mo3b VDD VSS div_tspc_nor2 wn=0.42 wp=0.84 wn2=0.42 wp2=0.84
* mo3 for cell 3's own stage: minimum
Xm3i mo3b mo3 VDD VSS div_inv wn=0.42 wp=0.84

* P latch, open while L = 1 (NMOS on L, PMOS on Lb: both gates are off before FB rises, since FB
* is L's inverter). P0..P2: transmission gates onto the gates they drive (dynamic, read within two
* CKV periods of the close); minimum, each charges about 5 to 10 fF well within the window.
XT0n P0 L q0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT0p P0 Lb q0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1n P1 L q1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1p P1 Lb q1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2n P2 L q2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2p P2 Lb q2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* P3: the same gate onto q3, then an inverter to q3b (what cell 3 reads) and a weak keeper back
* (l = 1.0: the gate and the logic's driver overwrite it); static, since cell 3 reads it all cycle
XT3n P3 L q3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3p P3 Lb q3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xq3i q3 q3b VDD VSS div_inv wn=0.42 wp=0.84
XK3p q3 q3b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3n q3 q3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FB = not L: high from the boundary until L rises again (M - 1 CKV periods, 4 to 11), so its
* rising edge is L's falling edge, one TSPC stage and three gates after the CKV edge, with no ripple of
* the chain in its timing. Sized for the detector input and its wire (about 10 fF).
XFo L FB VDD VSS div_inv wn=1.0 wp=2.0

* wire load
Cwl1 CKV VSS 2f
* wire load
Cwl2 a1 VSS 2f
* wire load
Cwl3 mo1 VSS 2f
* wire load
Cwl4 Lb VSS 2f
* wire load
Cwl5 L VSS 2f
* wire load
Cwl7 a2 VSS 2f
* wire load
Cwl8 mo2 VSS 2f
* wire load
Cwl9 a2b VSS 2f
* wire load
Cwl10 a3 VSS 2f
* wire load
Cwl11 mo3b VSS 2f
* wire load
Cwl12 mo3 VSS 2f
* wire load
Cwl13 q0 VSS 2f
* wire load
Cwl14 q1 VSS 2f
* wire load
Cwl15 q2 VSS 2f
* wire load
Cwl16 q3 VSS 2f
* wire load
Cwl17 q3b VSS 2f
* wire load
Cwl19 FB VSS 2f
* wire load
Cwl20 a1h VSS 2f
.ends div
