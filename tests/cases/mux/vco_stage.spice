* ring with an output stage, for the mux bench's replay tests
.subckt other A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt vco VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IREF CKV VDD VSS
XI1 n1 n3 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15
XI3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
XQP r2 r1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15
+ ad=0.783 as=0.783 $ joined from a continuation
XOP CKV r2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 $ output
XON VSS r2 CKV VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16
* wire load
Cwl CKV VSS 3f
Cwr r2 VSS 2f
.ends vco
