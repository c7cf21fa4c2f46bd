* harcap blocks around the amplifier, released and idle

* sequencer lines held in the released, idle state
VPD pd 0 0
VRST rst 0 0
VRSTX rstx 0 0
VINJ inj 0 0
VINJ2 inj2 0 0
VBANK bank 0 {range*vdd}
VBOOST boost 0 0
VCTRK ctrk 0 0
VCSEL0 csel0 0 0
VCSEL1 csel1 0 0
VCFIRE cfire 0 0

* replica, gates, injector and comparator
XREP vdd 0 ibias_rep vrefcm vbn vbp vcp vcn vb boost harcap_replica
XSW vdd 0 pd rst rstx vx vb outp outn sump sumn inp inn vrefcm vcmi
+ vbn vbp vcp vcn ibias ibias_rep bank bankp bankn boost harcap_switch
XINJ vdd 0 vtl vth inj inj2 botp botn bot2p bot2n harcap_inject
XCMP vdd 0 vrefcm outp outn thdlp thdln thdhp thdhn thcl thch
+ ctrk csel0 csel1 cfire cq harcap_comp
CCQ cq 0 5f
