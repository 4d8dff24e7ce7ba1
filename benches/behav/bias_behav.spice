* plumsa PLL, bench only: behavioural bias (stand-in for blocks/bias.spice; it stands in for no
* row). Ports as doc/interfaces.md: IREF_CP IREF_VCO VDD VSS. An ideal 10 uA into one diode-connected unit
* mirror device (nfet_01v8 w=4 l=2, as the interface defines the IREF line), so transistor
* consumers swapped in next to it see the right gate voltage at every corner.
.subckt bias_behav IREF_CP IREF_VCO VDD VSS
Icp VDD IREF_CP 10u
XMcp IREF_CP IREF_CP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ivco VDD IREF_VCO 10u
XMvco IREF_VCO IREF_VCO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_behav
