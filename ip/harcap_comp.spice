* harcap_comp
.subckt harcap_comp VDD VSS VREFCM OUTP OUTN THDLP THDLN THDHP THDHN THCL THCH CTRK CSEL0 CSEL1 CFIRE CQ
* CQ is high when GATEP ends above GATEN, that is when the differential output
* is below THDxP - THDxN or when the output common mode is above THCx.
* The logic PMOS are 0.25 um long, because an off 0.15 um PMOS leaks about 0.2 uA per
* um at ff_hot while the logic holds its state asleep. Most keep the W/L of their 0.15 um
* originals. The latch buffers' PMOS are 0.18 um (8 nA per um at ff_hot), because a
* 0.25 um PMOS turns on late on the falling latch node and costs 0.2 ns of decision time.
* The precharge PMOS stay at 0.15 um, because CFIRE is low asleep and they conduct.

* input buffers
XBTRK1 TRKB CTRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBTRK2 TRKB CTRK VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XBTRK3 TRK TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBTRK4 TRK TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XBFIRE1 FIREB CFIRE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ drives the 32 um FIRE and 8 um FIREC PMOS
XBFIRE2 FIREB CFIRE VDD VDD sky130_fd_pr__pfet_01v8 w=5.1 l=0.25 ad=1.48 as=1.48 pd=10.78 ps=10.78    $ 0.25 um against sleep leakage
XBFIRE3 FIRE FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ drives the tail and four precharge gates
XBFIRE4 FIRE FIREB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58    $ 0.25 um against sleep leakage, four times FIREC's driver
XBSEL1 DIFF CSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBSEL2 DIFF CSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XBSEL3 CM DIFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBSEL4 CM DIFF VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XBSEL5 SELL CSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBSEL6 SELL CSEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XBSEL7 SELH SELL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBSEL8 SELH SELL VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage

* delayed track for the plate switches
* The plate switches open about 1 ns after the gate switches, so the sampled
* charge is set by the gate switches alone (bottom-plate sampling).
XDLY1 DLY1 TRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ long channel for delay
XDLY2 DLY1 TRK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY3 DLY2 DLY1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDLY4 DLY2 DLY1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY5 TRKDB DLY2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDLY6 TRKDB DLY2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XDLY7 TRKD TRKDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDLY8 TRKD TRKDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage

* delayed hold, which orders the P plate's precharge and its switch to OUTP
XHDLY1 HDLY1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHDLY2 HDLY1 HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XHDLY3 HDLY2 HDLY1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHDLY4 HDLY2 HDLY1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XHDLY5 HDLY3 HDLY2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHDLY6 HDLY3 HDLY2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XHDLY7 HDLY4 HDLY3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHDLY8 HDLY4 HDLY3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage

* arm latch, set by CTRK and cleared by CFIRE
* CTRK and CFIRE are both low in the switch-over cycle as well as when idle,
* so ARM keeps the threshold switches closed from the end of tracking to the
* end of the firing cycle. Its state is undefined until the first CTRK.
XARM1 ARM FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XARM2 ARM ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XARM3 ARMS1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18    $ 0.25 um against sleep leakage
XARM4 ARM ARMB ARMS1 VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18    $ 0.25 um against sleep leakage
XARM5 ARMB TRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XARM6 ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XARM7 ARMS2 TRK VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18    $ 0.25 um against sleep leakage
XARM8 ARMB ARM ARMS2 VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18    $ 0.25 um against sleep leakage

* hold phase, after the delayed track and until CFIRE falls
XHLD1 ARMFIRE ARMB ARMS3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHLD2 ARMS3 FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHLD3 ARMFIRE ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XHLD4 ARMFIRE FIREB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XHLD5 HOLDB TRKB HLDS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XHLD6 HLDS1 TRKDB HLDS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XHLD7 HLDS2 ARMFIRE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XHLD8 HOLDB TRKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XHLD9 HOLDB TRKDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XHLD10 HOLDB ARMFIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XHLD11 HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHLD12 HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage

