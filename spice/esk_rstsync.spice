* esk_rstsync ring reset release

.subckt esk_rstsync CK PD RST RSTB VDD VSS

* clear every flip-flop while PD is high
xpdinv PDB PD VDD VSS sg13g2_inv_1

* count seven CK edges in a ripple counter that stops at 7
* A counter of three flip-flops replaces an 8-stage shift register. Only bit 0 changes from 6 to 7,
* so FULL settles one flip-flop delay after the seventh edge.
xcount0 COUNT0 COUNT0B CK NEXT0 PDB VDD VSS sg13g2_dfrbp_1
xcount1 COUNT1 COUNT1B COUNT0B COUNT1B PDB VDD VSS sg13g2_dfrbp_1
xcount2 COUNT2 COUNT2B COUNT1B COUNT2B PDB VDD VSS sg13g2_dfrbp_1
xstop NEXT0 COUNT1B COUNT2B COUNT0 VDD VSS sg13g2_o21ai_1
xfull FULL COUNT0B COUNT1B COUNT2B VDD VSS sg13g2_nor3_1

* release on the eighth edge from a flip-flop, so RST cannot glitch
* 16x buffers drive RST and RSTB across the four pairs (about 250 fF each), so that they settle well
* before the next edge, by which cell 1's master must hold the token.
xrelease RELEASED HOLD CK FULL PDB VDD VSS sg13g2_dfrbp_2
xdrive RST HOLD VDD VSS sg13g2_buf_16
xdriveb RSTB RELEASED VDD VSS sg13g2_buf_16

.ends esk_rstsync
