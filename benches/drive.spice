* plumsa bench drivers
* Control lines from the logic reach the analog blocks through the kit's standard cells, as they
* will in silicon; the reference reaches the chip from the crystal oscillator's output buffer.
* ctl_inv is the logic's own output inverter, for whole-loop decks where every device costs time
* at every step: it takes the complement of the control (an inverted bridge) on AB.
* Decks take the kit cells named here from the PDK at run time (spice.drivers()).
.subckt ctl_drv A X VDD VSS
xb A VSS VSS VDD VDD X sky130_fd_sc_hd__buf_2
.ends ctl_drv

.subckt ctl_inv AB X VDD VSS
xi AB VSS VSS VDD VDD X sky130_fd_sc_hd__inv_1
.ends ctl_inv

.subckt ref_drv A X VDD VSS
xb A VSS VSS VDD VDD X sky130_fd_sc_hd__clkbuf_4
.ends ref_drv

* CKV as the ring's level restorer gives it: an inverter, then the restorer's last two stages at their
* sizes (blocks/vco.spice), so a block on CKV sees the restorer's source impedance and edges at any frequency
.subckt ckv_drv A X VDD VSS
xp1 r1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 r1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 r2 r1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 r2 r1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 X r2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn3 X r2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ckv_drv
