* plumsa bias
.subckt bias IREF_CP IREF_VCO VDD VSS
* beta multiplier core: MN1 and MN2 share NG, the pfets MP1 and MP2 force equal legs
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ unit diode, the same device as the line diodes
XMN2 BP NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
+ $ K = 4 units: half of MN1's overdrive falls on RS
XRS NS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=17.1
+ $ about 8.1 kOhm sets 10 uA at tt
XMP1 NG BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ w=8 keeps VSG near 1.3 V so MN2 keeps 0.5 V of drain
XMP2 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* line legs: each block's own line diode at 10 uA a unit
XMP3 IREF_CP BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
+ $ four copies of MP1 at MP1's drain voltage: 40 uA, so the pump's large units settle in time
XMNO IREF_CP IREF_CP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
+ $ four unit diodes at 40 uA: a unit's gate voltage with four times its gm
XMP4 IREF_VCO BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNV IREF_VCO IREF_VCO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up: SU high pulls BP low until NG runs
XMS1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ pull-up of about 3 uA: lifts SU within a few ns of the supply
XMS2 SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ drive of two units on a quarter of their gate: outruns MS1 well below NG's operating point
XMS3 BP SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ kick of about 50 uA: the core runs within about 15 ns
* pump line boost: LU high lifts IREF_CP through MS6 until the line runs
XMS4 LU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
+ $ pull-up of about 3 uA, as MS1
XMS5 LU IREF_CP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ as MS2: LU falls while IREF_CP is still well below its operating point
XMS6 VDD LU IREF_CP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ follower: tens of uA into the pump's 25 unit gates, off (VGS < 0) once LU is low
* wire load
CwlNG NG VSS 2f $ wire load
* wire load
CwlBP BP VSS 2f $ wire load
* wire load
CwlNS NS VSS 2f $ wire load
* wire load
CwlSU SU VSS 2f $ wire load
* wire load
CwlLU LU VSS 2f $ wire load
* wire load
CwlIR IREF_CP VSS 2f $ wire load
* wire load
CwlIV IREF_VCO VSS 2f $ wire load
.ends bias
