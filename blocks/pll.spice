* plumsa PLL: the analog top. Wires the seven leaf blocks (pfd cp lf vco div bias mux); it is not a
* listed cell, and decks .include it after signoff's netlist of the leaf blocks.
*
*   REF_IN -> pfd -> cp -> lf/VCTRL -> vco -> CKV -> div -> FB -> pfd
*                                              CKV, REF_IN -> mux -> CLK_OUT
*   bias -> IREF_CP (gate line) -> cp, IREF_VCO (gate line) -> vco
*
* Controls (driven by the logic, co-simulated in decks): BAND4..0, ICP3..0, FRZ, PRE1..0, P3..0, SEL,
* RSTREF, RSTCKV, POR. Observations (back to the logic): FB, UP, DN, VHI, VLO, ACK, RLOST; VCTRL and CKV are
* brought out for benches. Port senses: doc/interfaces.md.
.subckt pll REF_IN CLK_OUT BAND4 BAND3 BAND2 BAND1 BAND0 ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0
+ P3 P2 P1 P0 SEL RSTREF RSTCKV POR FB UP DN VHI VLO ACK RLOST VCTRL CKV VDD VSS
xbias IREF_CP IREF_VCO VDD VSS bias
xpfd REF_IN FB UP UPB DN DNB RLOST VDD VSS pfd
xcp UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 IREF_CP VCTRL VZ VHI VLO VDD VSS cp
xlf VCTRL VZ VSS lf
xvco VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IREF_VCO CKV VDD VSS vco
xdiv CKV P3 P2 P1 P0 FB VDD VSS div
xmux REF_IN CKV SEL RSTREF RSTCKV POR ACK CLK_OUT VDD VSS mux
.ends pll
