* plumsa PLL, bench only: behavioural divider (stand-in for blocks/div.spice; it stands in for no
* row). Ports as doc/interfaces.md: CKV P3 P2 P1 P0 FB VDD VSS. The counting is the Verilog module
* benches/behav/div_behav.sv, run through a second d_cosim: FB = CKV / M, M latched from P at the
* cycle boundary, FB high for floor(M/2) CKV periods. Icarus runs the logic and can host only one
* simulation a process, so this one is built with Verilator (ngspice's vlnggen); the deck supplies
* .model div_behav_sim (benches/cosim.py, div_model()). Thresholds at half of the header's vdd.
.subckt div_behav CKV P3 P2 P1 P0 FB VDD VSS
aadc [CKV P3 P2 P1 P0] [dckv dp3 dp2 dp1 dp0] div_behav_in
.model div_behav_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adiv [dckv dp3 dp2 dp1 dp0] [dfb] div_behav_sim
adac [dfb] [fb1] div_behav_out
.model div_behav_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p
bfb FB VSS V = V(fb1)*V(VDD,VSS)
.ends div_behav
