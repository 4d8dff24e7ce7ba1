* plumsa PLL, bench only: behavioural charge pump (stand-in for blocks/cp.spice; it stands in for
* no row). Ports as doc/interfaces.md:
*   UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 IREF VCTRL VZ VHI VLO VDD VSS
* Icp = (code + 1) x 10 uA, ideal and matched; UP sources it from VDD into VCTRL, DN sinks it to
* VSS. FRZ = 1 turns both off (VCTRL holds). PRE0 = 1 ties VCTRL and the filter's C1 node (VZ)
* each through 500 ohm to mid-supply, or mid + 0.4 V with PRE1. VHI/VLO flag VCTRL above mid + 0.35 V / below mid - 0.35 V.
* Logic inputs are read at half supply through a 20 mV-wide tanh, so the solver sees no step;
* the currents fold back within 0.1 V of either rail (compliance). UPB, DNB and IREF are not used.
.subckt cp_behav UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 IREF VCTRL VZ VHI VLO VDD VSS
bup   lup   VSS V = 0.5*(1+tanh((V(UP,VSS)-0.5*V(VDD,VSS))/0.02))
bdn   ldn   VSS V = 0.5*(1+tanh((V(DN,VSS)-0.5*V(VDD,VSS))/0.02))
bfrz  lfrz  VSS V = 0.5*(1+tanh((V(FRZ,VSS)-0.5*V(VDD,VSS))/0.02))
bpre0 lpre0 VSS V = 0.5*(1+tanh((V(PRE0,VSS)-0.5*V(VDD,VSS))/0.02))
bpre1 lpre1 VSS V = 0.5*(1+tanh((V(PRE1,VSS)-0.5*V(VDD,VSS))/0.02))
bicp  licp  VSS V = 10u*(1 + 8*(0.5*(1+tanh((V(ICP3,VSS)-0.5*V(VDD,VSS))/0.02)))
+ + 4*(0.5*(1+tanh((V(ICP2,VSS)-0.5*V(VDD,VSS))/0.02)))
+ + 2*(0.5*(1+tanh((V(ICP1,VSS)-0.5*V(VDD,VSS))/0.02)))
+ + (0.5*(1+tanh((V(ICP0,VSS)-0.5*V(VDD,VSS))/0.02))))
bsrc VDD VCTRL I = V(licp)*V(lup)*(1-V(lfrz))*tanh(max(V(VDD,VCTRL),0)/0.1)
bsnk VCTRL VSS I = V(licp)*V(ldn)*(1-V(lfrz))*tanh(max(V(VCTRL,VSS),0)/0.1)
bpre VCTRL VSS I = V(lpre0)*(V(VCTRL,VSS) - 0.5*V(VDD,VSS) - 0.4*V(lpre1))/500
bprez VZ VSS I = V(lpre0)*(V(VZ,VSS) - 0.5*V(VDD,VSS) - 0.4*V(lpre1))/500
bvhi VHI VSS V = V(VDD,VSS)*0.5*(1+tanh((V(VCTRL,VSS)-0.5*V(VDD,VSS)-0.35)/0.005))
bvlo VLO VSS V = V(VDD,VSS)*0.5*(1+tanh((0.5*V(VDD,VSS)-0.35-V(VCTRL,VSS))/0.005))
.ends cp_behav
