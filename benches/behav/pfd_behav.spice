* plumsa PLL, bench only: behavioural phase-frequency detector (stand-in for blocks/pfd.spice;
* it stands in for no row). Ports as doc/interfaces.md: REF FB UP UPB DN DNB RLOST VDD VSS.
* Two XSPICE D flops with data tied high: REF's rising edge raises UP, FB's raises DN; both high
* resets both after the AND's 200 ps, so the shortest UP/DN pulse is about 240 ps (flop 20 ps +
* AND 200 ps + reset 20 ps). Outputs are full swing, scaled to VDD by B sources; UPB and DNB are
* exact complements (no skew). Thresholds at half of the header's vdd. RLOST rises when REF has
* stayed low for 25 ns: a 1 pF ramp of 40 mV/ns to 1 V, emptied while REF is high.
.subckt pfd_behav REF FB UP UPB DN DNB RLOST VDD VSS
aadc [REF FB] [dref dfb] pfd_behav_in
.model pfd_behav_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aone one pfd_behav_hi
.model pfd_behav_hi d_pullup
aup one dref null drst dup nup pfd_behav_ff
adn one dfb  null drst ddn ndn pfd_behav_ff
.model pfd_behav_ff d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p
* reset delay: sets the minimum UP/DN pulse (dead zone off)
arst [dup ddn] drst pfd_behav_and
.model pfd_behav_and d_and rise_delay=200p fall_delay=20p
adac [dup nup ddn ndn] [up1 upb1 dn1 dnb1] pfd_behav_out
.model pfd_behav_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p
bup  UP  VSS V = V(up1)*V(VDD,VSS)
bupb UPB VSS V = V(upb1)*V(VDD,VSS)
bdn  DN  VSS V = V(dn1)*V(VDD,VSS)
bdnb DNB VSS V = V(dnb1)*V(VDD,VSS)
* missing-edge timer
bhigh lrh VSS V = 0.5*(1+tanh((V(REF,VSS)-0.5*V(VDD,VSS))/0.02))
bramp VSS lt I = 40u*(1-V(lrh)) - 1m*V(lrh)*V(lt)
ct lt VSS 1p
Rt lt VSS 1e9
brl RLOST VSS V = V(VDD,VSS)*0.5*(1+tanh((V(lt)-1)/0.02))
.ends pfd_behav
