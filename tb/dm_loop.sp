differential loop gain of the closed amplifier in either range
.include ../ip/harcap.spice

.include references.inc
.include ac_fixture.inc
.include released_blocks.inc
.param vinj=1 iinj=0

XAMP vdd 0 inp inn sump sumn gp gn outp outn vx vx vb vbn vbp vcp vcn
+ bankp bankn botp botn bot2p bot2n harcap_amp

* loop break at the gates, +1 on the P side and -1 on the N side
VBRKP gp sump dc 0 ac {vinj}
VBRKN gn sumn dc 0 ac {-vinj}
IBRKP 0 gp dc 0 ac {iinj}
IBRKN 0 gn dc 0 ac {-iinj}

.control
set num_threads=1
save v(sump) v(sumn) v(gp) v(gn) i(VBRKP) i(VBRKN)

* inject voltage, then current
ac dec 40 1k 1g
set plot_v = $curplot
alterparam vinj=0
alterparam iinj=1
reset
save v(sump) v(sumn) v(gp) v(gn) i(VBRKP) i(VBRKN)
ac dec 40 1k 1g

* combine the two injections
let tv = -({$plot_v}.v(sump) - {$plot_v}.v(sumn))/({$plot_v}.v(gp) - {$plot_v}.v(gn))
let ia = i(VBRKP) - i(VBRKN)
let ti = ia/(2 - ia)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let freq = real(frequency)

* find the first downward 0 dB crossing
let count = length(freq)
let k = 1
let ugf = 0
let pm = -999
while k < count
  if ugf = 0
    if loop_db[k] < 0
      if loop_db[k-1] >= 0
        let frac = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
        let ugf = 10^(log10(freq[k-1]) + frac*(log10(freq[k]) - log10(freq[k-1])))
        let pm = 180 + loop_ph[k-1] + frac*(loop_ph[k] - loop_ph[k-1])
      end
    end
  end
  let k = k + 1
end
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"

* keep the loop gain for the datasheet plot
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.dat loop_db loop_ph
.endc
.end
