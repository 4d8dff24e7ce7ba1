* plumsa mux: glitch-free two-flop clock multiplexer and tapered output buffer into 1 pF.
*
* Ports: REF CKV SEL RSTREF RSTCKV POR ACK CLK_OUT VDD VSS (doc/interfaces.md).
*   SEL = 0 selects REF, 1 selects CKV. ACK = 1 while the CKV side drives CLK_OUT.
*
* Each side has two flops (FR1 FR2 on REF, FC1 FC2 on CKV) clocked on its own clock's falling edge.
* A side's request is gated by the other side's second flop (the interlock):
*   REF side D = ~(SELC | QC2)        CKV side D = SELC & ~QR2        SELC = SEL & ~POR
*   CLK_OUT = REF & QR2 | CKV & QC2   (NAND-NAND, then four tapered inverters)
* Because QR2 and QC2 change only at their own clock's falling edge, while that clock is low, a side
* is cut at the end of a whole high phase and joins at the start of one: no pulse shorter than the
* clocks' own half periods.
* Clears (asynchronous, active high):
*   REF side: RSTREF (REF dead, stopped high or low).
*   CKV side: RSTCKV (CKV dead) clears both flops. POR clears only the first flop, so a live CKV
*   lets go at its next falling edge through the second flop (a reset at any phase ends on a whole
*   CKV pulse); POR delayed by PD1..PD6 (about 6 ns at tt) clears both: a CKV stuck high or absent
*   at power-up lets go too (a live CKV has gone long before, and a CKV high for the whole delay
*   gives a pulse at least that long).
* POR also forces the REF side's request (SELC = 0): with the CKV side cleared, REF joins after two
* REF falling edges, so at power-up no flop stays as it came up.
* Flops: static transmission-gate master-slave (mux_dffr): the master's NAND with CLRB and the
* slave's NOR with CLR both store 0 under a clear, so the state is consistent when it releases.
*
* First-cut figures at tt (benches/mux.py: ring blocks/vco.spice with the bias block, tuned to
* band 12, VCTRL 1.00 V, 0.9994 GHz; 52 cases), by `signoff sim signoff/pll.toml mux --corner tt`:
*   min_pulse_ps 484.8 (switchover, limit 450; the ring's own high time is 490.5 ps, duty 49%)
*   duty_dist_ps 2.3 (CLK_OUT high time 2.3 ps shorter than CKV's), power_mw_1g 5.17 (into 1 pF)
* Same bench at ss: min_pulse_ps 479.8, duty_dist_ps 8.8,
* power_mw_1g 4.74; at ff: 487.0, 1.2, 5.64 (`--corner ss`, `--corner ff`).
*
* --- cells of this block (names prefixed mux_ so no other block's cells collide) ---
.subckt mux_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ $ width and length from the instance
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ $ about 2x wn for even rise and fall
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
.subckt mux_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ $ parallel pull-down, wn from the instance
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ $ parallel pull-down, as XNA
XPA PM A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ $ series pull-up: 4x wn so the rise matches the fall
XPB Y B PM VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ $ series pull-up, as XPA
.ends mux_nor2
.subckt mux_nor3 A B C Y VDD VSS wn=0.42 wp=2.52
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ $ parallel pull-down, minimum: the clears only have to be right, not fast
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ $ as XNA
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
+ $ as XNA
XPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ $ three in series: 6x wn
XPB P2 B P1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ $ as XPA
XPC Y C P2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
+ $ as XPA
.ends mux_nor3
* transmission gate: on when GN = 1 (GP = ~GN)
.subckt mux_tg A B GN GP VDD VSS
XN A GN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ minimum: drives one gate input or holds a node
XP A GP B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ minimum, as XN (the pair passes both levels)
.ends mux_tg
* falling-edge D flop, asynchronous active-high clear. CKP = clock, CKN = ~clock (shared per side):
* master transparent while the clock is high, slave while it is low, so Q moves on the falling edge.
.subckt mux_dffr D Q CKP CKN CLR CLRB VDD VSS
XT1 D M1 CKP CKN VDD VSS mux_tg
* master: M2 = ~(M1 & CLRB): a clear stores M2 = 1 (D = 0)
XG1 M1 CLRB M2 VDD VSS mux_nand2 wn=0.84 wp=0.84
XI1 M2 M3 VDD VSS mux_inv wn=0.42 wp=0.42
XT2 M3 M1 CKN CKP VDD VSS mux_tg
XT3 M2 S1 CKN CKP VDD VSS mux_tg
* slave: Q = ~(S1 | CLR); Q drives the interlock, the next flop and the output gate
XG2 S1 CLR Q VDD VSS mux_nor2 wn=0.84 wp=1.68
XI2 Q S3 VDD VSS mux_inv wn=0.42 wp=0.42
XT4 S3 S1 CKP CKN VDD VSS mux_tg
* wire load
CwlM1 M1 VSS 2f $ wire load
* wire load
CwlS1 S1 VSS 2f $ wire load
* wire load
CwlQ Q VSS 2f $ wire load
.ends mux_dffr
*
.subckt mux REF CKV SEL RSTREF RSTCKV POR ACK CLK_OUT VDD VSS
* --- clock inputs: two inverters, the first small (the pin's load), the second drives the flops
* and the output gate; P/N 2:1 keeps rise and fall delays even (duty distortion) ---
XIR1 REF RN VDD VSS mux_inv wn=0.84 wp=1.68
+ $ first REF inverter: small, the pin's load (about 4 fF)
XIR2 RN RP VDD VSS mux_inv wn=1.68 wp=3.36
+ $ drives four flops' gates and the output NAND: 2x the first
XIC1 CKV CN VDD VSS mux_inv wn=0.84 wp=1.68
+ $ first CKV inverter: small, about 4 fF on the ring (the osc bench allows 20 fF with the divider)
XIC2 CN CP VDD VSS mux_inv wn=1.68 wp=3.36
+ $ drives four flops' gates and the output NAND: 2x the first
* --- selection and POR ---
XISEL SEL SELB VDD VSS mux_inv
+ $ minimum: SEL is slow
XNSC SELB POR SELC VDD VSS mux_nor2
+ $ minimum: SELC = SEL & ~POR
XISC SELC SELCB VDD VSS mux_inv
+ $ minimum
* --- REF side ---
XNDR SELC QC2 DR VDD VSS mux_nor2
+ $ minimum: REF request, interlocked with the CKV side
XICR RSTREF CLRRB VDD VSS mux_inv
+ $ minimum: RSTREF is slow
XICR2 CLRRB CLRR VDD VSS mux_inv
+ $ minimum
XFR1 DR QR1 RP RN CLRR CLRRB VDD VSS mux_dffr
+ $ REF flop 1: takes the request (may go metastable; has a REF period to settle)
XFR2 QR1 QR2 RP RN CLRR CLRRB VDD VSS mux_dffr
+ $ REF flop 2: gates REF
* --- CKV side ---
XNDC SELCB QR2 DC VDD VSS mux_nor2
+ $ minimum: CKV request, interlocked with the REF side
* POR delayed: six long inverters (l=1.5, their own gates the load), about 6 ns each way at tt
XPD1 POR PD1 VDD VSS mux_inv wn=0.42 wp=1.26 l=1.5
+ $ l=1.5: slow on purpose, about 1 ns a stage (POR delay about 6 ns at tt)
XPD2 PD1 PD2 VDD VSS mux_inv wn=0.42 wp=1.26 l=1.5
+ $ as XPD1
XPD3 PD2 PD3 VDD VSS mux_inv wn=0.42 wp=1.26 l=1.5
+ $ as XPD1
XPD4 PD3 PD4 VDD VSS mux_inv wn=0.42 wp=1.26 l=1.5
+ $ as XPD1
XPD5 PD4 PD5 VDD VSS mux_inv wn=0.42 wp=1.26 l=1.5
+ $ as XPD1
XPD6 PD5 PD6 VDD VSS mux_inv wn=0.42 wp=1.26 l=1.5
+ $ as XPD1
* first flop: RSTCKV, POR or POR delayed; second (the one that gates CKV): RSTCKV or POR delayed
XNC1 RSTCKV POR PD6 CLRC1B VDD VSS mux_nor3
+ $ minimum NOR3: clears are slow signals
XIC1C CLRC1B CLRC1 VDD VSS mux_inv
+ $ minimum: one flop's clear
XNC2 RSTCKV PD6 CLRC2B VDD VSS mux_nor2
+ $ minimum NOR2
XIC2C CLRC2B CLRC2 VDD VSS mux_inv
+ $ minimum: one flop's clear
XFC1 DC QC1 CP CN CLRC1 CLRC1B VDD VSS mux_dffr
+ $ CKV flop 1: takes the request (a CKV period to settle)
XFC2 QC1 QC2 CP CN CLRC2 CLRC2B VDD VSS mux_dffr
+ $ CKV flop 2: gates CKV, ACK
* --- ACK: QC2 buffered to the logic ---
XIA1 QC2 ACKB VDD VSS mux_inv
+ $ minimum: keeps ACK's load off QC2
XIA2 ACKB ACK VDD VSS mux_inv wn=0.84 wp=1.68
+ $ 2x: drives the logic's input and its wire
* --- output: NAND-NAND (an OR of the gated clocks), then four inverters tapered by about 4 ---
XGR RP QR2 GR VDD VSS mux_nand2 wn=1.68 wp=1.68
+ $ 2x a minimum NAND: drives XGO
XGC CP QC2 GC VDD VSS mux_nand2 wn=1.68 wp=1.68
+ $ as XGR: the CKV path, kept the same as the REF path
XGO GR GC OR VDD VSS mux_nand2 wn=1.68 wp=1.68
+ $ drives XB1 (fan-out about 2)
XB1 OR B1 VDD VSS mux_inv wn=1.5 wp=3.5
+ $ taper 1 of 4 (about x4 a stage up to 1 pF)
XB2 B1 B2 VDD VSS mux_inv wn=5 wp=11.5
+ $ taper 2: x3.3
XB3 B2 B3 VDD VSS mux_inv wn=16 wp=37
+ $ taper 3: x3.2
XB4 B3 CLK_OUT VDD VSS mux_inv wn=50 wp=134
+ $ 1 pF at 1 GHz: edges about 60 ps; wp/wn = 2.68 sets the duty (tuned: high time within 2 ps of CKV's at tt)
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
CwlDR DR VSS 2f $ wire load
* wire load
CwlDC DC VSS 2f $ wire load
* wire load
CwlGR GR VSS 2f $ wire load
* wire load
CwlGC GC VSS 2f $ wire load
* wire load
CwlOR OR VSS 2f $ wire load
* wire load
CwlB1 B1 VSS 2f $ wire load
* wire load
CwlB2 B2 VSS 2f $ wire load
* wire load
CwlB3 B3 VSS 2f $ wire load
* wire load
CwlCC1 CLRC1 VSS 2f $ wire load
* wire load
CwlCC2 CLRC2 VSS 2f $ wire load
* wire load
CwlCR CLRR VSS 2f $ wire load
.ends mux
