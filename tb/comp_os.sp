comparator offset against THDL
.include ../ip/harcap.spice

* references and thresholds
* The bench keeps its own sources rather than tb/references.inc, which also brings the
* amplifier's bias source. Its references see 200 Ohm, twice the shared value, which is
* the slower case for settling after the input capacitors switch.
.param vrefcm=0.80 thdlp=1.275 thdln=0.325 thdhp=1.325 thdhn=0.275 thcl=0.76 thch=0.84
.param rref=200

* amplifier outputs, differential at THDL plus the trial offset
* The second comparison of the sequence, used only for the delay, sees the
* trial offset moved by vjump.
.param vcm=0.80 vos=0 vjump=0
.param vdm={thdlp-thdln+vos}

* sequencer timing, 50 ns cycles
.param tcycle=50n tedge=0.5n rlogic=1k
.param ttrk1=5n tfire1={ttrk1+3*tcycle} tend1={tfire1+tcycle}
.param ttrk2={tend1+10n} tfire2={ttrk2+3*tcycle} tend2={tfire2+tcycle}
.csparam tedge={tedge} tend1={tend1} tfire2={tfire2} tend2={tend2}

* supply
VDD vdd 0 {vdd}

* reference sources
VREF refsrc 0 {vrefcm}
RREF refsrc vrefcm {rref}
VTDLP tdlpsrc 0 {thdlp}
RTDLP tdlpsrc thdlp {rref}
VTDLN tdlnsrc 0 {thdln}
RTDLN tdlnsrc thdln {rref}
VTDHP tdhpsrc 0 {thdhp}
RTDHP tdhpsrc thdhp {rref}
VTDHN tdhnsrc 0 {thdhn}
RTDHN tdhnsrc thdhn {rref}
VTCL tclsrc 0 {thcl}
RTCL tclsrc thcl {rref}
VTCH tchsrc 0 {thch}
RTCH tchsrc thch {rref}

* amplifier outputs through their output impedance
VOP opsrc 0 PWL(0 {vcm+vdm/2} {tend1+1n} {vcm+vdm/2} {tend1+2n} {vcm+(vdm+vjump)/2})
ROP opsrc outp 1k
COP outp 0 2p
VON onsrc 0 PWL(0 {vcm-vdm/2} {tend1+1n} {vcm-vdm/2} {tend1+2n} {vcm-(vdm+vjump)/2})
RON onsrc outn 1k
CON outn 0 2p

* unloaded copies of the outputs, against which the kick is read
ROPF opsrc outpfree 1k
COPF outpfree 0 2p
RONF onsrc outnfree 1k
CONF outnfree 0 2p

* control sequence, track 2 cycles, switch-over 1 cycle, fire 1 cycle
VTRK trksrc 0 PWL(0 0 {ttrk1} 0 {ttrk1+tedge} {vdd} {ttrk1+2*tcycle} {vdd} {ttrk1+2*tcycle+tedge} 0
+ {ttrk2} 0 {ttrk2+tedge} {vdd} {ttrk2+2*tcycle} {vdd} {ttrk2+2*tcycle+tedge} 0)
RTRK trksrc ctrk {rlogic}
VFIRE firesrc 0 PWL(0 0 {tfire1} 0 {tfire1+tedge} {vdd} {tend1} {vdd} {tend1+tedge} 0
+ {tfire2} 0 {tfire2+tedge} {vdd} {tend2} {vdd} {tend2+tedge} 0)
RFIRE firesrc cfire {rlogic}
VSEL0 sel0src 0 0
RSEL0 sel0src csel0 {rlogic}
VSEL1 sel1src 0 0
RSEL1 sel1src csel1 {rlogic}

* comparator, CQ into a logic input
XCMP vdd 0 vrefcm outp outn thdlp thdln thdhp thdhn thcl thch ctrk csel0 csel1 cfire cq harcap_comp
CCQ cq 0 5f

.control
set num_threads=1
save v(cq) v(vdd) v(outp) v(outn) v(outpfree) v(outnfree) v(vrefcm) v(thcl) v(thch)
save v(xcmp.gatep) v(xcmp.gaten) v(xcmp.platep) v(xcmp.platen) v(xcmp.wellg) v(xcmp.wellop) v(xcmp.wellon)
save v(xcmp.wellcpl) v(xcmp.wellcph) v(xcmp.wellcnl) v(xcmp.wellcnh)

* search the trip point over +-30 mV
let low = -30e-3
let high = 30e-3
let step = 0
while step < 12
  let trial = (low + high)/2
  alterparam vos = $&trial
  reset
  tran 0.1n 210n
  let cqend = v(cq)[length(v(cq)) - 1]
  let half = v(vdd)[0]/2
  let trial_mv = trial*1e3
  if cqend gt half
    echo "search step $&step: $&trial_mv mV leaves CQ high"
    let low = trial
  else
    echo "search step $&step: $&trial_mv mV leaves CQ low"
    let high = trial
  end
  destroy all
  let step = step + 1
end
let offset_mv = (low + high)/2*1e3
echo "offset_mv = $&offset_mv"

* time the second firing, 5 mV below the trip point after 5 mV above it
let trial = (low + high)/2 + 5e-3
alterparam vos = $&trial
alterparam vjump = -10e-3
reset
tran 10p 420n 0 0.2n

* read the output kick over the second comparison
let late = time gt tend1
let kickp = vecmax(late*abs(v(outp) - v(outpfree)))
let kickn = vecmax(late*abs(v(outn) - v(outnfree)))
let kick_mv = 1e3*(kickp + kickn + abs(kickp - kickn))/2
echo "kick_mv = $&kick_mv"

* read the wells' forward bias, each well against the lowest diffusion it holds
let lowest = (v(xcmp.gatep) + v(xcmp.gaten) - abs(v(xcmp.gatep) - v(xcmp.gaten)))/2
let worst = v(xcmp.wellg) - (lowest + v(vrefcm) - abs(lowest - v(vrefcm)))/2
foreach side p n
  let lowest = (v(xcmp.plate$side) + v(out$side) - abs(v(xcmp.plate$side) - v(out$side)))/2
  let bias = v(xcmp.wello$side) - lowest
  let worst = (worst + bias + abs(worst - bias))/2
  foreach level l h
    let lowest = (v(xcmp.plate$side) + v(thc$level) - abs(v(xcmp.plate$side) - v(thc$level)))/2
    let bias = v(xcmp.wellc$side$level) - lowest
    let worst = (worst + bias + abs(worst - bias))/2
  end
end
let well_fwd_mv = 1e3*vecmax(late*worst)
echo "well_fwd_mv = $&well_fwd_mv"
* Count the time CQ stays low after the CFIRE edge on a uniform grid rather
* than with a measure, so a missing decision reads as the whole cycle.
linearize v(cq) v(vdd)
let half = v(vdd)[0]/2
let late = (time gt (tfire2 + tedge/2)) * (time lt tend2)
let waiting = late * (v(cq) lt half)
let grid = time[1] - time[0]
let tcmp_ns = mean(waiting)*length(waiting)*grid*1e9
echo "tcmp_ns = $&tcmp_ns"
.endc

.end
