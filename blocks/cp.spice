* plumsa cp: cascoded current-steered charge pump with replica (dump) amplifier, preset and flags.
*
* Ports: UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 IREF VCTRL VHI VLO VDD VSS (doc/interfaces.md).
* Icp = (code + 1) x 10 uA nominal, code = ICP3..ICP0: one always-on unit plus groups of 1, 2, 4, 8 units.
* The down sinks are IREF units (nfet_01v8 w=4 l=2 on VSS) under nfet cascodes; the up sources are pfet
* units under pfet cascodes, mirrored from a wide-swing reference leg that two IREF units pull through
* the same nfet cascode, so every source and sink unit sits at the same Vds (about 0.28 V) as its
* reference: up and down match over the control window. A code group is switched on its cascode
* gate (bias line or rail), which leaves the IREF line's load constant.
* Both currents stay on. UP/UPB (DN/DNB) steer them to VCTRL or to DUMP; FRZ = 1 forces both to DUMP.
* DUMP is held at VCTRL by a unity-gain follower (an nfet-input and a pfet-input five-transistor stage
* with a shared output, so one of them works at either end of 0.4 V to VDD - 0.4 V) and a 4 pF MIM
* reservoir for the few-ns error pulses the follower's 40 uA tails cannot follow.
* PRE0 = 1 switches on a 3.6 kOhm res_high_po string (5:4:9) and ties VCTRL to its VDD/2 tap, or with
* PRE1 = 1 to its 0.722 VDD tap (mid + 0.4 V at 1.8 V); about 0.5 mA only while PRE0 = 1.
* VHI/VLO: a 180 kOhm string sets 0.694 and 0.306 VDD (mid +- 0.35 V at 1.8 V); an nfet-input and a
* pfet-input comparator, each with a common-source gain stage and an inverter, give full-swing flags.
*
* First-cut figures (benches/pump.py, IREF as noted):
* Icp at VCTRL = VDD/2: 9.49 uA (code 0) to 151.8 uA (code 15) at tt, bias block giving 10.0 uA
*   (each unit runs at Vds 0.28 V, 5% below the IREF diode's 10 uA); ss 10.06 to 160.9 uA, ff 9.49 to 151.8
* up/down mismatch, largest over 0.4 V to VDD - 0.4 V and every code: 0.25% tt, 0.75% ss, 0.22% ff
* supply power, code 9, detector running in phase: 0.413 mW tt (0.413 ss, 0.441 ff)
* FRZ: VCTRL moves 0.0005 mV in 500 ns of 2 ns UP pulses at code 15 (218 mV in 200 ns unfrozen) at tt
* PRE: 0.905 V (mid + 5 mV) and 1.303 V (mid + 0.4 V + 3 mV) at tt; ss 0.866 V (+10 mV) and 1.241 V (-14 mV), ff 0.943 V (-2 mV) and 1.365 V (+20 mV);
*   the filter's C1 node settles within 10 mV 1926 ns after PRE0 from 0 V at tt (2371 ss, 1432 ff):
*   bounded by the filter's own R x C1 = 360 ns, not by this driver (about 1 kOhm)
* VHI at 1.245 V, VLO at 0.547 V at tt (targets 1.25, 0.55); ss 1.183/0.520 (targets 1.205/0.505),
*   ff 1.308/0.576 (targets 1.295/0.595)
* Known limit: with UP (or DN) held on for long (acquisition), DUMP runs near a rail (DC at code 9:
*   0.05 to 0.14 V): the follower gives 40 uA against Icp up to 160 uA; the 4 pF reservoir covers pulses
*   of a few ns only. The charge error on returning from a long pulse is not measured yet.
*   signoff sim signoff/pll.toml pump --corner tt   (ss and ff: the same with --corner ss / ff)
.subckt cp UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 IREF VCTRL VHI VLO VDD VSS
* --- bias: PA (plain pfet mirror of one IREF unit) feeds the cascode-bias legs ---
XMNA pa IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ IREF unit: 10 uA into the PA diode
XMPA pa pa VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ pfet unit diode (w=10 l=1 carries 10 uA near Vdsat 0.2 V)
XMPB1 vbnc pa VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ copy of PA: about 10 uA into the nfet cascode-bias leg
XMNBC vbnc vbnc nbs VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ replica of one nfet cascode unit at its current: its Vgs
XMNBS nbs vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
+ $ triode device: adds the source-unit Vds (0.28 V at tt) to the cascode gate
XMNC pbs_d IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ IREF unit: 10 uA out of the pfet cascode-bias leg
XMPBC pbs_d pbs_d pbs VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ replica of one pfet cascode unit at its current: gate line VBPC
XMPBS pbs pbs_d VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
+ $ triode device: source-unit Vsd (0.28 V at tt) under the cascode
* pbs_d is VBPC, the pfet cascode gate line
* --- reference leg (wide-swing cascode): two nfet units set 20 uA; PB is the up sources' gate line ---
XMNR nr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
+ $ two IREF units, same Vds as the down units (same cascode): 20 uA
XMNRC PB vbnc nr VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
+ $ two nfet cascode units: their source sets the units' Vds
XMPRC PB pbs_d pr VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
+ $ two pfet cascode units, gate VBPC
XMPR pr PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
+ $ two pfet units; gate on the cascode's drain (wide-swing), so its Vsd equals the up units'
* --- code: ICPi switches the cascode gates of group i (2^i units) between the bias line and off ---
XIC0N icb0 ICP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ static code bit, minimum inverter
XIC0P icb0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pull-up of the same inverter, about 2x for equal edges
XTN0N vbnc ICP0 ncg0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ passes VBNC to the group's nfet cascodes (no current: gate line)
XTN0P vbnc icb0 ncg0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pfet half of the same gate
XMNOFF0 ncg0 icb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ holds the group's nfet cascodes off
XTP0N pbs_d ICP0 pcg0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ passes VBPC to the group's pfet cascodes
XTP0P pbs_d icb0 pcg0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pfet half of the same gate
XMPOFF0 pcg0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ holds the group's pfet cascodes off
XIC1N icb1 ICP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ static code bit, minimum inverter
XIC1P icb1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pull-up of the same inverter, about 2x for equal edges
XTN1N vbnc ICP1 ncg1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ passes VBNC to the group's nfet cascodes (no current: gate line)
XTN1P vbnc icb1 ncg1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pfet half of the same gate
XMNOFF1 ncg1 icb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ holds the group's nfet cascodes off
XTP1N pbs_d ICP1 pcg1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ passes VBPC to the group's pfet cascodes
XTP1P pbs_d icb1 pcg1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pfet half of the same gate
XMPOFF1 pcg1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ holds the group's pfet cascodes off
XIC2N icb2 ICP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ static code bit, minimum inverter
XIC2P icb2 ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pull-up of the same inverter, about 2x for equal edges
XTN2N vbnc ICP2 ncg2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ passes VBNC to the group's nfet cascodes (no current: gate line)
XTN2P vbnc icb2 ncg2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pfet half of the same gate
XMNOFF2 ncg2 icb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ holds the group's nfet cascodes off
XTP2N pbs_d ICP2 pcg2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ passes VBPC to the group's pfet cascodes
XTP2P pbs_d icb2 pcg2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pfet half of the same gate
XMPOFF2 pcg2 ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ holds the group's pfet cascodes off
XIC3N icb3 ICP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ static code bit, minimum inverter
XIC3P icb3 ICP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pull-up of the same inverter, about 2x for equal edges
XTN3N vbnc ICP3 ncg3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ passes VBNC to the group's nfet cascodes (no current: gate line)
XTN3P vbnc icb3 ncg3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pfet half of the same gate
XMNOFF3 ncg3 icb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ holds the group's nfet cascodes off
XTP3N pbs_d ICP3 pcg3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ passes VBPC to the group's pfet cascodes
XTP3P pbs_d icb3 pcg3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pfet half of the same gate
XMPOFF3 pcg3 ICP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ holds the group's pfet cascodes off
* --- up sources: 1 unit always on plus 1, 2, 4, 8 switched: (code + 1) x 10 uA into PU ---
XMPOA psA PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1 pfet unit(s), mirror of MPR
XMPOCA PU pbs_d psA VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ 1 pfet cascode unit(s): wide, l=0.5, Vdsat about 0.1 V
XMPO0 ps0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1 pfet unit(s), mirror of MPR
XMPOC0 PU pcg0 ps0 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ 1 pfet cascode unit(s): wide, l=0.5, Vdsat about 0.1 V
XMPO1 ps1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
+ $ 2 pfet unit(s), mirror of MPR
XMPOC1 PU pcg1 ps1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
+ $ 2 pfet cascode unit(s): wide, l=0.5, Vdsat about 0.1 V
XMPO2 ps2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
+ $ 4 pfet unit(s), mirror of MPR
XMPOC2 PU pcg2 ps2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4
+ $ 4 pfet cascode unit(s): wide, l=0.5, Vdsat about 0.1 V
XMPO3 ps3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
+ $ 8 pfet unit(s), mirror of MPR
XMPOC3 PU pcg3 ps3 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8
+ $ 8 pfet cascode unit(s): wide, l=0.5, Vdsat about 0.1 V
* --- down sinks: the same grouping on the nfet side ---
XMNOA nsA IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ 1 IREF unit(s) (contract: w=4 l=2 on VSS is 10 uA)
XMNOCA ND vbnc nsA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1 nfet cascode unit(s)
XMNO0 ns0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ 1 IREF unit(s) (contract: w=4 l=2 on VSS is 10 uA)
XMNOC0 ND ncg0 ns0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1 nfet cascode unit(s)
XMNO1 ns1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
+ $ 2 IREF unit(s) (contract: w=4 l=2 on VSS is 10 uA)
XMNOC1 ND ncg1 ns1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
+ $ 2 nfet cascode unit(s)
XMNO2 ns2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
+ $ 4 IREF unit(s) (contract: w=4 l=2 on VSS is 10 uA)
XMNOC2 ND ncg2 ns2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
+ $ 4 nfet cascode unit(s)
XMNO3 ns3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
+ $ 8 IREF unit(s) (contract: w=4 l=2 on VSS is 10 uA)
XMNOC3 ND ncg3 ns3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
+ $ 8 nfet cascode unit(s)
* --- steering: FRZ forces both currents to the dump; the gates re-time UP/UPB and DN/DNB locally ---
XIFZN frzb FRZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ static
XIFZP frzb FRZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pull-up of the same inverter, about 2x for equal edges
XGUN0 upbi UP GU_s0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ up switch gate: low while UP and not frozen; 2.5 um of gate on UP, as the NOR puts on UPB
XGUN1 GU_s0 frzb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ series pull-down
XGUP0 upbi UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ parallel pull-up
XGUP1 upbi frzb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ parallel pull-up
XGUDP0 GUD_s0 UPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ up dump switch gate: high (off) while UP and not frozen
XGUDP1 upi FRZ GUD_s0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ series pull-up
XGUDN0 upi UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ parallel pull-down
XGUDN1 upi FRZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ parallel pull-down
XGDP0 GD_s0 DNB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ down switch gate: high while DN and not frozen
XGDP1 dni FRZ GD_s0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ series pull-up
XGDN0 dni DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ parallel pull-down
XGDN1 dni FRZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ parallel pull-down
XGDDN0 dnbi DN GDD_s0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ down dump switch gate: low (off) while DN and not frozen; load on DN equal to DNB's
XGDDN1 GDD_s0 frzb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ series pull-down
XGDDP0 dnbi DN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ parallel pull-up
XGDDP1 dnbi frzb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ $ parallel pull-up
XMSU VCTRL upbi PU VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ up switch: 160 uA at about 25 mV drop
XMSUD DUMP upi PU VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ up dump switch, same as MSU so PU does not move
XMSD VCTRL dni ND VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ down switch: 160 uA at about 15 mV drop
XMSDD DUMP dnbi ND VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ down dump switch, same as MSD
* --- replica amplifier: unity-gain follower DUMP = VCTRL over 0.4 V to VDD - 0.4 V; an nfet-input and a pfet-input
*     five-transistor stage share the output, so one of them works at either end of the window ---
XMAT at IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
+ $ tail: 4 IREF units
XMA1 aa VCTRL at VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ nfet pair, + input on VCTRL
XMA2 DUMP DUMP at VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ nfet pair, - input on the output (follower)
XMA3 aa aa VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
+ $ pfet mirror load, diode side
XMA4 DUMP aa VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
+ $ pfet mirror load, output side
XMAT2 bt PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
+ $ tail: 4 pfet units off PB
XMA5 ba VCTRL bt VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ pfet pair, + input on VCTRL
XMA6 DUMP DUMP bt VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ pfet pair, - input on the output
XMA7 ba ba VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
+ $ nfet mirror load, diode side
XMA8 DUMP ba VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
+ $ nfet mirror load, output side
XCDMP DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
+ $ dump reservoir, 4 pF: a 2 ns, 100 uA pulse moves DUMP 50 mV; the amplifier restores it
* --- preset: a resistor string switched on by PRE0; 5:4:9 gives 0.722 VDD (mid + 0.4 V at 1.8 V) and VDD/2 ---
XIP0N pre0b PRE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ static
XIP0P pre0b PRE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pull-up of the same inverter, about 2x for equal edges
XIP1N pre1b PRE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ static
XIP1P pre1b PRE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pull-up of the same inverter, about 2x for equal edges
XGPAN0 selab PRE0 GPA_s0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ select the mid + 0.4 V tap
XGPAN1 GPA_s0 PRE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ series pull-down
XGPAP0 selab PRE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ parallel pull-up
XGPAP1 selab PRE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ parallel pull-up
XIPAN sela selab VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ static
XIPAP sela selab VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pull-up of the same inverter, about 2x for equal edges
XGPBN0 selbb PRE0 GPB_s0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ select the mid tap
XGPBN1 GPB_s0 pre1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ series pull-down
XGPBP0 selbb PRE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ parallel pull-up
XGPBP1 selbb pre1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ parallel pull-up
XIPBN selb selbb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ static
XIPBP selb selbb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pull-up of the same inverter, about 2x for equal edges
XMPRT rt pre0b VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.6 ps=240.6
+ $ string enable at the top: about 30 Ohm, as MPRB (RP1, RP3 are 30 Ohm short for them)
XRP1 rt tapa VSS sky130_fd_pr__res_high_po w=1.41 l=3.005
+ $ upper part (5/18 of 3.6 kOhm, less the top switch: 970 Ohm); w=1.41 for low resistance
XRP2 tapa tapb VSS sky130_fd_pr__res_high_po w=1.41 l=2.263
+ $ middle part (4/18: 800 Ohm)
XRP3 tapb rb VSS sky130_fd_pr__res_high_po w=1.41 l=6.479
+ $ lower part (9/18, less the bottom switch: 1770 Ohm)
XMPRB rb PRE0 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ string enable at the bottom: about 30 Ohm
XTPAN tapa sela VCTRL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ ties VCTRL to mid + 0.4 V: about 60 Ohm next to the string's 720
XTPAP tapa selab VCTRL VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
+ $ pfet half of the same gate
XTPBN tapb selb VCTRL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ ties VCTRL to mid: about 60 Ohm next to the string's 900
XTPBP tapb selbb VCTRL VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
+ $ pfet half of the same gate
* --- flags: thresholds from a 180 kOhm string 11:14:11 (mid +- 0.35 V at 1.8 V), 10 uA ---
XRT1 VDD vth VSS sky130_fd_pr__res_high_po w=0.35 l=54.24
+ $ 11/36 of the string
XRT2 vth vtl VSS sky130_fd_pr__res_high_po w=0.35 l=69.29
+ $ 14/36 of the string
XRT3 vtl VSS VSS sky130_fd_pr__res_high_po w=0.35 l=54.24
+ $ 11/36 of the string
* VHI: nfet-input stage (VCTRL against vth), pfet common-source gain stage, inverter
XMH0 ht IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ tail, one IREF unit (10 uA)
XMH1 ha VCTRL ht VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ pair, + input
XMH2 ho vth ht VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ pair, - input (threshold)
XMH3 ha ha VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ mirror load, diode
XMH4 ho ha VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ mirror load, output
XMH5 hs ho VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ gain stage: on (hs high) while VCTRL is below vth
XMH6 hs IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ its load: one IREF unit
XIHN VHI hs VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ full-swing VHI
XIHP VHI hs VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+ $ pull-up of the same inverter, about 2x for equal edges
* VLO: pfet-input stage (vtl against VCTRL), nfet common-source gain stage, inverter
XML0 lt PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ tail, one pfet unit (10 uA)
XML1 la vtl lt VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ pair, + input (threshold)
XML2 lo VCTRL lt VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ pair, - input
XML3 la la VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ mirror load, diode
XML4 lo la VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ mirror load, output
XML5 ls lo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ gain stage: on (ls low) while VCTRL is below vtl
XML6 ls PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ its load: one pfet unit
XILN VLO ls VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ full-swing VLO
XILP VLO ls VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
+ $ pull-up of the same inverter, about 2x for equal edges
* --- wire loads: 2 fF a node until the block is drawn ---
* wire load
Cwlupbi upbi VSS 2f $ wire load
* wire load
Cwlupi upi VSS 2f $ wire load
* wire load
Cwldni dni VSS 2f $ wire load
* wire load
Cwldnbi dnbi VSS 2f $ wire load
* wire load
CwlPU PU VSS 2f $ wire load
* wire load
CwlND ND VSS 2f $ wire load
* wire load
CwlDUMP DUMP VSS 2f $ wire load
* wire load
Cwlfrzb frzb VSS 2f $ wire load
.ends cp
