* plumsa lf: second-order passive loop filter.
*
* Ports: VCTRL VSS (doc/interfaces.md). R (res_high_po, about 6 kOhm) in series with C1 (about 60 pF)
* from VCTRL to VSS, and C2 (about 3 pF, C1/20) from VCTRL to VSS; MIM caps with VSS on the bottom
* plate (c1). Zero at 1/(2 pi R C1) = 0.44 MHz, pole at about 9.3 MHz: fc about 1.8 MHz at Icp 100 uA.
* Area (drawn estimate, not laid out): C1 33 cells of 30 x 30 um at a 31.2 um pitch, 32,100 um2;
* C2 2 cells of 27.2 um, 1,600 um2; R 25 x 1.41 um with its heads and spacing, about 100 um2:
* about 33,800 um2 = 0.034 mm2 against 0.04 mm2.
*
* First-cut figures (benches/pump.py):
* used in the pump bench's freeze and preset runs (no figure of its own): preset settling above
*   follows 1/(R C1) as designed; area is the estimate above
*   signoff sim signoff/pll.toml pump --corner tt   (ss and ff: the same with --corner ss / ff)
.subckt lf VCTRL VSS
XR VCTRL nz VSS sky130_fd_pr__res_high_po w=1.41 l=24.81
+ $ 6.0 kOhm at tt: 221 Ohm head plus 24.8 um of body at 325 Ohm/sq over w=1.41; w=1.41 for matching and noise
XC1 nz VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
+ $ 33 cells of 30 x 30 um at 2 fF/um2 (with the kit's 0.15 um edge): 60.0 pF; VSS on the bottom plate
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 m=2
+ $ 2 cells of 27.2 um: 2.99 pF = C1/20, the ripple pole
.ends lf
