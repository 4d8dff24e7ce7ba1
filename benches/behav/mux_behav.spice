* plumsa PLL, bench only: behavioural glitch-free clock mux and output buffer (stand-in for
* blocks/mux.spice; it stands in for no row). Ports as doc/interfaces.md:
*   REF CKV SEL RSTREF RSTCKV POR ACK CLK_OUT VDD VSS
* Each side has two XSPICE flops on its own clock's falling edge; a side enables only when the
* other is off (d = SEL & ~en_ref, d = ~SEL & ~en_ckv). POR sets the REF side and clears the CKV
* side; RSTREF / RSTCKV clear one side. ACK = en_ckv. CLK_OUT = REF & en_ref | CKV & en_ckv,
* scaled to VDD by a B source behind 30 ohm (about 30 ps edges into the bench's 1 pF). Its
* current comes from ground, not VDD: the buffer's power is not in a behavioural run.
.subckt mux_behav REF CKV SEL RSTREF RSTCKV POR ACK CLK_OUT VDD VSS
aadc [REF CKV SEL RSTREF RSTCKV POR] [dref dckv dsel drr drc dpor] mux_behav_in
.model mux_behav_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* REF side
ard [~dsel ~enc] rd mux_behav_and
ar1 rd ~dref dpor drr rq1 null mux_behav_ff
ar2 rq1 ~dref dpor drr enr null mux_behav_ff
* CKV side
acd [dsel ~enr] cd mux_behav_and
acr [dpor drc] crst mux_behav_or
ac1 cd ~dckv null crst cq1 null mux_behav_ff
ac2 cq1 ~dckv null crst enc null mux_behav_ff
* output
aor [dref enr] gr mux_behav_and
aoc [dckv enc] gc mux_behav_and
aout [gr gc] dout mux_behav_or
.model mux_behav_ff d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p
.model mux_behav_and d_and rise_delay=10p fall_delay=10p
.model mux_behav_or d_or rise_delay=10p fall_delay=10p
adac [dout enc] [o1 ack1] mux_behav_out
.model mux_behav_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
back ACK VSS V = V(ack1)*V(VDD,VSS)
bbuf nbuf VSS V = V(o1)*V(VDD,VSS)
Rbuf nbuf CLK_OUT 30
.ends mux_behav