* enable of the OUTP switch, delayed track when differential, delayed hold when common mode
XEPO1 PTRACKB TRKD EPOS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEPO2 EPOS1 DIFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEPO3 PTRACKB TRKD VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XEPO4 PTRACKB DIFF VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XEPO5 PHOLDB HDLY4 EPOS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEPO6 EPOS2 CM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEPO7 PHOLDB HDLY4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XEPO8 PHOLDB CM VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XEPO9 EPOUT PTRACKB EPOS3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEPO10 EPOS3 PHOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEPO11 EPOUT PTRACKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XEPO12 EPOUT PHOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XEPO13 EPOUTB EPOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEPO14 EPOUTB EPOUT VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage

* enables of the differential thresholds, in hold
XETL1 ETHDLB HOLD ETLS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XETL2 ETLS1 DIFF ETLS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XETL3 ETLS2 SELL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XETL4 ETHDLB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XETL5 ETHDLB DIFF VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XETL6 ETHDLB SELL VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XETL7 ETHDL ETHDLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XETL8 ETHDL ETHDLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XETH1 ETHDHB HOLD ETHS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XETH2 ETHS1 DIFF ETHS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XETH3 ETHS2 SELH VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XETH4 ETHDHB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XETH5 ETHDHB DIFF VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XETH6 ETHDHB SELH VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XETH7 ETHDH ETHDHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XETH8 ETHDH ETHDHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage

* enable of the THDLP switch, in differential hold, and in common-mode hold until HDLY3 falls
* In a common-mode comparison the P plate is precharged from THDLP, near OUTP after the test
* injection, because its full step from THCx drew about 100 fC from OUTP alone. The amplifier's
* slow differential recovery then held OUTN 5 mV above the level that the N plate had sampled.
XEPL1 ETPLB HOLD EPLS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEPL2 EPLS1 DIFF EPLS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEPL3 EPLS2 SELL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEPL4 EPLS1 CM EPLS3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEPL5 EPLS3 HDLY3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XEPL6 ETPLB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XEPL7 ETPLB DIFF EPLS4 VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18    $ wide in series, to end the precharge quickly
XEPL8 ETPLB SELL EPLS4 VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18
XEPL9 EPLS4 CM VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18
XEPL10 EPLS4 HDLY3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18

* enables of the common-mode thresholds, P plate in track and N plate in hold
XECPL1 ETCPLB TRKD ECPLS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XECPL2 ECPLS1 CM ECPLS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XECPL3 ECPLS2 SELL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XECPL4 ETCPLB TRKD VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECPL5 ETCPLB CM VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECPL6 ETCPLB SELL VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECPL7 ETCPL ETCPLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XECPL8 ETCPL ETCPLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECPH1 ETCPHB TRKD ECPHS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XECPH2 ECPHS1 CM ECPHS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XECPH3 ECPHS2 SELH VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XECPH4 ETCPHB TRKD VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECPH5 ETCPHB CM VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECPH6 ETCPHB SELH VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECPH7 ETCPH ETCPHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XECPH8 ETCPH ETCPHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECNL1 ETCNLB HOLD ECNLS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XECNL2 ECNLS1 CM ECNLS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XECNL3 ECNLS2 SELL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XECNL4 ETCNLB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECNL5 ETCNLB CM VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECNL6 ETCNLB SELL VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECNL7 ETCNL ETCNLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XECNL8 ETCNL ETCNLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECNH1 ETCNHB HOLD ECNHS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XECNH2 ECNHS1 CM ECNHS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XECNH3 ECNHS2 SELH VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XECNH4 ETCNHB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECNH5 ETCNHB CM VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECNH6 ETCNHB SELH VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage
XECNH7 ETCNH ETCNHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XECNH8 ETCNH ETCNHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage

