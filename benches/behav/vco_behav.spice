* plumsa PLL, bench only: behavioural ring oscillator (stand-in for blocks/vco.spice; it stands in
* for no row). Ports as doc/interfaces.md: VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IREF CKV VDD VSS.
*   f = fb(code) x (1 + 0.2/V x (VCTRL - VDD/2)),   fb(code) = 0.30 GHz + code x 53.3 MHz
* so the DAC spans 0.30 to 1.95 GHz at mid-supply (6.5:1, DR1), a band step is 0.27 of a band's
* span over the 1 V control window, and Kvco = 0.2 x f per volt: 200 MHz/V at 1 GHz.
* The phase (in cycles) is the voltage of a 1 nF integrator fed with f in GHz (trapezoidal
* integration of a slow current: no frequency warping), fed only once time > 0 so that the operating
* point has the phase at 0 (no DC path); CKV is a full-swing square of the phase, low at the
* operating point (a quarter cycle off), duty 50%, edges about 30 ps at 1 GHz. Band bits read at half supply; IREF is not used.
.subckt vco_behav VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IREF CKV VDD VSS
bcode lcode VSS V = 16*(0.5*(1+tanh((V(BAND4,VSS)-0.5*V(VDD,VSS))/0.02)))
+ + 8*(0.5*(1+tanh((V(BAND3,VSS)-0.5*V(VDD,VSS))/0.02)))
+ + 4*(0.5*(1+tanh((V(BAND2,VSS)-0.5*V(VDD,VSS))/0.02)))
+ + 2*(0.5*(1+tanh((V(BAND1,VSS)-0.5*V(VDD,VSS))/0.02)))
+ + (0.5*(1+tanh((V(BAND0,VSS)-0.5*V(VDD,VSS))/0.02)))
bf  lf  VSS V = (0.30 + 0.0533*V(lcode))*(1 + 0.2*(V(VCTRL,VSS) - 0.5*V(VDD,VSS)))
bph VSS lph I = V(lf)*(time > 0 ? 1 : 0)
cph lph VSS 1n
* DC path for the operating point: 1 TOhm leaks 5 nA at 5000 cycles against 1 A a GHz (5e-9)
Rph lph VSS 1e12
bckv CKV VSS V = V(VDD,VSS)*0.5*(1 + tanh(sin(6.283185307179586*(V(lph) - 0.25))/0.2))
.ends vco_behav
