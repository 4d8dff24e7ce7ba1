* plumsa bias: constant-gm (beta multiplier) reference, 10 uA on each block's own gate line.
*
* IREF_CP and IREF_VCO are each the gate of a diode-connected unit nfet_01v8 w=4 l=2 (source on VSS)
* fed 10 uA, so a consumer's unit nfet w=4 l=2 on VSS mirrors 10 uA (doc/interfaces.md). Consumers
* take gates only; the pump and the ring each have a line of their own.
*
* Core: MN1 (unit, diode) and MN2 (4 units, resistor RS in its source) share the gate NG; the pfet
* mirror MP1/MP2 (MP2 diode, gate line BP) forces equal currents, which sets I from K = 4 and RS
* alone, not from the supply. MP3 and MP4 copy the leg current into the line diodes MNO and MNV.
* Start-up: with the core off (NG = 0) MS2 is off, the weak pull-up MS1 holds SU high and MS3 pulls
* BP low, so the pfets conduct and lift NG. Once running, MS2 (gate NG) sinks several times what MS1
* gives, SU sits near VSS and MS3 is off (its current is leakage).
*
* Ports: IREF_CP, IREF_VCO (gate lines out), VDD, VSS.
* First-cut figures (benches/bias.py), measured by `signoff sim signoff/pll.toml bias --corner C`:
*   tt: iref_ua 9.995, start_ratio 1.000 (ramps 1 ns, 1 us, 100 us, 1 ms from 0 V),
*       startup_off_ua 1.9e-7 (leakage), power_uw 54.8 (sense leg 0.69 uA of it)
*   ss: iref_ua 10.44, start_ratio 1.000; ff: iref_ua 10.15, start_ratio 1.000
* Without MS3 the same ramps leave the core off (about 1e-11 A): the start-up is what starts it.
.subckt bias IREF_CP IREF_VCO VDD VSS
* --- core, 10 uA a leg ---
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ unit diode: the same device as the line diodes, so the core mirrors at the lines' level
XMN2 BP NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
+ $ K = 4 units: half of MN1's overdrive falls on RS (1 - 1/sqrt K = 0.5)
XRS NS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=17.1
+ $ about 8.1 kOhm (24.8 squares plus head) sets 10 uA at tt; w=0.69 keeps it short yet well matched
XMP1 NG BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ mirror output into MN1; w=8 keeps VSG near 1.3 V so MN2 keeps 0.5 V of drain; l=2 for output resistance
XMP2 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ mirror diode, the gate line BP; same size as MP1 for a 1:1 ratio
* --- output legs: 10 uA into each block's own line diode ---
XMP3 IREF_CP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ copy of MP1: its drain sits at the same VGS as MP1's (line = NG), so the copy is exact
XMNO IREF_CP IREF_CP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ the unit diode of the contract: the pump's w=4 l=2 units mirror 10 uA
XMP4 IREF_VCO BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ copy of MP1 for the ring's line
XMNV IREF_VCO IREF_VCO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ the unit diode of the contract: the ring's w=4 l=2 units mirror 10 uA
* --- start-up ---
XMS1A SU VSS SUM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ weak pull-up, two l=8 in series (l=20 hits a model bin that fails at ss): under 1 uA,
XMS1B SUM VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ the only static cost of the start-up
XMS2 SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ senses the running core: a quarter unit, about 2.5 uA at NG, beats MS1 by several times
XMS3 BP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ kicks BP low while SU is high; small, so its kick is tens of uA and it is off once running
* --- wire loads: 2 fF a node until the block is drawn ---
* wire load
CwlNG NG VSS 2f $ wire load
* wire load
CwlBP BP VSS 2f $ wire load
* wire load
CwlNS NS VSS 2f $ wire load
* wire load
CwlSU SU VSS 2f $ wire load
* wire load
CwlSUM SUM VSS 2f $ wire load
* wire load
CwlIR IREF_CP VSS 2f $ wire load
* wire load
CwlIV IREF_VCO VSS 2f $ wire load
.ends bias
