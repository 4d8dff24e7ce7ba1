* plumsa mux: glitch-free two-flop clock multiplexer and tapered output buffer into 1 pF.
*
* Ports: REF CKV SEL RSTREF RSTCKV POR ACK CLK_OUT VDD VSS (doc/interfaces.md).
*   SEL = 0 selects REF, 1 selects CKV. ACK = 1 while the CKV side drives CLK_OUT.
*
* Each side has two flops (FR1 FR2 on REF, FC1 FC2 on CKV) clocked on its own clock's falling edge.
* A side's request is gated by the other side's second flop (the interlock):
*   REF side D = (~SEL | POR) & ~QC2          CKV side D = SEL & ~QR2
*   CLK_OUT = REF & QR2 | CKV & QC2   (REF gated by a NAND first, one OAI21, two inverters)
* QR2 and QC2 change only at their own clock's falling edge, while that clock is low, so a side is
* cut at the end of a whole high phase and joins at the start of one: no pulse shorter than the
* clocks' own half periods.
* Clears (asynchronous, active high, one nfet on a flop output each):
*   REF side: RSTREF clears FR1 and FR2 (REF dead, stopped high or low).
*   CKV side: RSTCKV clears FC1 and FC2 (CKV dead). POR clears FC1 at once, so a live CKV lets go at
*   a falling edge through FC2 (a reset at any phase ends on a whole CKV pulse); POR delayed by XPD
*   (one long pfet, about 5 ns at tt) clears FC2: a CKV stuck high or absent at power-up lets go too
*   (a live CKV has gone long before, and a CKV high for the whole delay gives a pulse that long).
* POR also forces the REF side's request: with the CKV side cleared, REF joins after two REF falling
* edges, so at power-up no flop stays as it came up.
* Flops: C2MOS master-slave (8 devices; clocked-inverter master and slave on both phases of their
* side's clock, buffered locally so that their edges are sharp whatever the pins' are). There is no
* precharge, so a flop output moves once an edge and never glitches (a TSPC flop's output stage does,
* toward its precharged value, at every edge: tried first, see doc/failures.md). M and Q hold on their
* own capacitance in their closed phase, refreshed every cycle; a stopped clock is met by its side's
* clear (the clear nfets hold Q statically; released once the clock runs again, as the logic does).
* DC: a flop's closed-phase nodes float in an operating point. With POR and SEL both low at t = 0
* and reltol 3e-3, the operating point needs true gmin stepping and leaves the bias block off its
* point (IREF 0.90 V, not 0.75 V; the ring near 2 GHz for tens of ns); with POR high (the CKV side's
* clears give it a DC path), SEL high or the default reltol it is found directly.
* Cost: 78 devices flattened (the first cut's static transmission-gate flops gave 158); the loop's
* run time goes with the number of devices evaluated at every step, switching or not.
*
* First-cut figures at tt (benches/mux.py: ring blocks/vco.spice with the bias block, tuned to
* band 12, VCTRL 1.00 V, 0.9989 GHz; 43 cases), by `signoff sim signoff/pll.toml mux --corner tt`:
*   min_pulse_ps 486.2 (REF stopped low, limit 450; the ring's own high time is 491.0 ps, duty 49%)
*   duty_dist_ps 1.8 (CLK_OUT high time 1.8 ps shorter than CKV's), power_mw_1g 4.79 (into 1 pF)
* Same bench at ss: min_pulse_ps 482.3, duty_dist_ps 5.0, power_mw_1g 4.38; at ff: 484.3, 1.3,
* 5.23 (`--corner ss`, `--corner ff`). Bench CPU 5.5, 4.0 and 5.4 minutes at tt, ss, ff.
* The first cut (static flops, 158 devices): 484.8, 2.3, 5.17 at tt; 479.8, 8.8, 4.74 at ss;
* 487.0, 1.2, 5.64 at ff.
* POR delay (XPD): with CKV stuck high, CLK_OUT falls 5.4 ns after POR rises at tt (a deck of the
* block alone with ideal REF and CKV, not in the repository).
* Simulation cost, 40 ns with the ring at 1 GHz (signoff's tt header, blocks bias, vco and mux,
* VCTRL 1.0 V, band 12, REF 100 MHz, SEL = 1, POR low, 1 pF on CLK_OUT, trap, klu, reltol 3e-3,
* trtol 10, bypass 1, tran 20p 40n, rusage; a deck not in the repository), "Transient analysis
* time", three runs each, alternating, on a shared machine: ring and bias alone 1.3 to 1.6 s; with
* the first cut 5.7 to 8.0 s (mean 7.1); with this mux 3.3 to 4.5 s (mean 3.9).
*
* --- cells of this block (names prefixed mux_ so no other block's cells collide) ---
.subckt mux_inv A Y VDD VSS wn=0.42 wp=0.84 lnn=0.15 lpp=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lnn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ $ width and length from the instance
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lpp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ $ width and length from the instance
.ends mux_inv
.subckt mux_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XNA Y A NM VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ $ series pair: wn from the instance (twice an inverter's for the same pull-down)
XNB NM B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ $ series pair, as XNA
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ $ parallel pull-up, wp from the instance
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ $ parallel pull-up, as XPA
.ends mux_nand2
.subckt mux_oai21 A1 A2 B Y VDD VSS wn=2 wp=4 wpb=2
* Y = ~((A1 | A2) & B)
XNA1 Y A1 M VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ $ pull-down, in series with XNB: wn from the instance
XNA2 Y A2 M VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ $ as XNA1
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ $ pull-down foot, as XNA1
XPA2 PM A2 VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ $ series pull-up pair, wp from the instance; the slow input A2 on the supply side, so PM does not
+ $ swing with A1 and kick A2 (a dynamic node) through this device's gate
XPA1 Y A1 PM VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ $ as XPA2
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={wpb*0.29} as={wpb*0.29} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
+ $ single pull-up: wpb from the instance
.ends mux_oai21
*
* C2MOS flops (clocked-inverter master and slave, 8 devices; no precharge, so Q moves once an edge
* and never glitches). Q = D taken on the FALLING edge of CKP (CKN = ~CKP, shared by a side):
* the master is transparent while CKP is high, the slave while CKP is low. M and Q hold on their own
* capacitance in their closed phase (refreshed every cycle; a stopped clock is met by the side's
* clear). The clock devices sit next to M and Q, the data devices at the rails, so a data edge in
* the closed phase cannot kick the stored node. The clears are single devices outside the cells.
.subckt mux_c2dff D Q CKP CKN VDD VSS
XP1 X D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ master pull-up, two in series: 2x minimum
XP2 M CKN X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ master clock switch, as XP1
XN2 M CKP Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ master clock switch: minimum (drives one gate pair)
XN1 Y D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ master pull-down: minimum
XP3 X2 M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ slave pull-up, two in series: 2x minimum
XP4 Q CKP X2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ slave clock switch, as XP3
XN4 Q CKN Y2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ slave clock switch: minimum
XN3 Y2 M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ slave pull-down: minimum
* wire load
CwlM M VSS 2f $ wire load
* wire load
CwlQ Q VSS 2f $ wire load
.ends mux_c2dff
* the same with a clocked NAND2 master: Q = D1 & D2
.subckt mux_c2dff_nand D1 D2 Q CKP CKN VDD VSS
XP1A X D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ master pull-up (parallel pair, then the clock switch): 2x minimum
XP1B X D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ as XP1A
XP2 M CKN X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ master clock switch, as XP1A
XN2 M CKP Y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ master clock switch over a series pair: 2x minimum
XN1A Y D1 Y1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ master pull-down, series pair: 2x minimum
XN1B Y1 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ as XN1A
XP3 X2 M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ slave pull-up, two in series: 2x minimum
XP4 Q CKP X2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ slave clock switch, as XP3
XN4 Q CKN Y2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ slave clock switch: minimum
XN3 Y2 M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ slave pull-down: minimum
* wire load
CwlM M VSS 2f $ wire load
* wire load
CwlQ Q VSS 2f $ wire load
.ends mux_c2dff_nand
* the same with a clocked OAI21 master: Q = (D1 | D2) & D3
.subckt mux_c2dff_oai D1 D2 D3 Q CKP CKN VDD VSS
XP1A XA D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
+ $ master pull-up: D1, D2 in series, parallel to D3, then the clock switch: 3x minimum
XP1B X D2 XA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
+ $ as XP1A
XP1C X D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ master pull-up through D3: 2x minimum
XP2 M CKN X VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
+ $ master clock switch: 3x minimum
XN2 M CKP Y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ master clock switch over a series pair: 2x minimum
XN1A Y D1 Y1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ master pull-down: D1 parallel to D2, in series with D3: 2x minimum
XN1B Y D2 Y1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ as XN1A
XN1C Y1 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ as XN1A
XP3 X2 M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ slave pull-up, two in series: 2x minimum
XP4 Q CKP X2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ slave clock switch, as XP3
XN4 Q CKN Y2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ slave clock switch: minimum
XN3 Y2 M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ slave pull-down: minimum
* wire load
CwlM M VSS 2f $ wire load
* wire load
CwlQ Q VSS 2f $ wire load
.ends mux_c2dff_oai
*
.subckt mux REF CKV SEL RSTREF RSTCKV POR ACK CLK_OUT VDD VSS
* --- clocks: each side's flops take both phases of their clock ---
XIR1 REF RN VDD VSS mux_inv wn=0.84 wp=1.68
+ $ REF's buffer: the flops want sharp edges whatever REF's are
XIR2 RN RP VDD VSS mux_inv wn=0.84 wp=1.68
+ $ RP: four flop clock gates and the output NAND
XIC1 CKV CN VDD VSS mux_inv wn=1 wp=2
+ $ the CKV pin's only load (about 4.5 fF on the ring); CN drives the output gate
XIC2 CN CP VDD VSS mux_inv wn=0.84 wp=1.68
+ $ CP: four flop clock gates only
* --- selection and POR ---
XISEL SEL SELB VDD VSS mux_inv wn=0.42 wp=0.84
+ $ SEL is slow: minimum
XIPOR POR PORB VDD VSS mux_inv wn=0.42 wp=0.84
+ $ minimum: drives the long pfet of XPD (about 35 fF: 0.3 ns, POR is slow)
XPD PORB PORD VDD VSS mux_inv wn=0.42 wp=0.42 lpp=10
+ $ PORD: POR delayed by the long pfet (l=10) charging FC2's clear gate (a CKV stuck high lets go
+ $ 5.4 ns after POR at tt); its fall (POR released) is not delayed
* --- REF side: request = (~SEL | POR) & ~QC2 ---
XFR1 SELB POR QC2B R1 RP RN VDD VSS mux_c2dff_oai
+ $ FR1: takes the request on REF's falling edge (may go metastable; has a REF period to settle)
XFR2 R1 QR2 RP RN VDD VSS mux_c2dff
+ $ FR2: QR2, the one that gates REF
XCR1 R1 RSTREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ RSTREF clears FR1 (R1 = 0): as wide as the slave's two series pfets, about 5x their current,
+ $ so it wins while they fight (REF stopped low with R1 high)
XCR2 QR2 RSTREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ RSTREF clears FR2 (QR2 = 0), as XCR1
XIQR QR2 QR2B VDD VSS mux_inv wn=0.42 wp=0.84
+ $ QR2B for FC1's master: minimum
* --- CKV side: request = SEL & ~QR2 (POR and RSTCKV clear the side) ---
XFC1 SEL QR2B C1 CP CN VDD VSS mux_c2dff_nand
+ $ FC1: takes the request on CKV's falling edge (a CKV period to settle)
XFC2 C1 QC2 CP CN VDD VSS mux_c2dff
+ $ FC2: QC2, the one that gates CKV
XCC1 C1 POR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ POR clears FC1 at once: a live CKV then lets go at a falling edge, through FC2 (as XCR1)
XCC2 C1 RSTCKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ RSTCKV clears FC1, as XCR1
XCC3 QC2 PORD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ POR delayed clears FC2: a CKV absent or stuck high lets go too (a live one has gone by then,
+ $ and a CKV high for the whole delay gives a pulse at least that long), as XCR1
XCC4 QC2 RSTCKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
+ $ RSTCKV clears FC2 at once (CKV is dead: no pulse to cut), as XCR1
XIQC QC2 QC2B VDD VSS mux_inv wn=1.68 wp=3.36
+ $ QC2B, static: drives the output gate (about 20 fF), FR1's master and XIA
XIA QC2B ACK VDD VSS mux_inv wn=0.84 wp=1.68
+ $ ACK = QC2: drives the logic's input and its wire
* --- output: REF gated first (GR is static while the REF side is off, so REF's edges do not move
* the CKV path's delay), then OR = CKV & QC2 | REF & QR2, then two inverters into 1 pF ---
XGR QR2 RP GR VDD VSS mux_nand2 wn=1.68 wp=1.68
+ $ GR = ~(REF & QR2): 2x a minimum NAND, drives XGO's GR pair (about 12 fF)
XGO CN QC2B GR OR VDD VSS mux_oai21 wn=4 wp=9 wpb=4
+ $ OR: drives XB1 (fan-out about 4); QC2B and GR change only while their clock is low
XB1 OR B1 VDD VSS mux_inv wn=10 wp=24
+ $ taper: fan-out about 5 from XB2
XB2 B1 CLK_OUT VDD VSS mux_inv wn=50 wp=118
+ $ 1 pF at 1 GHz; wp/wn sets the duty (tuned: CLK_OUT's high time within 2 ps of CKV's at tt)
* --- wire loads (2 fF a node) ---
* wire load
CwlRN RN VSS 2f $ wire load
* wire load
CwlRP RP VSS 2f $ wire load
* wire load
CwlCN CN VSS 2f $ wire load
* wire load
CwlCP CP VSS 2f $ wire load
* wire load
CwlGR GR VSS 2f $ wire load
* wire load
CwlQCB QC2B VSS 2f $ wire load
* wire load
CwlOR OR VSS 2f $ wire load
* wire load
CwlB1 B1 VSS 2f $ wire load
* wire load
CwlPD PORD VSS 2f $ wire load
.ends mux
