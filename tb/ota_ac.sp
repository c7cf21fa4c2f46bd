open-loop gain of the amplifier at its reset operating point
.include ../ip/harcap.spice

.include references.inc
.include ac_fixture.inc

XAMP vdd 0 inp inn sump sumn gp gn outp outn vx vx vb vbn vbp vcp vcn
+ bankp bankn botp botn bot2p bot2n harcap_amp
XREP vdd 0 ibias vrefcm vbn vbp vcp vcn vb 0 harcap_replica

* bank parked on VREFCM in range 0 and on the summing nodes in range 1, test capacitors resting on their levels
.param rpark={range > 0.5 ? 1e12 : 10k}
.param rbank={range > 0.5 ? 10k : 1e12}
RBKP bankp vrefcm {rpark}
RBKN bankn vrefcm {rpark}
RBSP bankp sump {rbank}
RBSN bankn sumn {rbank}
RBOTP botp vth 1k
RBOTN botn vtl 1k
RBOT2P bot2p vth 1k
RBOT2N bot2n vtl 1k

* differential drive at the gates
VGP gp sump dc 0 ac 0.5
VGN gn sumn dc 0 ac -0.5

.control
set num_threads=1
save v(outp) v(outn) v(gp) v(gn) v(vrefcm) i(VDD)

* operating point
op
let cm_dc = 1000*((v(outp)+v(outn))/2 - v(vrefcm))
let idd = -1e6*i(VDD)
echo "cm_dc_mv = $&cm_dc"
echo "idd_ua = $&idd"

* gain at 10 Hz, far below the dominant pole
ac lin 1 10 10
let a0 = db(mag(v(outp,outn)/v(gp,gn)))
echo "a0_db = $&a0"
.endc
.end
