* ambef_modulator: second-order error-feedback modulator, top level
.subckt ambef_modulator vdd vss inp inn vrefp vrefn vcm phi1 phi2 rst_n bit_out

* bias and ota; the ota's inverting side faces sump, so cf closes the loop on each side
xbias vdd vss ib ambef_bias
xota vdd vss sumn sump outp outn vcm ib p1 p1_b p2 p2_b ambef_ota

* error sample-and-hold and summing network
xerr vdd vss vcm inp inn vrefp vrefn sump sumn outp outn
+ p1 p1_b p1e p1e_b p2 p2_b gap gap_b insp insp_b insn insn_b dacp dacp_b dacn dacn_b
+ fb0 fb0_b fb1 fb1_b fb2 fb2_b fx0 fx0_b fx1 fx1_b fx2 fx2_b inj0 inj0_b inj1 inj1_b inj2 inj2_b
+ rs0 rs0_b rs1 rs1_b rs2 rs2_b yv0 yv0_b yv1 yv1_b yv2 yv2_b ambef_errnet

* quantizer: passive copy of the sum, then the latch
xcmpnet vdd vss vcm inp inn outp outn wp wn p1 p1_b p2 p2_b insp insp_b insn insn_b
+ share0 share0_b share1 share1_b ambef_cmpnet
xcmp vdd vss wp wn stb d d_b ambef_comparator

* phases, ring, chop and switch drivers
xclk vdd vss phi1 phi2 rst_n d bit_out stb p1 p1_b p1e p1e_b p2 p2_b gap gap_b
+ insp insp_b insn insn_b dacp dacp_b dacn dacn_b fb0 fb0_b fb1 fb1_b fb2 fb2_b
+ fx0 fx0_b fx1 fx1_b fx2 fx2_b
+ inj0 inj0_b inj1 inj1_b inj2 inj2_b rs0 rs0_b rs1 rs1_b rs2 rs2_b
+ yv0 yv0_b yv1 yv1_b yv2 yv2_b share0 share0_b share1 share1_b ambef_clkgen

* wire estimates on the long clock and summing runs
cwstb stb vss 10f
cwd d vss 10f
.ends ambef_modulator
