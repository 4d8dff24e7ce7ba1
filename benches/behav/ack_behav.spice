* plumsa PLL, bench only: behavioural ACK of the output mux (stand-in for blocks/mux.spice in the
* loop bench's settling run, where the mux's only part is ACK back to the logic). Ports:
* SEL REF FB ACK VDD VSS. Two flops a side, each side's request gated by the other side's second
* flop, as in the mux. The settling run has no CKV, so the CKV side's flops take FB's falling edges:
* ACK rises two FB periods after the REF side lets go (about 2 ns later in the mux) and falls two
* REF falling edges before the REF side joins. Thresholds at half of the header's vdd.
.subckt ack_behav SEL REF FB ACK VDD VSS
aadc [SEL REF FB] [dsel dref dfb] ack_behav_in
.model ack_behav_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* REF side
ard [~dsel ~dack] rd ack_behav_and
ar1 rd ~dref null null rq1 null ack_behav_ff
ar2 rq1 ~dref null null rq2 null ack_behav_ff
* CKV side
acd [dsel ~rq2] cd ack_behav_and
ac1 cd ~dfb null null cq1 null ack_behav_ff
ac2 cq1 ~dfb null null dack null ack_behav_ff
.model ack_behav_ff d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p
.model ack_behav_and d_and rise_delay=10p fall_delay=10p
adac [dack] [ACK] ack_behav_out
.model ack_behav_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.ends ack_behav
