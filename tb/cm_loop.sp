common-mode loop gain at the sink gates
.include ../ip/harcap.spice

.include references.inc
.include ac_fixture.inc
.include released_blocks.inc
.param vinj=1 iinj=0

XAMP vdd 0 inp inn sump sumn sump sumn outp outn vx vxg vb vbn vbp vcp vcn
+ bankp bankn botp botn bot2p bot2n harcap_amp

* loop break between VX and the sink gates
VBRK vxg vx dc 0 ac {vinj}
IBRK 0 vxg dc 0 ac {iinj}

.control
set num_threads=1
save v(vx) v(vxg) i(VBRK)

* inject voltage, then current
ac dec 40 1k 1g
set plot_v = $curplot
alterparam vinj=0
alterparam iinj=1
reset
save v(vx) v(vxg) i(VBRK)
ac dec 40 1k 1g

* combine the two injections
let tv = -{$plot_v}.v(vx)/{$plot_v}.v(vxg)
let ia = i(VBRK)
let ti = ia/(1 - ia)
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
