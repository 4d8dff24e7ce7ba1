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
