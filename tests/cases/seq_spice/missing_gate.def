VERSION 5.8 ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 7 ;
    - _1_ sky130_fd_sc_hd__inv_1 + PLACED ( 1380 2720 ) N ;
    - state\[0\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 2760 2720 ) N ;
    - adder sky130_fd_sc_hd__ha_1 + PLACED ( 12420 2720 ) N ;
    - DECAP_0_2 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 21620 2720 ) N ;
    - TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 920 2720 ) N ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 19780 2720 ) N ;
    - DECAP_0_1 sky130_fd_sc_hd__decap_3
      + SOURCE DIST + PLACED ( 20240 2720 ) N ;
END COMPONENTS
END DESIGN
