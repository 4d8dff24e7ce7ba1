* plumsa charge pump
.subckt cp UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 IREF VCTRL VZ VHI VLO VDD VSS
* --- bias: VBPC (pbs_d) from one IREF unit through a pfet cascode replica over a triode pfet; a copy of
*     that triode pfet, saturated, feeds the VBNC leg (nfet cascode replica over a triode nfet) ---
XMNC pbs_d IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
+ $ four IREF units: 40 uA out of the pfet cascode-bias leg, four times the drive of its gate lines
XMPBC pbs_d pbs_d pbs VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4
+ $ replica of one pfet cascode unit at its current: gate line VBPC
XMPBS pbs pbs_d VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=4 mult=4
+ $ triode device: source-unit Vsd (0.28 V at tt) under the cascode
XMPB1 vbnc pbs_d VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=4 mult=4
+ $ same device as MPBS, saturated: about 40 uA into the VBNC leg (replaces a separate IREF-fed pfet mirror leg)
XMNBC vbnc vbnc nbs VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
+ $ replica of one nfet cascode unit at its current: its Vgs
XMNBS nbs vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4 mult=4
+ $ triode device: adds the source-unit Vds (0.28 V at tt) to the cascode gate
* --- reference leg (wide-swing cascode): eight down units set 80 uA; PB is the up sources' gate line ---
XMNR nr IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=4 ad=2.001 as=2.001 pd=14.38 ps=14.38 m=8 mult=8
+ $ eight down units, same Vds as the down units (same cascode): 80 uA, so PB settles within the bias wait
XMNRC PB vbnc nr VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
+ $ eight nfet cascode units: their source sets the units' Vds
XMPRC PB pbs_d pr VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 mult=8
+ $ eight pfet cascode units, gate VBPC
XMPR pr PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=8 mult=8
+ $ eight up units; gate on the cascode's drain (wide-swing), so its Vsd equals the up units'
* --- up sources: 1 unit always on plus 1, 2, 4, 8 switched on their cascode gates: (code + 1) x 10 uA into PU ---
XMPOA psA PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
+ $ 1 up unit, mirror of MPR (always on: code 0 gives 10 uA); l=3 at 9 times the old area, for matching
XMPOCA PU pbs_d psA VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ 1 pfet cascode unit: wide, l=0.5, Vdsat about 0.1 V
XMPO0 ps0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
+ $ 1 pfet unit(s), mirror of MPR (m=1: one evaluation)
XMPOC0 PU pcg0 ps0 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ 1 pfet cascode unit(s); gate pcg0 = VBPC when ICP0 = 1, VDD (off) when 0
XTP0 pcg0 ICP0 pbs_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ passes VBPC (about 0.8 V) to the group's cascode gates; an nfet passes it, no inverter needed
XMPOFF0 pcg0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ holds the group's pfet cascodes off while ICP = 0
XMPO1 ps1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=2 mult=2
+ $ 2 pfet unit(s), mirror of MPR (m=2: one evaluation)
XMPOC1 PU pcg1 ps1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2
+ $ 2 pfet cascode unit(s); gate pcg1 = VBPC when ICP1 = 1, VDD (off) when 0
XTP1 pcg1 ICP1 pbs_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ passes VBPC (about 0.8 V) to the group's cascode gates; an nfet passes it, no inverter needed
XMPOFF1 pcg1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ holds the group's pfet cascodes off while ICP = 0
XMPO2 ps2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=4 mult=4
+ $ 4 pfet unit(s), mirror of MPR (m=4: one evaluation)
XMPOC2 PU pcg2 ps2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4
+ $ 4 pfet cascode unit(s); gate pcg2 = VBPC when ICP2 = 1, VDD (off) when 0
XTP2 pcg2 ICP2 pbs_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ passes VBPC (about 0.8 V) to the group's cascode gates; an nfet passes it, no inverter needed
XMPOFF2 pcg2 ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ holds the group's pfet cascodes off while ICP = 0
XMPO3 ps3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=8 mult=8
+ $ 8 pfet unit(s), mirror of MPR (m=8: one evaluation)
XMPOC3 PU pcg3 ps3 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 mult=8
+ $ 8 pfet cascode unit(s); gate pcg3 = VBPC when ICP3 = 1, VDD (off) when 0
XTP3 pcg3 ICP3 pbs_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ passes VBPC (about 0.8 V) to the group's cascode gates; an nfet passes it, no inverter needed
XMPOFF3 pcg3 ICP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ holds the group's pfet cascodes off while ICP = 0
* --- down sinks: the same grouping, each group switched by a series nfet between unit and cascode ---
XMNOA nsA IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=4 ad=2.001 as=2.001 pd=14.38 ps=14.38
+ $ 1 down unit, always on; w=6.9 l=4 carries 10 uA off the w=4 l=2 line at 3.4 times its area, for matching
XMNOCA ND vbnc nsA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1 nfet cascode unit
XMNO0 ns0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=4 ad=2.001 as=2.001 pd=14.38 ps=14.38
+ $ 1 down unit(s)
XMNS0 nc0 ICP0 ns0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ series code switch, gate ICP: about 3 mV at 10 uA a unit, so the unit's Vds moves 1%
XMNOC0 ND vbnc nc0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 1 nfet cascode unit(s)
XMNO1 ns1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=4 ad=2.001 as=2.001 pd=14.38 ps=14.38 m=2 mult=2
+ $ 2 down unit(s)
XMNS1 nc1 ICP1 ns1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
+ $ series code switch, gate ICP: about 3 mV at 10 uA a unit, so the unit's Vds moves 1%
XMNOC1 ND vbnc nc1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
+ $ 2 nfet cascode unit(s)
XMNO2 ns2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=4 ad=2.001 as=2.001 pd=14.38 ps=14.38 m=4 mult=4
+ $ 4 down unit(s)
XMNS2 nc2 ICP2 ns2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
+ $ series code switch, gate ICP: about 3 mV at 10 uA a unit, so the unit's Vds moves 1%
XMNOC2 ND vbnc nc2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
+ $ 4 nfet cascode unit(s)
XMNO3 ns3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=4 ad=2.001 as=2.001 pd=14.38 ps=14.38 m=8 mult=8
+ $ 8 down unit(s)
XMNS3 nc3 ICP3 ns3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
+ $ series code switch, gate ICP: about 3 mV at 10 uA a unit, so the unit's Vds moves 1%
XMNOC3 ND vbnc nc3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
+ $ 8 nfet cascode unit(s)
* --- steering: UP/UPB and DN/DNB switch PU and ND between SX and DUMP; FRZ opens SX from VCTRL ---
XIFZN frzb FRZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ FRZ inverter, static
XIFZP frzb FRZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ $ pull-up of the same inverter, 2x
XMSU sx UPB PU VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ up switch to SX, on while UPB is low; 160 uA at about 25 mV; gate load equal to MSUD's on UP
XMSD sx DN ND VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ down switch from SX, on while DN is high; w=16 (not 8): at VCTRL = 0.4 V at ss the cascodes keep their Vds
XMFN sx frzb VCTRL VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
+ $ freeze gate SX-VCTRL, nfet half (on while FRZ = 0); w=48: about 6 mV at 160 uA and VCTRL = 0.4 V, ss
XMFP sx FRZ VCTRL VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
+ $ pfet half of the same gate: carries the current at the top of the window
XMSUD DUMP UP PU VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ up dump switch, on while UP is low; same as MSU so PU does not move
XMFUD DUMP frzb PU VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ sends the up current to DUMP while frozen (MSUD may be off then)
XMSDD DUMP DNB ND VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ down dump switch, on while DNB is high; same as MSD so ND does not move and DN, DNB see equal loads
XMFDD DUMP FRZ ND VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ sends the down current to DUMP while frozen
* --- dump follower: DUMP = VCTRL over the control window; an nfet and a pfet input pair, each pair's currents
*     summed into two diodes that drive a push-pull output at 10 times their current ---
XMAT at IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ nfet pair tail: 1 IREF unit
XMA1 a1 VCTRL at VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2 a2 DUMP at VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAT2 bt PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ pfet pair tail: about 10 uA off PB
XMA5 b5 VCTRL bt VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMA6 b6 DUMP bt VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pull-up diode a1 carries I(MA1) + I(MA6), pull-down diode b5 carries I(MA5) + I(MA2)
XMA3 a1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 a2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA7 b5 b5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA8 b6 b6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 a1 b6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ copies I(MA6) into the pull-up diode
XMC2 b5 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ copies I(MA2) into the pull-down diode
* push-pull output
XMOP DUMP a1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
+ $ 10 x the pull-up diode: 100 uA at rest mid-window, up to 200 uA
XMON DUMP b5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
+ $ 10 x the pull-down diode
XCDMP DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
+ $ dump reservoir, 4 pF: the follower's dominant pole; a 2 ns, 100 uA pulse moves DUMP 50 mV
* --- preset: string VDD - MPRT - RP1 - RP2 - tap - RP3 - MPRB - VSS; the tap is VDD/2, or 0.722 VDD with RP1 shorted ---
* the string is enabled after the gates close and disabled after they open, so a change of PRE0 never glitches C1
XIP0N pre0b PRE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP0P pre0b PRE0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP2N pre0d pre0b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2P pre0d pre0b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP3N pre0e pre0d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3P pre0e pre0d VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP1N pre1b PRE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1P pre1b PRE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPRT rt pre0e VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58
+ $ string enable at the top, about 10 Ohm; the string floats while PRE0 = 0
XRP1 rt tapj VSS sky130_fd_pr__res_high_po w=2.85 l=2.23
+ $ top part, shorted by MPRS for the high tap
XRP2 tapj tapx VSS sky130_fd_pr__res_high_po w=5.73 l=1.35
+ $ RP2 : RP3 with the switches sets 0.722 VDD while RP1 is shorted
XRP3 tapx rb VSS sky130_fd_pr__res_high_po w=2.85 l=3.53
+ $ 0.56 kOhm with MPRB: tap source resistance 280 Ohm, so C1 settles in about 100 ns
XMPRB rb pre0d VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
+ $ string enable at the bottom, about 15 Ohm
XMPRS tapj pre1b rt VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
+ $ shorts RP1 while PRE1 = 1; PRE1 alone does nothing with the string off
* preset gates to VCTRL and to C1 (VZ)
XMPRP VCTRL pre0b tapx VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
+ $ both halves needed at mid-supply
XMPRN tapx PRE0 VCTRL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPZP VZ pre0b tapx VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
+ $ drives C1 directly, so the filter's R x C1 does not set the preset time
XMPZN tapx PRE0 VZ VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* tap held at DUMP while released, so the open gates to VCTRL and C1 see no drain voltage in lock
XMPTN tapx pre0e DUMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ closes with the string's top switch opening; DUMP carries the string's leakage
XMPTP tapx pre0d DUMP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- flags: thresholds from a 180 kOhm string 11:14:11 (mid +- 0.35 V at 1.8 V), 10 uA ---
XRT1 VDD vth VSS sky130_fd_pr__res_high_po w=0.35 l=54.24
+ $ 11/36 of the string
XRT2 vth vtl VSS sky130_fd_pr__res_high_po w=0.35 l=69.29
+ $ 14/36 of the string
XRT3 vtl VSS VSS sky130_fd_pr__res_high_po w=0.35 l=54.24
+ $ 11/36 of the string
* VHI: nfet-input stage (VCTRL on the output side), pfet common-source stage on a unit load
XMH0 ht IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ tail, one IREF unit (10 uA)
XMH1 ho VCTRL ht VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ pair, VCTRL input on the output side: VCTRL above vth pulls ho low
XMH2 ha vth ht VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ pair, threshold input on the diode side
XMH3 ha ha VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ mirror load, diode
XMH4 ho ha VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ mirror load, output
XMH5 VHI ho VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ common-source stage: on (VHI high) while ho is low, i.e. VCTRL above vth
XMH6 VHI IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ its load: one IREF unit (10 uA); VHI swings rail to rail, no inverter needed
* VLO: pfet-input stage (threshold on the output side), nfet common-source stage on a unit load
XML0 lt PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ tail, one pfet unit (10 uA)
XML1 la VCTRL lt VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ pair, VCTRL input on the diode side
XML2 lo vtl lt VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ pair, threshold input on the output side: VCTRL below vtl pulls lo low
XML3 la la VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ mirror load, diode
XML4 lo la VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ mirror load, output
XML5 VLO lo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ common-source stage: off (VLO high) while lo is low, i.e. VCTRL below vtl
XML6 VLO PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ its load: one pfet unit (10 uA); VLO swings rail to rail
* --- wire loads: 2 fF a node until the block is drawn ---
* wire load
CwlPU PU VSS 2f $ wire load
* wire load
CwlND ND VSS 2f $ wire load
* wire load
CwlDUMP DUMP VSS 2f $ wire load
* wire load
Cwla1 a1 VSS 2f $ wire load
* wire load
Cwla2 a2 VSS 2f $ wire load
* wire load
Cwlb5 b5 VSS 2f $ wire load
* wire load
Cwlb6 b6 VSS 2f $ wire load
* wire load
Cwlfrzb frzb VSS 2f $ wire load
* wire load
Cwlsx sx VSS 2f $ wire load
.ends cp
