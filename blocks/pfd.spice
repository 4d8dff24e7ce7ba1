* plumsa pfd: REF input buffer and tristate NAND phase-frequency detector with a reset delay.
*
* Ports: REF FB UP UPB DN DNB VDD VSS (doc/interfaces.md). REF's rising edge raises UP, FB's raises DN;
* with both high, the reset (NOR of the two Q bars, three inverters, clrb) clears both. That loop's
* delay is the minimum UP/DN pulse (dead-zone cure): 150 to 400 ps at every corner. REF and FB pass the
* same two-inverter buffer, so the detector has no built-in phase offset.
* Each side is the classic reset flop of four NANDs with D tied high (the 74-style edge flop less its
* output latch): qb (Q bar) falls on the clock edge and is set high by clrb; n3/n4 keep it high until
* the clock has gone low again.
* Outputs: from Q, a true path of two inverters and a complement path of a transmission gate and an
* inverter, with a weak cross-coupled pair between them, so UP/UPB (DN/DNB) cross within 10 ps.
*
* First-cut figures (benches/pump.py, pfd loaded by the cp block):
* reset pulse (UP and DN both high, REF and FB rising together): 273 ps at tt, 376 ps at ss, 196 ps at ff
* UP/UPB and DN/DNB skew: 1.3 ps at tt, 7.8 ps at ss, 1.5 ps at ff
* supply power at 100 MHz, in phase: 0.113 mW at tt (0.105 ss, 0.123 ff)
*   signoff sim signoff/pll.toml pump --corner tt   (ss and ff: the same with --corner ss / ff)
.subckt pfd REF FB UP UPB DN DNB VDD VSS
* --- input buffers: REF squares the crystal's edge; FB gets the same pair so both paths match ---
XIR1N refm REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ input inverter of the REF buffer; small load for the pad path
XIR1P refm REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+ $ pull-up of the same inverter, about 2x for equal edges
XIR2N refi refm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ drives the three NAND inputs of the REF side
XIR2P refi refm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pull-up of the same inverter, about 2x for equal edges
XIF1N fbm FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ copy of the REF buffer so FB sees the same delay (no static offset)
XIF1P fbm FB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+ $ pull-up of the same inverter, about 2x for equal edges
XIF2N fbi fbm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ copy of IR2
XIF2P fbi fbm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pull-up of the same inverter, about 2x for equal edges
* --- REF side: reset flop of four NANDs with D tied high; qrb is its Q bar ---
XG1RN0 n1r n4r G1R_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ arms the flop: n1 low holds Q bar high after a reset
XG1RN1 G1R_s0 qrb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ series pull-down
XG1RP0 n1r n4r VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG1RP1 n1r qrb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG2RN0 qrb refi G2R_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ Q bar: falls on the clock edge, set high by the reset
XG2RN1 G2R_s0 clrb G2R_s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ series pull-down
XG2RN2 G2R_s1 n1r VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ series pull-down
XG2RP0 qrb refi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG2RP1 qrb clrb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG2RP2 qrb n1r VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG3RN0 n3r qrb G3R_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ holds n4 high until the clock falls after a reset
XG3RN1 G3R_s0 refi G3R_s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ series pull-down
XG3RN2 G3R_s1 n4r VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ series pull-down
XG3RP0 n3r qrb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG3RP1 n3r refi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG3RP2 n3r n4r VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG4RN0 n4r n3r G4R_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ clock-low memory: n4 low arms n1
XG4RN1 G4R_s0 clrb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ series pull-down
XG4RP0 n4r n3r VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG4RP1 n4r clrb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
* --- FB side: reset flop of four NANDs with D tied high; qfb is its Q bar ---
XG1FN0 n1f n4f G1F_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ arms the flop: n1 low holds Q bar high after a reset
XG1FN1 G1F_s0 qfb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ series pull-down
XG1FP0 n1f n4f VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG1FP1 n1f qfb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG2FN0 qfb fbi G2F_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ Q bar: falls on the clock edge, set high by the reset
XG2FN1 G2F_s0 clrb G2F_s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ series pull-down
XG2FN2 G2F_s1 n1f VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ series pull-down
XG2FP0 qfb fbi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG2FP1 qfb clrb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG2FP2 qfb n1f VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG3FN0 n3f qfb G3F_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ holds n4 high until the clock falls after a reset
XG3FN1 G3F_s0 fbi G3F_s1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ series pull-down
XG3FN2 G3F_s1 n4f VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ series pull-down
XG3FP0 n3f qfb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG3FP1 n3f fbi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG3FP2 n3f n4f VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG4FN0 n4f n3f G4F_s0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ clock-low memory: n4 low arms n1
XG4FN1 G4F_s0 clrb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ series pull-down
XG4FP0 n4f n3f VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
XG4FP1 n4f clrb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ parallel pull-up
* --- reset: both Q high -> after the delay chain clrb falls; its delay sets the minimum UP/DN pulse ---
XGXP0 GX_s0 qrb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ both Q bar low means UP and DN both high
XGXP1 rst0 qfb GX_s0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ series pull-up
XGXN0 rst0 qrb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ parallel pull-down
XGXN1 rst0 qfb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ parallel pull-down
XID0N rd0 rst0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ delay stage, long l=0.15 for a slow edge; sets the reset pulse
XID0P rd0 rst0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pull-up of the same inverter, about 2x for equal edges
XID1N rd1 rd0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ delay stage, long l=0.15 for a slow edge; sets the reset pulse
XID1P rd1 rd0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pull-up of the same inverter, about 2x for equal edges
XID2N clrb rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ last stage drives clrb into four NANDs
XID2P clrb rd1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pull-up of the same inverter, about 2x for equal edges
* --- UP/UPB outputs from qrb: one inverter then two matched paths (inverter pair, gate-inverter) with a latch to align them ---
XIOr0N qr qrb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ Q, common source of both output paths
XIOr0P qr qrb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pull-up of the same inverter, about 2x for equal edges
XTOrN qr VDD tr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ always-on transmission gate: matches the inverter delay of the other path
XTOrP qr VSS tr VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pfet half of the same gate
XIOr1N ur qr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ first inverter of the true path
XIOr1P ur qr VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pull-up of the same inverter, about 2x for equal edges
XIXrAN ur tr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ weak cross-coupled pair pulls the two paths' crossings together
XIXrAP ur tr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ pull-up of the same inverter, about 2x for equal edges
XIXrBN tr ur VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ other half of the aligning latch
XIXrBP tr ur VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ pull-up of the same inverter, about 2x for equal edges
XIOr2N UP ur VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ drives UP into the pump's gating gates
XIOr2P UP ur VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ pull-up of the same inverter, about 2x for equal edges
XIOr3N UPB tr VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ drives UPB; same size as the UP driver
XIOr3P UPB tr VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
+ $ pull-up trimmed to 1.6 um (not 2x): the complement's rise then meets the true output's fall within 3 ps
* --- DN/DNB outputs from qfb: one inverter then two matched paths (inverter pair, gate-inverter) with a latch to align them ---
XIOf0N qf qfb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ Q, common source of both output paths
XIOf0P qf qfb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pull-up of the same inverter, about 2x for equal edges
XTOfN qf VDD tf VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ always-on transmission gate: matches the inverter delay of the other path
XTOfP qf VSS tf VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pfet half of the same gate
XIOf1N uf qf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ first inverter of the true path
XIOf1P uf qf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ pull-up of the same inverter, about 2x for equal edges
XIXfAN uf tf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ weak cross-coupled pair pulls the two paths' crossings together
XIXfAP uf tf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ pull-up of the same inverter, about 2x for equal edges
XIXfBN tf uf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ other half of the aligning latch
XIXfBP tf uf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ pull-up of the same inverter, about 2x for equal edges
XIOf2N DN uf VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ drives DN into the pump's gating gates
XIOf2P DN uf VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ pull-up of the same inverter, about 2x for equal edges
XIOf3N DNB tf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ drives DNB; same size as the DN driver
XIOf3P DNB tf VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
+ $ pull-up trimmed to 1.6 um (not 2x): the complement's rise then meets the true output's fall within 3 ps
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
Cwln1r n1r VSS 2f $ wire load
* wire load
Cwlqrb qrb VSS 2f $ wire load
* wire load
Cwln3r n3r VSS 2f $ wire load
* wire load
Cwln4r n4r VSS 2f $ wire load
* wire load
Cwln1f n1f VSS 2f $ wire load
* wire load
Cwlqfb qfb VSS 2f $ wire load
* wire load
Cwln3f n3f VSS 2f $ wire load
* wire load
Cwln4f n4f VSS 2f $ wire load
* wire load
Cwlrst0 rst0 VSS 2f $ wire load
* wire load
Cwlrd0 rd0 VSS 2f $ wire load
* wire load
Cwlrd1 rd1 VSS 2f $ wire load
* wire load
Cwlclrb clrb VSS 2f $ wire load
* wire load
Cwlqr qr VSS 2f $ wire load
* wire load
Cwltr tr VSS 2f $ wire load
* wire load
Cwlur ur VSS 2f $ wire load
* wire load
Cwlqf qf VSS 2f $ wire load
* wire load
Cwltf tf VSS 2f $ wire load
* wire load
Cwluf uf VSS 2f $ wire load
* wire load
CwlUP UP VSS 2f $ wire load
* wire load
CwlUPB UPB VSS 2f $ wire load
* wire load
CwlDN DN VSS 2f $ wire load
* wire load
CwlDNB DNB VSS 2f $ wire load
.ends pfd