* input capacitors, top plate on the gate
XCP GATEP PLATEP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCN GATEN PLATEN sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate bias switches to VREFCM, isolated p-well
* Each switched well follows its source while the switch is closed and is
* pulled to VSS while it is open, so no junction is forward biased whatever
* the plates and gates swing to.
XSGP GATEP TRK VREFCM WELLG sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ small for low charge injection
XSGN GATEN TRK VREFCM WELLG sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWGON WELLG TRK VREFCM WELLG sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XWGOFF WELLG TRKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* P plate to OUTP, transmission gate with isolated n half
XSOPN PLATEP EPOUT OUTP WELLOP sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSOPP PLATEP EPOUTB OUTP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58    $ wide to match the N plate impedance at 1.3 V
XWOPON WELLOP EPOUT OUTP WELLOP sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XWOPOFF WELLOP EPOUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* N plate to OUTN, same gate in delayed track
XSONN PLATEN TRKD OUTN WELLON sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSONP PLATEN TRKDB OUTN VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XWONON WELLON TRKD OUTN WELLON sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XWONOFF WELLON TRKDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* differential thresholds, PMOS above 1.2 V and NMOS below 0.4 V, THDLP also as the precharge
XSTLP PLATEP ETPLB THDLP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSTHP PLATEP ETHDHB THDHP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSTLN PLATEN ETHDL THDLN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTHN PLATEN ETHDH THDHN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode thresholds, isolated p-wells
XSCPL PLATEP ETCPL THCL WELLCPL sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ low plate impedance against the kickback
XWCPLON WELLCPL ETCPL THCL WELLCPL sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XWCPLOFF WELLCPL ETCPLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSCPH PLATEP ETCPH THCH WELLCPH sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWCPHON WELLCPH ETCPH THCH WELLCPH sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XWCPHOFF WELLCPH ETCPHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSCNL PLATEN ETCNL THCL WELLCNL sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWCNLON WELLCNL ETCNL THCL WELLCNL sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XWCNLOFF WELLCNL ETCNLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSCNH PLATEN ETCNH THCH WELLCNH sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XWCNHON WELLCNH ETCNH THCH WELLCNH sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XWCNHOFF WELLCNH ETCNHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* StrongARM input pair, two interleaved halves a side
XINP1 DRAINP GATEP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 8 um2 a side for 1.8 mV pair sigma
XINP2 DRAINP GATEP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINN1 DRAINN GATEN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINN2 DRAINN GATEN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL TAIL FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ fast turn-on keeps pace with the compensation

* gate charge compensation
* These channels vanish as CFIRE rises while the input pair forms its own, so
* the gate common mode hardly moves and the unequal plate impedances (PMOS on
* the P plate, NMOS on the N plate) cause no offset. FIRE's driver is four times FIREC's,
* because the pair's channels form only once the tail has pulled TAIL down. With equal drivers
* the compensation released its charge first, and the common-mode trip point moved by 4 mV at
* ss_cold and -2 mV at tt.
XBCMP1 FIREC FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBCMP2 FIREC FIREB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ a quarter of the FIRE driver
XCMPP1 FIREC GATEP FIREC VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ 6 um2 a side against 8 um2 of input pair
XCMPP2 FIREC GATEP FIREC VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCMPN1 FIREC GATEN FIREC VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCMPN2 FIREC GATEN FIREC VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled latch
XLNP LATCHP LATCHN DRAINP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNN LATCHN LATCHP DRAINN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPP LATCHP LATCHN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPN LATCHN LATCHP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while CFIRE is low
XPRLP LATCHP FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRLN LATCHN FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRDP DRAINP FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRDN DRAINN FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch buffers, so the state of CQ never loads LATCHP and LATCHN unequally
XSBP1 SETP LATCHP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSBP2 SETP LATCHP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.35 as=0.35 pd=2.98 ps=2.98    $ 0.18 um turns on early as LATCHP falls
XSBN1 SETN LATCHN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSBN2 SETN LATCHN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.35 as=0.35 pd=2.98 ps=2.98    $ 0.18 um turns on early as LATCHN falls

* SR latch holds CQ between firings
XSRP1 QB SETP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ wide for a fast set against the longer PMOS
XSRP2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSRP3 SRS1 SETP VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage, only holds the state
XSRP4 QB Q SRS1 VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage, only holds the state
XSRN1 Q SETN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ wide for a fast set against the longer PMOS
XSRN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSRN3 SRS2 SETN VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage, only holds the state
XSRN4 Q QB SRS2 VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98    $ 0.25 um against sleep leakage, only holds the state
XOUT1 CQ QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUT2 CQ QB VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.25 ad=0.96 as=0.96 pd=7.18 ps=7.18    $ 0.25 um against sleep leakage

.ends
