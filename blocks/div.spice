* plumsa PLL: div, the multi-modulus divider (moduli 5 to 12).
*
* .subckt div CKV P3 P2 P1 P0 FB VDD VSS
*   CKV      full-swing clock from the ring's level restorer; its whole load is one inverter
*            (wn 1.0 / wp 2.0, about 5 fF)
*   P3..P0   modulus M = binary P3..P0, 5 to 12, CMOS levels; changed by the logic (MASH clocked by FB)
*            at any time within an FB period after FB's rising edge
*   FB       CKV / M; its rising edge is the timing edge into the phase detector, a fixed delay after
*            a CKV rising edge; FB is high 3 or 4 CKV periods
*
* Structure: a Vaucher-style chain of three TSPC 2/3 cells with extension, a static retimer on CKV
* and a static 4-bit P register.
*   cell k (cell 1 on CKV, cell 2 on cell 1's output a1, cell 3 on a2) holds a (output), s (swallow)
*   and mo (mod out), updated on its clock's rising edge:
*     a  <- NOR(a, s)            divide by 2, held one more input period while s = 1 (divide by 3)
*     s  <- a & m & p            swallow once per output cycle when the mod input m is high and p = 1
*     mo <- a & m                mod out to the faster cell: one input period wide, once a cycle
*   m1 = mo2, m2 = mo3, m3 = 1; p1 = P0, p2 = P1, p3 = P2.
*   Extension: P3 = 0 takes cell 3 out: a3 <- NOR(s3, a3 & P3) parks a3 at 1, so mo3 = 1 and cell 2 is
*   the end of the chain (M = 4 + 2 P1 + P0); P3 = 1 gives M = 8 + 4 P2 + 2 P1 + P0. A swallow in
*   progress is finished before the park.
*   fb1 = mo2 sampled on CKV: FB rises one static-flop delay after a CKV edge, with no ripple through
*   the chain in its timing. fb2 = fb1 one CKV period later; FB = fb1 or fb2 (high 3 or 4 CKV).
*   DR2: P3..P0 are latched in a static register on fb1's rising edge (the cycle boundary). Cell 1
*   reads P0 on the very CKV edge that raises fb1, before the register moves; cells 2 and 3 first
*   read the register one to two CKV periods later, after it has moved (an edge-level model of the
*   chain checks every order of arrival of the four bits in that window). So a value written after
*   FB's rising edge k is divided in the FB period from rising edge k+2 to k+3: a fixed latency of two
*   FB periods, and no change of modulus or of chain length lands mid-cycle.
* Timing (what sets fmax): within one CKV period, ck -> a1 -> mo2 (a1-clocked) -> cell 1's s stage and
* the retimer's master; within two, c1 -> a2 -> mo3 -> mo3b -> mo2's NOR stage (its three PMOS
* rise while a1 is low). Cell 3 is clocked by the a2 node unbuffered for that reason.
* Glitch-free clocks: a TSPC output dips when it stays high across its clock edge. Every flop whose
* output clocks another cell or crosses to another clock domain (a1, a2, mo2) is written in the
* polarity that is never high on two successive edges. sb1..3 dip but feed only same-clock flops in
* their hold phase. mo3 stays high while cell 3 is parked and dips just after a2 rises; its readers
* (cell 2 on c1, mo2 on a1) sample it a CKV period or more later, after it has recovered. FB itself
* comes from static flops and carries no dip.
*
* First-cut figures at tt (27 C, 1.8 V), wire-loaded schematic, bench benches/div.py, measured by
*   signoff sim signoff/pll.toml div --corner tt
*   fmax 2.90 GHz (every modulus 5..12, all 64 ordered changes, MASH 1-1 sequences at N = 6.5, 7.5,
*   8.5; bisection: right at 2.90, wrong at 3.06), ring top 2.10 GHz (band 31, VCTRL = VDD - 0.4 V),
*   fmax / ring top 1.38 (row divider_margin: at least 1.2); at 1.0 GHz: 0 wrong periods of 139,
*   FB high at least 2.97 CKV periods, supply power 0.42 mW.
*
* Devices: sky130_fd_pr 1.8 V core devices, L = 0.15 um (the speed path), diffusion as doc/interfaces.md.
* Wire loads: 2 fF on every routed net and on each flop's internal X, Y (TSPC) or m, mb, s (static)
* nodes; stack-internal diffusion nodes carry none.

* ---------------------------------------------------------------------------------------------
* Helper cells (used only by div). Sizes wn, wp are set per instance with the reason there.
* ---------------------------------------------------------------------------------------------

* Static inverter.
.subckt div_inv A Y VDD VSS wn=0.42 wp=0.84
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends div_inv

* TSPC flop, Q <- NOR(A, B) on CK rising. Stage 1: clocked-PMOS NOR (transparent while CK = 0);
* stage 2: precharged NMOS stage; stage 3: clocked NMOS stage. Q is dynamic while CK = 0.
.subckt div_tspc_nor2 CK A B Q VDD VSS wn=0.84 wp=1.68
* stage 1: three PMOS in series (A, B, CK), wp doubled on this stack only; the clocked PMOS sits
* next to X so that no stack node shares charge onto X while CK = 1
XP1a n2 A VDD VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1b n1 B n2 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1c X CK n1 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XN1a X A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN1b X B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* stage 2: precharge on CK = 0, evaluate Y = not X on CK = 1
XP2 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN2x Y X n3 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2c n3 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* stage 3: Q = not Y while CK = 1, held while CK = 0
XP3 Q Y VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN3y Q Y n4 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN3c n4 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* wire load
CwlX X VSS 2f
* wire load
CwlY Y VSS 2f
.ends div_tspc_nor2

* TSPC flop, Q <- NAND(A, B, C) on CK rising (stages 2 and 3 as above).
.subckt div_tspc_nand3 CK A B C Q VDD VSS wn=0.84 wp=1.68
* pull-up: A || B || C, then the clocked PMOS next to X (no charge sharing onto X while CK = 1)
XP1a n1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP1b n1 B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP1d n1 C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP1c X CK n1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* three NMOS in series: each 1.5 wn
XN1a X A n2 VSS sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={1.5*wn*0.29} as={1.5*wn*0.29} pd={2*(1.5*wn+0.29)} ps={2*(1.5*wn+0.29)}
XN1b n2 B n5 VSS sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={1.5*wn*0.29} as={1.5*wn*0.29} pd={2*(1.5*wn+0.29)} ps={2*(1.5*wn+0.29)}
XN1d n5 C VSS VSS sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={1.5*wn*0.29} as={1.5*wn*0.29} pd={2*(1.5*wn+0.29)} ps={2*(1.5*wn+0.29)}
XP2 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN2x Y X n3 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2c n3 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP3 Q Y VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN3y Q Y n4 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN3c n4 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* wire load
CwlX X VSS 2f
* wire load
CwlY Y VSS 2f
.ends div_tspc_nand3

* TSPC flop, Q <- NOR(A & B, C) on CK rising (cell 3's output flop with the extension input B).
.subckt div_tspc_aoi21 CK A B C Q VDD VSS wn=0.84 wp=1.68
* pull-up: C, then A || B, then the clocked PMOS next to X; three deep, so 2 wp
XP1d n2 C VDD VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1a n1 A n2 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1b n1 B n2 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
XP1c X CK n1 VDD sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}
* pull-down: C || (A series B)
XN1d X C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN1a X A n5 VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
XN1b n5 B VSS VSS sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
XP2 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN2x Y X n3 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2c n3 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP3 Q Y VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN3y Q Y n4 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN3c n4 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* wire load
CwlX X VSS 2f
* wire load
CwlY Y VSS 2f
.ends div_tspc_aoi21

* TSPC flop, Q <- not D on CK rising.
.subckt div_tspc_inv CK D Q VDD VSS wn=0.84 wp=1.68
XP1a n1 D VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP1c X CK n1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN1a X D VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP2 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN2x Y X n3 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2c n3 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP3 Q Y VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN3y Q Y n4 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN3c n4 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* wire load
CwlX X VSS 2f
* wire load
CwlY Y VSS 2f
.ends div_tspc_inv

* Static master-slave flop, Q <- D on CK rising (transmission gates). The clock pair comes from
* outside (CKB = not CK, from the driver's own inverter chain) so the flop adds no clock stages.
.subckt div_dff CK CKB D Q VDD VSS wn=0.42 wp=0.84
* master, transparent while CK = 0
XTG1n D CKB m VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XTG1p D CK m VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xim m mb VDD VSS div_inv wn={wn} wp={wp}
* master keeper: minimum size, only holds the node
Xkm mb mf VDD VSS div_inv wn=0.42 wp=0.42
XTG2n mf CK m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG2p mf CKB m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, transparent while CK = 1
XTG3n mb CK s VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XTG3p mb CKB s VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xis s Q VDD VSS div_inv wn={wn} wp={wp}
Xks Q sf VDD VSS div_inv wn=0.42 wp=0.42
XTG4n sf CKB s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG4p sf CK s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load
Cwlm m VSS 2f
* wire load
Cwlmb mb VSS 2f
* wire load
Cwls s VSS 2f
.ends div_dff

* Static two-input NAND.
.subckt div_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMPa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNa Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends div_nand2

* ---------------------------------------------------------------------------------------------
* The divider
* ---------------------------------------------------------------------------------------------
.subckt div CKV P3 P2 P1 P0 FB VDD VSS

* CKV input: the first inverter is the ring restorer's whole load (about 5 fF); it drives the
* second and the retimers' inverted clock (about 17 fF, fan-out 4). The second drives the clocked
* devices of cell 1's two flops and the retimers' clock (about 35 fF, fan-out 3): sharp edges on
* ck set the CKV-rate paths.
Xbi0 CKV ckvb VDD VSS div_inv wn=1.0 wp=2.0
Xbi1 ckvb ck VDD VSS div_inv wn=2.5 wp=5.0

* P register: static, clocked by fb1 (FB's rising edge; fb1b its pair); minimum size: it runs at
* the reference rate and has one to two CKV periods to reach the cells.
Xp3 fb1 fb1b P3 q3 VDD VSS div_dff wn=0.42 wp=0.84
Xp2 fb1 fb1b P2 q2 VDD VSS div_dff wn=0.42 wp=0.84
Xp1 fb1 fb1b P1 q1 VDD VSS div_dff wn=0.42 wp=0.84
Xp0 fb1 fb1b P0 q0 VDD VSS div_dff wn=0.42 wp=0.84

* cell 1, on CKV (ck): the speed path. Loops within one CKV period: a1 -> its own NOR stage
* (X rising within the half period through three PMOS), and a1 -> mo2 (cell 2's flop) -> S1's NAND
* stage; wn 1.2 / wp 2.4 for the wire-loaded a1 net (about 20 fF: own stages, mo2's clock, buffer).
XA1 ck a1 s1 a1 VDD VSS div_tspc_nor2 wn=1.2 wp=2.4
XS1 ck a1 mo2 q0 sb1 VDD VSS div_tspc_nand3 wn=0.84 wp=1.26
* s1 feeds one NOR input only: minimum
Xs1 sb1 s1 VDD VSS div_inv wn=0.42 wp=0.84
* a1 buffered to clock cell 2's a and s flops (about 10 fF of clock gates); cell 2 has two CKV
* periods or more, so the buffer delay costs nothing there
Xc1a a1 a1b VDD VSS div_inv wn=0.42 wp=0.84
Xc1b a1b c1 VDD VSS div_inv wn=0.84 wp=1.68

* cell 2, on c1 (half the CKV rate or less): about two thirds of cell 1's size
XA2 c1 a2 s2 a2 VDD VSS div_tspc_nor2 wn=0.64 wp=1.28
XS2 c1 a2 mo3 q1 sb2 VDD VSS div_tspc_nand3 wn=0.64 wp=1.0
Xs2 sb2 s2 VDD VSS div_inv wn=0.42 wp=0.84
* a2b for mo2's NOR; cell 3 is clocked by the a2 node itself (no buffer: the path c1 -> a2 -> mo3
* -> mo2's stage must close within two CKV periods)
Xc2a a2 a2b VDD VSS div_inv wn=0.42 wp=0.84
* mo2 <- a2 & mo3 written as NOR(not a2, not mo3), clocked straight from a1 (not c1): it is on the
* one-CKV-period path back into cell 1 and the retimer, so it takes no buffer on either side. It
* samples a2 and mo3 ahead of their own clocks (c1, a2), so it reads their old values as the chain
* intends. mo2 is never high on two successive a1 edges, so the TSPC output carries no dip into
* another clock's flops; wn 0.84 / wp 1.68 so that its three-PMOS stage rises within the a1-low
* time after mo3 moves.
XM2 a1 a2b mo3b mo2 VDD VSS div_tspc_nor2 wn=0.84 wp=1.68

* cell 3, on a2 (a quarter of the CKV rate or less): minimum sizes; it carries the extension
* input q3 (P3 latched)
XA3 a2 a3 q3 s3 a3 VDD VSS div_tspc_aoi21 wn=0.42 wp=0.84
XS3 a2 a3 q3 q2 sb3 VDD VSS div_tspc_nand3 wn=0.42 wp=0.84
Xs3 sb3 s3 VDD VSS div_inv wn=0.42 wp=0.84
Xa3 a3 a3b VDD VSS div_inv wn=0.42 wp=0.84
* mo3 <- a3 (m3 = 1)
XM3 a2 a3b mo3 VDD VSS div_tspc_inv wn=0.42 wp=0.84
Xm3 mo3 mo3b VDD VSS div_inv wn=0.42 wp=0.84

* retimer: fb1 is mo2 sampled on CKV, so FB's rising edge is one static-flop delay after a CKV
* edge (no ripple through the chain) and carries no TSPC dip. Clocked from the input buffer's own
* pair (ck, ckvb): no clock stages of its own. 2x minimum for CKV-rate edges into fb1's loads.
Xr1 ck ckvb mo2 fb1 VDD VSS div_dff wn=0.84 wp=1.68
* fb1b: the P register's clock pair and the output NAND
Xr1i fb1 fb1b VDD VSS div_inv wn=0.84 wp=1.68
* stretch: fb2 is fb1 one CKV period later; FB = fb1 or fb2 is high 3 or 4 CKV periods, so the
* lost-reference detector's falling edge is at least 2 CKV periods after the timing edge with margin
Xr2 ck ckvb fb1 fb2 VDD VSS div_dff wn=0.42 wp=0.84
Xr2i fb2 fb2b VDD VSS div_inv wn=0.42 wp=0.84
* FB = NAND(fb1b, fb2b): one gate from fb1b to the pin, sized for the detector input plus wire
* (about 10 fF); series NMOS doubled
XoN fb1b fb2b FB VDD VSS div_nand2 wn=2.0 wp=2.0

* wire load
Cwl1 ckvb VSS 2f
* wire load
Cwl2 ck VSS 2f
* wire load
Cwl3 q3 VSS 2f
* wire load
Cwl4 q2 VSS 2f
* wire load
Cwl5 q1 VSS 2f
* wire load
Cwl6 q0 VSS 2f
* wire load
Cwl7 a1 VSS 2f
* wire load
Cwl8 sb1 VSS 2f
* wire load
Cwl9 s1 VSS 2f
* wire load
Cwl10 a1b VSS 2f
* wire load
Cwl11 c1 VSS 2f
* wire load
Cwl12 a2 VSS 2f
* wire load
Cwl13 sb2 VSS 2f
* wire load
Cwl14 s2 VSS 2f
* wire load
Cwl17 mo2 VSS 2f
* wire load
Cwl18 a2b VSS 2f
* wire load
Cwl20 a3 VSS 2f
* wire load
Cwl21 sb3 VSS 2f
* wire load
Cwl22 s3 VSS 2f
* wire load
Cwl23 a3b VSS 2f
* wire load
Cwl24 mo3 VSS 2f
* wire load
Cwl25 mo3b VSS 2f
* wire load
Cwl26 fb1 VSS 2f
* wire load
Cwl27 fb1b VSS 2f
* wire load
Cwl29 fb2 VSS 2f
* wire load
Cwl30 fb2b VSS 2f
* wire load
Cwl28 FB VSS 2f
.ends div
