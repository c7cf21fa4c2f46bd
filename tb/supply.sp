supply and ground rejection of the released amplifier
.include ../ip/harcap.spice

.include references.inc
.include ac_fixture.inc

* harcap's own ground, apart from the bench's
* The sensor, the loads and the references stay on the bench's ground, node 0.
VSSR vss 0 dc 0 ac 0

* sequencer lines held released and idle, on harcap's ground
VPD pd vss 0
VRST rst vss 0
VRSTX rstx vss 0
VINJ inj vss 0
VINJ2 inj2 vss 0
VBANK bank vss {range*vdd}
VBOOST boost vss 0
VCTRK ctrk vss 0
VCSEL0 csel0 vss 0
VCSEL1 csel1 vss 0
VCFIRE cfire vss 0

* harcap's blocks
XAMP vdd vss inp inn sump sumn sump sumn outp outn vx vx vb vbn vbp vcp vcn
+ bankp bankn botp botn bot2p bot2n harcap_amp
XREP vdd vss ibias_rep vrefcm vbn vbp vcp vcn vb boost harcap_replica
XSW vdd vss pd rst rstx vx vb outp outn sump sumn inp inn vrefcm vcmi
+ vbn vbp vcp vcn ibias ibias_rep bank bankp bankn boost harcap_switch
XINJ vdd vss vtl vth inj inj2 botp botn bot2p bot2n harcap_inject
XCMP vdd vss vrefcm outp outn thdlp thdln thdhp thdhn thcl thch
+ ctrk csel0 csel1 cfire cq harcap_comp
CCQ cq vss 5f

* closed-loop gain of the range, for the rejection
.csparam gain={5/(1 + range)}

.control
set num_threads=1
save v(outp) v(outn)

* ripple on VDD, then on harcap's ground, at 1, 10 and 100 kHz
alter @VDD[acmag] = 1
ac dec 1 1k 100k
let dm_vdd = mag(v(outp) - v(outn))
let cm_vdd = mag((v(outp) + v(outn))/2)
set plot_vdd = $curplot
alter @VDD[acmag] = 0
alter @VSSR[acmag] = 1
ac dec 1 1k 100k
let dm_vss = mag(v(outp) - v(outn))
let cm_vss = mag((v(outp) + v(outn))/2)

* print output gains in dB, and the rejection against the closed-loop gain
* The differential gains come only from mismatch, so run this bench with samples.
let psrr_dm_1k = db(gain/{$plot_vdd}.dm_vdd[0])
let psrr_cm_1k = db(gain/{$plot_vdd}.cm_vdd[0])
let gsrr_dm_1k = db(gain/dm_vss[0])
let gsrr_cm_1k = db(gain/cm_vss[0])
let psrr_cm_100k = db(gain/{$plot_vdd}.cm_vdd[2])
let gsrr_cm_100k = db(gain/cm_vss[2])
let cm_vdd_1k = db({$plot_vdd}.cm_vdd[0])
let cm_vss_1k = db(cm_vss[0])
echo "cm_from_vdd_1k_db = $&cm_vdd_1k"
echo "cm_from_vss_1k_db = $&cm_vss_1k"
echo "psrr_dm_1k_db = $&psrr_dm_1k"
echo "psrr_cm_1k_db = $&psrr_cm_1k"
echo "psrr_cm_100k_db = $&psrr_cm_100k"
echo "gsrr_dm_1k_db = $&gsrr_dm_1k"
echo "gsrr_cm_1k_db = $&gsrr_cm_1k"
echo "gsrr_cm_100k_db = $&gsrr_cm_100k"
.endc
.end
