* plumsa PLL, bench only: behavioural ring oscillator and divider in one (stand-in for
* blocks/vco.spice and blocks/div.spice in the loop bench's settling run).
*
* The ring is its fitted equation alone: f(VCTRL) = c0 + c1 x + c2 x^2 + c3 x^3 GHz, x = VCTRL - v0,
* fitted by the loop bench to short runs of the transistor ring in one band at the corner. Its
* phase is integrated on PH in CKV cycles less the ramp f0 t, so the node stays within a few volts
* and keeps its tolerances. No CKV toggles: the model emits FB alone, so the time step follows REF,
* FB and the detector's pulses, not a 1 GHz clock. It leaves out the ring's own noise and its
* period-to-period edge detail, the band lines (the bench checks that they hold the fitted band)
* and the ring's load on the bias line.
*
* The divider's cycle boundaries are whole CKV cycles held in two registers of the counting module
* (benches/behav/ringdiv_count.sv, Verilator through d_cosim; the deck supplies .model ringdiv_sim
* from benches/cosim.py, ringdiv_model()). At each FB rising edge the modulus is latched from P, as
* the transistor divider latches it at its cycle boundary, and the register not in use takes the
* next boundary; T then selects it, 300 ps later while FB is high on both sides. FB is low for the
* last CKV period of each cycle and high for the other M - 1, as in the transistor divider, and
* rises where the phase crosses the boundary (a 20 ps tanh edge of the phase). The kit's inverter
* gives FB a real source impedance and edge. Thresholds at half of the header's vdd.
.subckt ringdiv_behav VCTRL P3 P2 P1 P0 FB PH VDD VSS c0=1 c1=0.27 c2=0 c3=0 v0=0.9 f0=1
* ring phase
bph VSS PH I = 1m*({c0} + {c1}*(V(VCTRL,VSS)-{v0}) + {c2}*(V(VCTRL,VSS)-{v0})*(V(VCTRL,VSS)-{v0})
+ + {c3}*(V(VCTRL,VSS)-{v0})*(V(VCTRL,VSS)-{v0})*(V(VCTRL,VSS)-{v0}) - {f0})
cph PH VSS 1p
Rph PH VSS 1e12
* cycle boundaries
aadc [FB P3 P2 P1 P0] [dfb dp3 dp2 dp1 dp0] ringdiv_in
.model ringdiv_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acount [dfb dp3 dp2 dp1 dp0]
+ [dt da14 da13 da12 da11 da10 da9 da8 da7 da6 da5 da4 da3 da2 da1 da0
+ db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0] ringdiv_sim
atsel dt dts ringdiv_tsel
.model ringdiv_tsel d_buffer rise_delay=300p fall_delay=300p
adac [dts da14 da13 da12 da11 da10 da9 da8 da7 da6 da5 da4 da3 da2 da1 da0
+ db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0]
+ [t a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0
+ b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] ringdiv_out
.model ringdiv_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
* phase past each boundary, in cycles
bxa xa VSS V = V(PH,VSS) + {f0}*1e9*time - (
+ 16384*V(a14) + 8192*V(a13) + 4096*V(a12) + 2048*V(a11) + 1024*V(a10)
+ + 512*V(a9) + 256*V(a8) + 128*V(a7) + 64*V(a6) + 32*V(a5)
+ + 16*V(a4) + 8*V(a3) + 4*V(a2) + 2*V(a1) + 1*V(a0))
bxb xb VSS V = V(PH,VSS) + {f0}*1e9*time - (
+ 16384*V(b14) + 8192*V(b13) + 4096*V(b12) + 2048*V(b11) + 1024*V(b10)
+ + 512*V(b9) + 256*V(b8) + 128*V(b7) + 64*V(b6) + 32*V(b5)
+ + 16*V(b4) + 8*V(b3) + 4*V(b2) + 2*V(b1) + 1*V(b0))
* FB: low for the last cycle before the selected boundary
bfbb FBB VSS V = {vdd}*(1 - (1-V(t))*high(V(xa)) - V(t)*high(V(xb)))
.func edge(x) {0.5*(1+tanh(x/0.02))}
.func high(x) {edge(-1-x) + edge(x) - edge(-1-x)*edge(x)}
* A capacitor on the edge gives the time step control a charge to watch (a B source has none, and
* the inverter's gate charge is below chgtol), so no step jumps over an FB edge.
Rfb FBB FBS 20
Cfb FBS VSS 1p
xfb FBS VSS VSS VDD VDD FB sky130_fd_sc_hd__inv_1
.ends ringdiv_behav
