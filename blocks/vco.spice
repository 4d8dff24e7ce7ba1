* plumsa ring oscillator
.subckt vco VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IREF CKV VDD VSS
* --- ring: stage k is PSk (top starver), PIk/NIk (switching inverter), NSk (bottom starver) ---
XPS1 sp1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
+ $ top starver: 0.42 of PD's width, about half the bottom starver's current
XPI1 n1 n3 sp1 VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
+ $ switch: 2.5x the nfet (mobility); as small as lets the starver, not the switch, set the current
XNI1 n1 n3 sn1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ $ switch: sets the node capacitance (41 fF with its pfet) and so the power, about 2 mW at 1 GHz
XNS1 sn1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ bottom starver: l=0.15 keeps the low bands running; twice the top's current, so it sits in triode
+ $ at the balance point and the ring starts there
XPS2 sp2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
+ $ top starver, as PS1
XPI2 n2 n1 sp2 VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
+ $ switch, as PI1
XNI2 n2 n1 sn2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ $ switch, as NI1
XNS2 sn2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ bottom starver, as NS1
XPS3 sp3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
+ $ top starver, as PS1
XPI3 n3 n2 sp3 VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
+ $ switch, as PI1
XNI3 n3 n2 sn3 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ $ switch, as NI1
XNS3 sn3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ bottom starver, as NS1
* --- starver bias: the sum current I flows in PD; PB and NB are the starvers' gate lines ---
XPD PB PB pd VDD sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6
+ $ diode of the top mirror: 2.4x a starver, so a starver carries about 0.42 I before expansion
XRD VDD pd VDD sky130_fd_pr__res_high_po w=5.73 l=3.25
+ $ about 240 Ohm of degeneration: expands the current at the top bands (I R up to about 0.2 V)
XPM NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
+ $ as wide as a top starver: the bottom starvers then carry about twice the top's current
XND NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ bottom diode: l=0.3 for the flicker all three starvers copy
* --- IREF re-mirror into the DAC's line ---
XMI IREFP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
+ $ two IREF units: 20 uA, and IREF carries 2 gates instead of 68
XPI IREFP IREFP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
+ $ pfet diode, 10 uA a unit as in the bias block
XPO IREFD IREFP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8
+ $ 8 pfet units: 80 uA into the DAC's line
XNO dref IREFD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
+ $ 8-unit diode: 8 times the drive of a unit diode on the DAC's line, 10 uA a unit
XKR IREFD VCAS dref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
+ $ cascode as the units': the diode's drain sits where theirs do, so a unit copies its 10 uA
* DAC line filter
XRF IREFD IREFN VSS sky130_fd_pr__res_high_po w=0.35 l=400
+ $ about 400 kOhm: with XCF and the DAC's gates a pole near 40 kHz, far below the loop's band
XCF IREFN VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60 m=1
+ $ 7.2 pF; the bias block's and the re-mirror's noise would otherwise move the whole ring current
XSW IREFD FAST IREFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ bypass of XRF while FAST is high: the line settles in about 150 ns instead of 20 us
* bypass timer
XTP SETL IREFP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ a few hundred nA from the re-mirror: counts only once the bias runs
XCT SETL VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1
+ $ 72 fF: FAST falls 180 to 320 ns after the supply (ff to ss), before the 640 ns bias wait ends
XFP FAST SETL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN FAST SETL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode bias: four more re-mirror units into a low-voltage diode stack
XCP VCAS IREFP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
+ $ 40 uA: VCAS recovers from a steering edge's kick within 20 ns with no capacitor of its own
XCD VCAS VCAS vcf VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
+ $ a cascode's current density, so the unit drains sit where vcf does
XCL vcf VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
+ $ in triode at a quarter of a unit's W/L: vcf 65 to 135 mV above a unit's saturation voltage
* --- band DAC: units on IREFN (w=4 l=2 = 10 uA), binary, cascoded, steered into PB or VDD ---
XU0 di IREFN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6
+ $ I0, 6 units: band 0 at the low edge near 0.2 GHz at tt (0.30 GHz is the target, with margin)
XK0 PB VCAS di VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=6 m=6
+ $ cascode at the stack's top device's current density, straight into PB
XU1 d0 IREFN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
+ $ LSB, 2 units (20 uA): one band step is about a quarter of a band's span
XK1 c0 VCAS d0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XS0 PB BAND0 c0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ switch: drop under 10 mV at 20 uA
XT0 VDD BAND0B c0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ dump: takes the bit's current while it is off, so its units never leave saturation
XIP0 BAND0B BAND0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ the bit's complement, which turns its dump on
XIN0 BAND0B BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2 d1 IREFN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
+ $ bit 1, 4 units
XK2 c1 VCAS d1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
XS1 PB BAND1 c1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ switch: drop under 20 mV at 40 uA
XT1 VDD BAND1B c1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP1 BAND1B BAND1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1 BAND1B BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3 d2 IREFN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
+ $ bit 2, 8 units
XK3 c2 VCAS d2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XS2 PB BAND2 c2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ switch scaled with its bit
XT2 VDD BAND2B c2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIP2 BAND2B BAND2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 BAND2B BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4 d3 IREFN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16
+ $ bit 3, 16 units
XK4 c3 VCAS d3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16
XS3 PB BAND3 c3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ switch scaled with its bit
XT3 VDD BAND3B c3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIP3 BAND3B BAND3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN3 BAND3B BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5 d4 IREFN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=32 m=32
+ $ MSB, 32 units
XK5 c4 VCAS d4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=32 m=32
XS4 PB BAND4 c4 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
+ $ switch scaled with its bit
XT4 VDD BAND4B c4 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XIP4 BAND4B BAND4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ twice the others: its dump's gate is 32 um wide
XIN4 BAND4B BAND4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- V-to-I of VCTRL: adds Iv to I, about 0 at 0.4 V, slope set by XRV ---
XV PB VCTRL vs VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ low Vt so the slope starts inside the window; l=1 for flicker and matching
XRV vs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6.5
+ $ about 7 kOhm: Iv rises about 100 uA over the window, a band's span near 200 MHz
* --- level restorer: n3 to full-swing CKV; n1, n2 drive dummies of its first stage ---
* dummy first stage on n1
XRSP1 rsp1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
+ $ as RSP3
XRP1 dm1 n1 rsp1 VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
+ $ as RP3
XRN1 dm1 n1 rsn1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ as RN3
XRSN1 rsn1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ as RSN3
* dummy first stage on n2
XRSP2 rsp2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
+ $ as RSP3
XRP2 dm2 n2 rsp2 VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
+ $ as RP3
XRN2 dm2 n2 rsn2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ as RN3
XRSN2 rsn2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ as RSN3
* first stage, a starved copy of a ring stage
XRSP3 rsp3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
+ $ top starver at 0.5 of the ring's: a full quarter copy tracks the ring's trip point too far (CKV 56% at ss)
XRP3 r1 n3 rsp3 VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
+ $ switch: a quarter of the ring's, so the stage trips near the ring's own threshold
XRN3 r1 n3 rsn3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ switch: a quarter of the ring's
XRSN3 rsn3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ bottom starver at 0.5 of the ring's, as RSP3
* dummy second stage on dm1
XDP1 dq1 dm1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ as QP
XDN1 dq1 dm1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ as QN
* dummy second stage on dm2
XDP2 dq2 dm2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ as QP
XDN2 dq2 dm2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ as QN
* second stage and output
XQP r2 r1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ $ p:n 3 centres CKV's duty at 50% over the corners
XQN r2 r1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ second stage, nfet
XOP CKV r2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ output: drives 20 fF to 50 fF of divider and mux input; balanced p:n = 2.5
XON CKV r2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ output, nfet
.ends vco
