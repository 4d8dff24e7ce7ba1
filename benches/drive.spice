* plumsa bench drivers
* Control lines from the logic reach the analog blocks through the kit's standard cells, as they
* will in silicon; the reference reaches the chip from the crystal oscillator's output buffer.
* Decks take the kit cells named here from the PDK at run time (spice.drivers()).
.subckt ctl_drv A X VDD VSS
xb A VSS VSS VDD VDD X sky130_fd_sc_hd__buf_2
.ends ctl_drv

.subckt ref_drv A X VDD VSS
xb A VSS VSS VDD VDD X sky130_fd_sc_hd__clkbuf_4
.ends ref_drv
