# plumsa: block interfaces

The contract between the leaf blocks, the logic and the benches. The plan and budgets are
those of the architecture (plan of record); this page fixes what a netlist needs: port order,
senses, levels and conventions.

## Conventions for every leaf block (blocks/NAME.spice)
- One `.subckt NAME ...` a file, ports in the order below, VDD and VSS last.
- Devices only from sky130_fd_pr, instantiated as subcircuits (`X...`), sizes in um (the kit's
  combined models set `scale=1u`): `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` (and their
  `_lvt`/`_hvt` where a reason is given), `sky130_fd_pr__res_high_po` (w one of 0.35, 0.69, 1.41,
  2.85, 5.73), `sky130_fd_pr__cap_mim_m3_1` (w, l in um). No B, E, F, G, H, R, V or XSPICE (A) elements.
- Every MOSFET carries its diffusion: `ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}` for
  nf=1 (scale by fingers where nf>1).
- Bulk: nfet on VSS, pfet on VDD, unless a comment beside the device says why not.
- Wire loads: until a block is drawn it carries explicit capacitors named `Cwl...` from a node to VSS,
  marked `* wire load` (about half of each node's device capacitance in the ring, 2 fF a node
  elsewhere). They are the only C elements allowed; a drawn block drops them.
- A device whose size is not routine has a short comment with the reason for its size.
- The file begins with a title line only; measured figures go in the README's block table, each
  with the command that measured it (for example `signoff sim signoff/pll.toml div --corner tt`).

## Levels
Digital controls into analog blocks are CMOS levels, 0 or VDD. Buses are written bit by bit, most
significant first: `BAND4 ... BAND0`.

## Ports and senses
| block | ports (in order) | senses |
|---|---|---|
| pfd | REF FB UP UPB DN DNB RLOST VDD VSS | Static tristate NAND detector. REF's rising edge raises UP, FB's rising edge raises DN; both high resets both after the reset delay (pulse 150 to 400 ps). UPB, DNB are the complements, skew <= 10 ps at the pump's switch gates. REF and FB each pass a matched input buffer. No node is dynamic, so either input may stop at either level. RLOST = 1 once REF has had no rising edge for 15 to 35 ns, and 0 again at the next REF rising edge; it does not depend on FB. |
| cp | UP UPB DN DNB ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 IREF VCTRL VZ VHI VLO VDD VSS | UP sources Icp into VCTRL (raises it), DN sinks Icp. Icp = (ICP code + 1) x 10 uA. FRZ = 1 steers both currents to the dump node (held at VCTRL by the replica amplifier): VCTRL holds. PRE0 = 1 ties VCTRL and VZ (the filter's C1 node) to mid-supply (VDD/2); PRE0 = PRE1 = 1 ties them to mid + 0.4 V; PRE0 = 0 releases both (PRE1 then ignored). VZ connects to nothing else in the pump. VHI = 1 while VCTRL > mid + 0.35 V; VLO = 1 while VCTRL < mid - 0.35 V. |
| lf | VCTRL VZ VSS | R from VCTRL to VZ, C1 from VZ to VSS, C2 from VCTRL to VSS. VZ is brought out for the pump's preset. |
| vco | VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 IREF CKV VDD VSS | frequency rises with VCTRL and with the band code; CKV is full swing, duty 48 to 52%. Control window: VCTRL 0.4 V to VDD - 0.4 V. |
| div | CKV P3 P2 P1 P0 FB VDD VSS | FB = CKV / M, M = binary P3..P0, 5 to 12. P is sampled once an output cycle at the cycle boundary, so a change never lands mid-cycle. FB's rising edge is the timing edge; FB stays high for at least 2 CKV periods. |
| bias | IREF_CP IREF_VCO VDD VSS | IREF_CP (to cp's IREF) and IREF_VCO (to vco's IREF) are each the gate line of an NMOS mirror: a unit `nfet_01v8 w=4 l=2` with its source on VSS carries 10 uA in saturation. Each block has a line of its own (no single diode drives every unit gate). Consumers connect gates only (no current is drawn from a line); k units give k x 10 uA. |
| mux | REF CKV SEL RSTREF RSTCKV POR ACK CLK_OUT VDD VSS | SEL = 0 selects REF, 1 selects CKV. Each side has two flops clocked on its own clock's falling edge. POR = 1 (active high, during power-up and reset; in decks the chip's reset pin itself, high from t = 0) clears the CKV side's first flop at once and its second after a short delay (so a running ring lets go at its next falling edge and a dead one is still cleared), and forces the REF side's request, so REF drives CLK_OUT after two REF falling edges. RSTREF = 1 clears the REF side's flops asynchronously (REF dead), RSTCKV = 1 the CKV side's (CKV dead). ACK = 1 while the CKV side drives CLK_OUT. CLK_OUT is a tapered CMOS buffer into 1 pF (the bench's load). |

## Top (blocks/pll.spice, not a listed cell)
`.subckt pll REF_IN CLK_OUT BAND4 BAND3 BAND2 BAND1 BAND0 ICP3 ICP2 ICP1 ICP0 FRZ PRE1 PRE0 P3 P2 P1 P0
SEL RSTREF RSTCKV POR FB UP DN VHI VLO ACK RLOST VCTRL CKV VDD VSS` wires the seven leaf blocks; the
controls are driven by the logic (co-simulated in decks), the observation nets (FB, UP, DN, VHI, VLO,
ACK, RLOST) go back to it. VZ and the pump's complements UPB and DNB are internal.

## Logic (rtl/)
SystemVerilog, synthesisable. In transistor decks it runs through ngspice's d_cosim behind one
wrapper, `rtl/pll_cosim.sv`, with one input vector and one output vector (vlnggen reorders
ports); the bit map of both vectors is in that file's header.
