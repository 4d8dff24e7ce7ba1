* plumsa loop filter
.subckt lf VCTRL VZ VSS
* zero: R in series with C1
XR VCTRL VZ VSS sky130_fd_pr__res_high_po w=1.41 l=24.81
+ $ 6.0 kOhm at tt; w=1.41 for matching and noise
XC1 VZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
+ $ 33 cells of 30 x 30 um, 60 pF; VSS on the bottom plate
* ripple pole
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 m=2
+ $ 2.99 pF, C1/20
.ends lf
