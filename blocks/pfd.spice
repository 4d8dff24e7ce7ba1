* plumsa pfd: REF input buffer and single-phase (true single-phase clock) phase-frequency detector.
*
* Ports: REF FB UP UPB DN DNB VDD VSS (doc/interfaces.md). REF's rising edge raises UP, FB's raises DN;
* with both high, the reset (NOR of the two Q bars, rst) clears both. That loop's delay is the minimum
* UP/DN pulse (dead-zone cure): 150 to 400 ps at every corner. REF and FB pass the same two-inverter
* buffer, so the detector has no built-in phase offset.
* Each side is a resettable edge flop of six transistors with D tied high: node a (armed) is charged
* while the clock is low and rst is low, and cleared by rst; node b (Q bar) falls on the clock's rising
* edge when a is armed, and is set high again when rst clears a. After a reset a stays low until the
* clock has gone low, so a long clock-high never re-triggers. b is held high by a weak keeper while the
* clock is low; a and b are otherwise dynamic only for part of a 10 ns reference cycle (a holds low
* while the clock is high after a reset, b holds low between a clock's fall and the reset). Cut from
* 86 to 42 transistors (the four-NAND flops, three-inverter reset delay and output latches are gone)
* because every device is evaluated at every step of the 1 GHz loop (DR9).
* Outputs: from b, the complement (UPB) through two inverters and the true output (UP) through an
* always-on transmission gate and one inverter, sized so UP/UPB (DN/DNB) cross within 10 ps into the
* pump's switch gates (UP, UPB on pfet switches; DN, DNB on nfet switches: the DN side's first
* inverter has a stronger pull-up for that load).
* Known limit: with REF (or FB) stopped high for microseconds, node a of that side floats low and
* leaks; the logic freezes the pump then (lost reference), and the first edge after restores it.
*
* First-cut figures (benches/pump.py, pfd loaded by the cp block):
* reset pulse (UP and DN both high, REF and FB rising together): 269 ps at tt, 335 ps at ss, 219 ps at ff
* UP/UPB and DN/DNB skew: 4.2 ps at tt, 5.3 ps at ss, 6.4 ps at ff; DN rises 4 ps after UP at tt (the
*   pfet and nfet switch gates load the two sides differently)
* supply power at 100 MHz, in phase: 0.076 mW at tt (0.071 ss, 0.083 ff)
* 42 transistors (86 before); 40 ns of bias + pfd + cp + lf at REF 100 MHz, FB 100 ps behind, code 9,
*   tran 20p 40n 0 20p with the loop's options (klu reltol=3e-3 trtol=10 bypass=1), tt header: pfd alone
*   0.76 s of transient analysis against 1.38 s before, on the same machine and load
*   signoff sim signoff/pll.toml pump --corner tt   (ss and ff: the same with --corner ss / ff)
.subckt pfd REF FB UP UPB DN DNB VDD VSS
* --- input buffers: REF squares the crystal's edge; FB gets the same pair so both paths match ---
XIR1N refm REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ input inverter of the REF buffer; small load for the pad path
XIR1P refm REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+ $ pull-up of the same inverter, 2x for equal edges
XIR2N refi refm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ drives the flop's two clock gates (MArP1, MBrN1)
XIR2P refi refm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pull-up of the same inverter, 2x for equal edges
XIF1N fbm FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ copy of the REF buffer so FB sees the same delay (no static offset)
XIF1P fbm FB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+ $ pull-up of the same inverter, 2x for equal edges
XIF2N fbi fbm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ copy of IR2N
XIF2P fbi fbm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pull-up of the same inverter, 2x for equal edges
* --- REF side: edge flop; ar is armed while REF is low, br (Q bar) falls on REF's rising edge ---
XMArP1 a1r refi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ arms a while REF is low; 1 um is enough for a 5 ns half-cycle
XMArP2 ar rst a1r VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ series: no arming while rst is high (no fight with the clearing nfet)
XMArN ar rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ rst clears a; 1 um clears it within about 30 ps
XMBrP br ar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ a low sets Q bar high: this pull-up ends the UP/DN pulse
XMBrN1 br refi b1r VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ REF's rising edge pulls Q bar low with a armed; 2 um against the keeper
XMBrN2 b1r ar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ series with the clock device: only an armed flop fires
XMKr br xr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ weak keeper (l=1, a few uA) holds Q bar high while the clock is low; the 2 um stack beats it
* --- FB side: the same flop on FB; bf is its Q bar ---
XMAfP1 a1f fbi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ arms a while FB is low; 1 um is enough for a 5 ns half-cycle
XMAfP2 af rst a1f VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ series: no arming while rst is high (no fight with the clearing nfet)
XMAfN af rst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ rst clears a; 1 um clears it within about 30 ps
XMBfP bf af VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ a low sets Q bar high: this pull-up ends the UP/DN pulse
XMBfN1 bf fbi b1f VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ FB's rising edge pulls Q bar low with a armed; 2 um against the keeper
XMBfN2 b1f af VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ series with the clock device: only an armed flop fires
XMKf bf xf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ weak keeper (l=1, a few uA) holds Q bar high while the clock is low; the 2 um stack beats it
* --- reset: rst = NOR(br, bf) = UP and DN; its slow pfet-stack rise plus the flops' clear sets the pulse ---
XMXP0 xs br VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ NOR pull-up, series: rst rises only when both Q bars are low (UP and DN high)
XMXP1 rst bf xs VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ second series pull-up; 2 um at l=0.15: the stack's slow rise is the reset delay (no extra stages)
XMXN0 rst br VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ NOR pull-down: either Q bar high releases rst quickly
XMXN1 rst bf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ NOR pull-down, as MXN0
* --- UP/UPB from br: UPB through two inverters, UP through an always-on gate and one inverter ---
XIOr1N xr br VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
+ $ first inverter of the complement path; 1.4 um sets its fall against the gate path (skew)
XIOr1P xr br VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
+ $ pull-up of the same inverter; 3.2 um sets its rise against the gate path (skew)
XIOr2N UPB xr VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ drives UPB into a pump switch gate (about 30 fF)
XIOr2P UPB xr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ pull-up of the same inverter, 2x for equal edges
XTOrN br VDD yr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ always-on transmission gate: the delay of one inverter, so both paths have two stages' worth
XTOrP br VSS yr VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pfet half of the same gate
XIOr3N UP yr VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ drives UP; same size as the UPB driver
XIOr3P UP yr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ pull-up of the same inverter, 2x for equal edges
* --- DN/DNB from bf: the same paths; DN, DNB drive nfet switches ---
XIOf1N xf bf VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
+ $ first inverter of the complement path; 1.25 um (1.4 on UP) for the nfet switches' load on DN/DNB
XIOf1P xf bf VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ pull-up; 4 um (not 3.2 as on UP): the nfet switches load DN/DNB differently from the pfet ones
XIOf2N DNB xf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ drives DNB into a pump switch gate (about 30 fF)
XIOf2P DNB xf VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ pull-up of the same inverter, 2x for equal edges
XTOfN bf VDD yf VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ always-on transmission gate: the delay of one inverter, so both paths have two stages' worth
XTOfP bf VSS yf VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pfet half of the same gate
XIOf3N DN yf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ drives DN; same size as the DNB driver
XIOf3P DN yf VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ pull-up of the same inverter, 2x for equal edges
* --- wire loads: 2 fF a node until the block is drawn ---
* wire load
Cwlrefm refm VSS 2f $ wire load
* wire load
Cwlrefi refi VSS 2f $ wire load
* wire load
Cwlfbm fbm VSS 2f $ wire load
* wire load
Cwlfbi fbi VSS 2f $ wire load
* wire load
Cwlar ar VSS 2f $ wire load
* wire load
Cwla1r a1r VSS 2f $ wire load
* wire load
Cwlbr br VSS 2f $ wire load
* wire load
Cwlb1r b1r VSS 2f $ wire load
* wire load
Cwlaf af VSS 2f $ wire load
* wire load
Cwla1f a1f VSS 2f $ wire load
* wire load
Cwlbf bf VSS 2f $ wire load
* wire load
Cwlb1f b1f VSS 2f $ wire load
* wire load
Cwlxs xs VSS 2f $ wire load
* wire load
Cwlrst rst VSS 2f $ wire load
* wire load
Cwlxr xr VSS 2f $ wire load
* wire load
Cwlyr yr VSS 2f $ wire load
* wire load
Cwlxf xf VSS 2f $ wire load
* wire load
Cwlyf yf VSS 2f $ wire load
* wire load
CwlUP UP VSS 2f $ wire load
* wire load
CwlUPB UPB VSS 2f $ wire load
* wire load
CwlDN DN VSS 2f $ wire load
* wire load
CwlDNB DNB VSS 2f $ wire load
.ends pfd
