.subckt tiny_cells VDD VSS CLK RSTN A Y Q0 Q1
Xn1 A VSS VSS VDD VDD n1 sky130_fd_sc_hd__inv_1
Xstate_0___DFF_PN0 CLK n1 RSTN VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfrtp_1
Xadder n1 Q0 VSS VSS VDD VDD adder_COUT_open n005 sky130_fd_sc_hd__ha_1
Xgate n005 VDD VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1
XTAP_TAPCELL_ROW_0_0 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1
XFILLER_0_0 VSS VSS VDD VDD sky130_fd_sc_hd__fill_1
XDECAP_0_1 VSS VSS VDD VDD sky130_fd_sc_hd__decap_3
Rassign1 Q1 VSS 1
.ends tiny_cells
