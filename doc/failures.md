# Design failures

Each entry gives what failed, its cause and the fix. Figures name the bench and corner that showed them. Those met before harcap_amp and harcap_replica were drawn come from the schematic. The comparator entries on its leakage and decision time come from benches that simulated the extracted core with the other blocks schematic, and the layout entries are DRC counts of the drawn cells.

## Amplifier and replica

- **Too little output swing at ss_hot.** The first VCP and VCN diodes (w/l = 2/4) biased the cascodes too high, so the PMOS sources sat at 0.45 V and the sinks at 0.27 V, and the output reached only 1.02 V at ss_hot. The diodes are now 2 x 7/2 (PMOS) and 5/4 (NMOS), which leave 0.16 V and 0.15 V at ss_hot.
- **A0 of 69.9 dB at tt.** The IBIAS diode runs at 0.57 V of drain voltage while the tail runs at 0.2 V, so the tail carried 75 uA and the output branches 34 uA. The diode fingers are 23.5 um and the VBP sink fingers 23 um, which give 80 uA in the tail, 70 uA in each source and 30 uA in each branch (ota_ac 71.4 dB at tt).
- **Attenuation a below its target.** Sinks of 6 x 12.5/0.5 gave a = 0.514. Sinks of 6 x 10/0.5 give 0.53 for 0.2 dB of A0.
- **VB late at ss_cold.** VB was still 4 mV off when the VX gate opened, because VCN took its current from VBP and waited while VBP slewed down from VDD, and VB overshot to 1.03 V meanwhile. VCN now has its own reference on VBN, the VBP branch carries 20 uA and the VCP branch 10 uA, so VB settles 0.55 us after PD falls at ss_cold.

## Reset and power-down gates

- **Wells tied to the reference forward-biased the outputs.** A variant of harcap_switch whose output and C_F gates kept their isolated p-well on VREFCM drew 31.5 nA into OUTN at 0.3 V at tt and 8.3 uA at 125 C (switch_leak bench). The well sits 0.5 V above a drain at 0.3 V. The well is now tied to VREFCM through a small device in the same well only during reset, and pulled to VSS once the gates are open (switch_leak.leak_out_na 0.113 nA at ff_hot).
- **Open output gates leak 0.11 nA at 125 C.** Their drain junction is set by the width that keeps the output gate under 0.5 kOhm at ss_cold. The outputs are driven by the amplifier, so that current costs microvolts. The summing nodes and VX, which integrate their leakage, stay at 0.01 nA or less, and the leakage rows judge the two groups apart.
- **Narrow gates at mid-rail barely conduct at ss_cold.** An NMOS of w = 0.42 um between 0.8 V nodes measured 144 kOhm at ss_cold, 1.62 V, -40 C. The C_F gates use two 1 um fingers (10 kOhm, 40 ns on the summing node).

## Sequencer link

- **d_cosim refused a 1 ps output delay.** ngspice warned "output scheduled with impossible delay". The d_cosim delay is 10 ps.
- **The sequencer's registers are unknown until RSTN is pulsed.** Icarus presets its inputs to 0 at the start without an edge, so the output bridges drive half the supply until the first reset. The benches pulse RSTN low after t = 0 and start their measurements after the pulse.
- **Bench control edges a cycle late.** cm_mc drove RSTX at 825 ns and RST at 875 ns, and wake read VB for its drift figure at a fixed 800 ns, while harcap_seq releases RSTX at its 16th clock edge (775 ns) and RST at its 17th (825 ns). cm_mc now uses the sequencer's times and both benches take the moment from the net itself (RST or RSTX through half the supply). At tt the cm_mc figures stayed at 10.8 mV (cm_error), 0.022 mV and 5.27 mV (3 sigma of 30 samples, schematic), and the VB drift is -0.0019 mV (wake, schematic).

## Comparator

- **Kickback through unequal plate impedances.** When CFIRE rises, the input pair's channels pull the gates down by about 90 mV. The positive plate, behind a w = 4 um PMOS, recovered more slowly than the negative one, which gave a mean offset of -16 mV and a sigma of 3.8 mV (comp_os, tt). Compensation devices now return that charge as CFIRE rises, and the PMOS plate switches are w = 12 um.
- **SR latch loading the StrongARM.** A NAND SR latch on the StrongARM outputs added about 3 mV of offset that depended on its own state. Buffer inverters in front of a NOR latch removed it.
- **Common-mode comparisons off by 4 to 11 mV.** In a common-mode comparison the gates sit near 1.2 V, and the compensation ran ahead of the pair's turn-on. A wider tail (w = 8 um) and THCx switches of w = 6 um bring every mode within 2 mV of its nominal trip point at tt, ss_hot and ff_hot. At ss_cold the THCL and THCH comparisons still sit 5.1 and 6.2 mV off (copies of the comp_os deck with CSEL set for those modes, schematic). The cause has not been traced. In the whole circuit at ss_cold (selftest bench with THCL and THCH swept by hand, extracted core) the THCL comparison trips with the output common mode 2.2 to 4.7 mV above THCL, and with VREFCM moved 35 mV the right answer holds with at least 3 mV to spare (2 to 3 mV at ss_hot). The tester-mode rows are met at every corner, but these margins are smaller than the comparator's mismatch, so they bound the tester's common-mode accuracy. (These figures are of the schematic comparator; the extracted one follows below.)
- **A `>` in a control-block `let` is read as a redirection.** The bench uses `gt`.
- **6.0 uA asleep at ff_hot from the comparator's logic.** At ff, 1.98 V and 125 C an off PMOS leaks 220 nA per um of width at l = 0.15 um, 8.2 nA at 0.18 um, 1.15 nA at 0.20 um and 0.029 nA at 0.25 um, while an off NMOS of 0.15 um leaks 0.2 nA per um (single-device decks). Per-device currents of the sleep bench at ff_hot put 6.14 uA on the comparator's PMOS and 0.146 uA on the injector's, where the bench read 6.01 uA in all. Every logic PMOS of the comparator and the injector's driver PMOS are now 0.25 um long, and the sleep bench gives 0.065 uA at ff_hot. The precharge PMOS stay at 0.15 um, because they conduct while CFIRE is low, and the plate-switch PMOS leak towards the references, not VDD.
- **Longer PMOS slowed the decision.** With every logic PMOS at 0.25 um and the same W/L, the decision time (comp_os.tcmp_ns) grew from 1.34 to 1.79 ns at tt and from 1.62 to 2.25 ns at ss_hot. The FIRE edge came 0.12 ns later behind 2.8 times the gate area, and the latch buffers turned on 0.2 to 0.3 ns later. The FIRE and FIREC drivers are now 8/0.25 um PMOS with a 1 um input NMOS, the latch buffers 1.2/0.18 um, the SR latch PMOS 1.7/0.25 um with 1 um set NMOS, which gives 1.28 ns at tt and 1.66 ns at ss_hot for 0.065 uA asleep at ff_hot instead of 0.042 uA. FIRE's driver has since grown (next item).
- **The tester's common-mode answer wrong at the slow corners, extracted.** With every leaf extracted, selftest_vrefcm_margin failed at ss_cold and ss_hot with VREFCM at 0.765 V: the THCL comparison answered that the output common mode sat below THCL, which it did not, because the common mode at the firing was only 1.6 to 3.1 mV above THCL (selftest bench in the last whole run of the models configuration before this change). Two causes added up. The extracted FIRE net carries more wiring than the schematic's, so the compensation channels gave back their charge before the input pair had formed its own, and the trip point moved. And in a common-mode hold the P plate stepped from THCx to OUTP, drawing about 100 fC from OUTP alone, while the N plate had sampled OUTN before; the amplifier's slow differential recovery left OUTN about 5 mV above that sample. The attempts, each judged by the same row's selftest runs on the extracted leaves and by copies of the comp_os deck set for the THCL comparison (extracted comparator, no mismatch):
  1. The layout balanced again (the input units in the order N then P, VREFCM ending west of the gate switches, PLATEN's tracks clear of the channel): the THCL trip error at ss_cold fell from 7.0 to 2.9 mV, and the row still failed at both slow corners.
  2. FIRE's driver four times FIREC's (PMOS 32 um, NMOS 8 um, with a 3 um and 5.1 um first stage), so the pair's channels form before the compensation lets go: trip errors -2.3 to +4.2 mV over the four corners, and the row met at ss_hot but still failed at ss_cold.
  3. In a common-mode hold the P plate is first precharged from THDLP, near OUTP after the test injection, and is switched to OUTP only after a four-inverter delay of HOLD (HDLY4): trip errors -0.52 to +0.31 mV, and selftest_vrefcm_margin, selftest and the range-1 and test-output rows are met at ss_cold and ss_hot with VREFCM at 0.765 and 0.835 V, and at tt and ff_hot. comp_offset stays 3.10 mV sigma (30 samples, tt, extracted), and harcap_comp grew from 49,215 to 57,161 um2.

## Tester mode and sequencer

- **Test output 5% short on the extracted core.** The selftest bench gave 0.950 V at tt and 0.944 V at ff_hot instead of 1.0 V, so the comparison against 0.95 V failed and PASS stayed low. The extracted harcap_amp carries about 30 fF of wiring from each summing node to its output in parallel with C_F (and C_I about 140 fF in the same proportion, so the gain stays 4.987), while the schematic C_T had no such share. With the schematic amplifier the same bench gave 0.998 V. C_T is now w = 12, l = 12.65 um (0.315 pF), and the selftest bench gives 1.000 V at tt and 0.994 V at ff_hot.
- **A control-block vector hid a net.** `let done = ...` in the selftest deck replaced the vector of the net DONE, so the waveform file held a constant. The flags are named done_flag and pass_flag.
- **The bridges read high before d_cosim runs.** DONE and PASS sit at the supply at t = 0, so a check of the last sample alone would pass a sequencer that never ran. The selftest figures require DONE to have been low first.
- **Four flip-flops on the running clock drew 3.14 uA asleep.** With EN and TM each through two flip-flops on the free-running clock, the flow's power report gave 3.14 uA at ff_100C_1v95 (0.86 uA of it leakage) and 2.08 uA at tt_025C_1v80. Only EN's first stage now runs on the free-running clock, and its output also enables the clock gate, so the second stage and TM's stages see edges only from the wake-up on. TM is read one cycle after power-down is released, when both of its stages have been clocked. The logic draws 1.64 uA at ff_100C_1v95 and 0.74 uA at tt_025C_1v80 asleep (flow bench, routed design).
- **The cell library's SPICE reads the sleep current low.** The sequencer's routed netlist on the kit's cell SPICE gave 0.40 uA at tt and 1.47 uA at ff_hot asleep (sleep_logic bench), half the flow's Liberty figure at tt. That SPICE has no junction areas and no wiring inside the cells. The bench now simulates every logic cell from its extracted layout (capacitance only), listed by scripts/seq_spice.py, and gives 0.78 uA at tt and 1.92 uA at ff_hot. About 90% of it is the running clock inside EN's first synchroniser flip-flop and the clock gate (0.98 and 0.80 uA at ff_hot, by a supply ammeter on each cell type in a copy of the deck); with the clock stopped it is 0.18 uA.
- **Fill and tap cells simulated from their netlist.** signoff reported sleep_logic as met on the schematic, because the cell list for extraction held only the types of 6_final.v, so the fill and tap cells of the layout came from the kit's SPICE. scripts/seq_spice.py now lists every cell type of 6_final.def.
- **The routed netlist went stale with the reset length.** The reset was shortened twice in one day, and the committed transistor netlist of the first change no longer matched the routing of the second, so the flow bench's own comparison failed until `make seq-spice` was run again.
- **Fill and tap cells missing from the routed Verilog.** The flow's 6_final.v leaves out the layout-only cells, so scripts/seq_spice.py takes them from 6_final.def and checks that each has no signal pin. The kit's tap and fill subcircuits are empty.
- **Clock tree buffers on the free-running clock.** The stock tree builder put 9 buffers on CLK, 3 of them delay buffers that balanced it against the gated branch, and all of them toggled while asleep (about 16 uA at ff_100C_1v95). The tree is built behind the clock gate only, from clkbuf_2 cells with no delay buffers and no dummy load.
- **Hold buffers from the setup uncertainty.** The 0.5 ns clock uncertainty also applied to hold, and the flow inserted 39 to 43 hold buffers. The uncertainty is for setup only, and the flow's 0.1 ns hold margin stands for it on hold.
- **OpenSTA crashes.** `sta::max_fanout_violation_count` segfaults on this design, so the flow bench counts slew and capacitance violations only. Power reported after timing in the same session, with the gate's arc disabled, segfaults in `Power::findActivity`, so each report is its own OpenROAD run.
- **Slack in seconds.** `sta::worst_slack_cmd` returns seconds, and the first reports printed 0.0000 ns. The script scales to ns.
- **An asynchronous sleep from EN left the registers unknown.** To let a falling EN act without a clock, the sequencer's gated registers were reset by RSTN and EN together. With EN low from power-up that reset never changes, so Icarus never applied it: the reset test counted 11 unknown outputs, and the whole-circuit benches would have started undefined. The change was withdrawn; a falling EN acts at the third clock edge, and the datasheet asks for CLK to run three cycles after EN falls.
- **Tester mode passed test outputs up to 1.064 V.** With VTH - VTL at 1.07 V, which gives a test output of 1.057 to 1.060 V in range 0 and 1.062 to 1.064 V in range 1, PASS rose at every corner in range 0 and at ss_cold in range 1 (rows selftest_high_outside and selftest_high_outside_range1, selftest bench, every leaf extracted). The 0.95 V edge and both inside cases held. As a comparison's tracking starts, the comparator's gates return to VREFCM and its plates rejoin OUTP and OUTN from the levels of the comparison before, so the plates draw charge from the outputs and the differential output moves by up to 45 mV (tt). After two cycles of tracking the comparison against 1.05 V sampled it 9.3 to 15.5 mV short of its settled value in range 0 and 2.4 to 5.9 mV short in range 1, where the larger feedback factor recovers faster. The common-mode comparisons sampled OUTP up to 6.0 mV low, one cycle after their P plate joined it in the hold, and OUTN up to 3.9 mV high. The attempts, each judged by every selftest row at ss_hot:
  1. Every comparison of 8 cycles, tracking for 6, switching over for 1 and firing for 1: the differential samples came within 0.75 mV of the settled output, and every row was met, but the common-mode comparisons still took OUTP 3.5 to 3.9 mV low. The routed sequencer of this version drew 2.0003 uA asleep at ff_hot (sleep_logic) against its 2.0 uA share.
  2. Common-mode comparisons tracking for 5 cycles and holding for 2: OUTP 1.1 to 1.3 mV low at their firing.
  3. Common-mode comparisons tracking for 4 cycles and holding for 3, differential ones as in the first attempt: OUTP within 0.55 mV at the firing and OUTN within 0.47 mV at the end of tracking, and every row met at ss_hot. This is the design. Over every selftest run at the four corners the differential samples are within 0.77 mV and the common-mode ones within 0.71 mV of the outputs' settled values, and DONE rises 0.8 us later than before (3.18 us after EN in range 0, 4.58 us in range 1).
- **The sequencer's sleep current moved with the netlist's mapping.** The same logic, written once with a helper function for the common-mode bit and once without it, went through the flow to two different netlists, which drew 1.998 uA and 1.979 uA asleep at ff_hot (sleep_logic). The second is committed. Changes that alter no synthesised logic, such as comments, give the same netlist. The logic's share has about 20 nA of margin at ff_hot.

## Second range

- **Parking switch over its limit.** A parking switch of w = 0.42 um measured 28 kOhm at ss_cold, 1.62 V, with its body on VREFCM, against the plan's 20 kOhm, and in weak inversion it saturated near 0.3 uA, far below the current of C_B while the output slews. It is now w = 2 um, 6.4 kOhm at ss_cold (switch_leak.ron_park_kohm, schematic).
- **A chord resistance read past saturation.** The first closed-resistance figures of the bank and parking switches used +-1 uA test currents, and the parking switch dropped +51 mV one way and -4 mV the other, because past its saturation current it is a current limit, not a resistor. The bench now reads the chord at +-0.5 uA on the wider switches.
- **No operating point for cm_loop at ff_hot.** Once the parking switch was widened, the cm_loop operating point failed at ff_hot in range 0 (every node NaN, gmin and source stepping both failed). tb/ac_fixture.inc now gives the bank plates a nodeset at VREFCM.
- **The range-1 step kicked the output common mode out of its band at ss_cold.** The wake bench gave t_cm = 2.044 us at ss_cold in range 1 against the 2 us of the wake row, because the 0.5 V output step, which needs twice the input step of range 0, kicked the output common mode +9 then -10.9 mV (range 0 4.8 mV, other corners 6 to 8 mV). The summing nodes jumped about 75 mV and the input pair switched fully. The folded branch on the side that took the whole 80 uA tail then starved, because each PMOS source gave only 70 uA, so the two outputs slewed with unequal currents. The attempts, each run as the wake bench at ss_cold in range 1 on the schematic:
  1. The bank switch at w = 1 and w = 6 um left the kick at 11.8 and 10.4 mV.
  2. Twice VB's decoupling raised it to 11.5 mV.
  3. PMOS sources of 80 and 75 uA brought it to 3.4 and 5.9 mV, with ota_ac at 65.5 and 68.2 dB at ss_hot. The design review then stepped the output by 1 V and by 2 V: with 75 uA sources the common mode left its band by up to 16 mV in range 1 and by 17 mV for the 2 V step in range 0 at ss_cold.

  The tail is now 60 uA (12 units, the replica's 3) under the 70 uA sources, so each folded branch keeps 10 uA when the pair switches fully. In copies of the review's deck at ss_cold (schematic) the 2 V step kicks the common mode 3.7 mV in range 0, and the 1 V step 6.7 mV in range 1. ota_ac gives 64.4 dB at ss_hot (schematic), the cost of the smaller tail. A 2 V step in range 1 still kicks 13.6 mV at ss_cold and 16.1 mV at ss_hot for about 20 ns, because the summing node then rises 0.37 V and the bank switch on that side loses most of its gate drive. That case is in the design review, not in a row.
- **The logic benches would not build.** The bench and the reset test connect the sequencer by name with `.*`, and lacked the new pins, so neither elaborated. Both now carry RANGE, BANK and INJ2.
- **A clipped model output hid a failing part.** The logic bench's analog model first clipped the differential output at 1.0 V, so a part at 1.1 V read as good and the comparison against 1.05 V could not fail. The model clips at 1.3 V.
- **The range-1 figures tied on one clock edge.** The selftest figures waited for CFIRE to fall before INJ2 rose, but both move at the same edge. The first answer is read at the first fall of CFIRE after its firing.
- **A rest-condition slip went uncaught.** A copy of the sequencer with INJ2 left out of the clock gate's rest condition passed the logic bench, because its upset case forced INJ high with INJ2 and kept the gate open. The bench now upsets INJ2 alone.
- **make seq-spice could not refresh a stale netlist.** It ran the flow first, and the flow bench fails while the committed transistor netlist differs from the routing. The flow script now writes that netlist into tb/ when make seq-spice asks, and compares it otherwise.

## Faster wake

The wake was 0.93 us after EN at ff_hot, set by the 16-cycle reset that waited for VB (0.55 us after PD at ss_cold) and by a 10 to 11 mV dip of the output common mode when the output gates opened at 1.98 V. The attempts below were run as a copy of the wake bench that also writes the bias lines, at the four corners, on the schematic in a scratch copy of the project.

- **Boost switches on every bias line overshot.** NMOS pulls on VBP and VCP, PMOS pulls on VCN and VBN, all on for four cycles under a 7-cycle reset, drove VCN 825 mV and VB 243 mV past their final values at ff_hot, and VB was still 12.8 mV off when the VX gate opened at ss_cold, which left the output common mode 96.7 mV from VREFCM.
- **A boost on VBN alone left VX behind VB.** With one PMOS (w/l = 2/2) into VBN for three cycles, every mirror slewed its line faster and VB was within 1 mV at the opening of the VX gate at every corner (-0.46 to +0.58 mV), but VB then rose 480 mV in 20 ns at ss_cold. VX followed through the 20 kOhm VX gate about 50 ns late, so the sinks lagged their sources, the outputs held by the output gates rose 278 mV, and the idle bank plate moved 102 to 160 mV from VREFCM against its 100 mV row. A VX gate two and four times as wide closed the lag but moved the settled common mode by -4.0 and -7.5 mV at ff_hot with its charge.
- **VB tied to VBN during the boost was too close at ss_hot.** VB settles 55 to 70 mV above VBN at every corner, so an NMOS (w = 2 um) from VB to VBN while BOOST is high leaves the replica little to move, and the bank plate stayed within 21.5 mV. With a 7-cycle reset, VB was still 0.93 mV (VBN boost w/l = 3/2) to 1.07 mV (4/2) off at ss_hot when the VX gate opened, against the 1 mV row. The reset is now 8 cycles, and VB is within 0.24 mV at every corner (wake bench, every leaf extracted).
- **Half-size dummies alone did not remove the release dip.** Dummies on OUT_OPEN beside the output gates brought the dip at ff_hot only from 11.3 to 10.0 mV, because the output well's fall from VREFCM to VSS carried the rest through the outputs' drain junctions within a nanosecond. The well now falls over about 50 ns through a w/l = 0.42/8 NMOS, and the output gates close over 2 ns from a w/l = 0.42/1 driver, so their channel charge leaves through VREFCM. The dip is 5.1 mV at ff_hot (scratch copy, schematic).
- **The boost overshoots from a charged start (open).** The boost was sized for VB and VX drained to 0 V, the wake bench's start. From a start with VB partly charged (cm_mc begins at 0.49 V under power-down), the boost lifts VBN to 1.05 V at ss_cold, about 0.41 V above its final value, VB follows it to 0.87 V through the tie, and VB is still 3 mV high when the VX gate opens 200 ns after BOOST falls (a copy of the cm_mc deck at ss_cold that saves the bias lines). VB then goes on falling with VX let go, so VX - VB at the end of the reset is 1.19 mV nominal at ss_cold and spans -0.57 to 3.07 mV over 30 mismatch samples, against the 3 mV that the row holds at tt (`make crossings`, extracted leaves). In the wake bench at ss_cold, BOOST's fall kicks VB about 155 mV up from its final value and the outputs about 140 mV, which moves the parked bank plates 78.7 mV against the 100 mV of the bank_plate row (sign-off run); all of it has settled when the VX gate opens. The repair is a boost that cannot lift VBN far above its final value, such as a second diode switched in with the boost current; it is left to the rework of the bias start for the longer amplifier devices, and the crossing's miss is recorded in doc/corners.md.
- **The mode-change bench no longer dropped EN within the reset.** With the 8-cycle reset the RSTX edge falls 0.43 us after EN, before the sequencer sees an EN drop at 0.41 us. EN now drops at 0.21 us.
- **d_cosim stops on a vector of the wrong width.** A wrapper with 14 output bits behind bridges for 13 ends ngspice with a fatal error, so the BOOST bridge and the wrapper's bit change together.

## Sleep current

- **10 uA drawn while asleep.** In power-down the bench bias current still flowed through the replica's always-on pass device into the VBN pull, so harcap drew 10.03 uA with EN low (sleep bench at tt, old netlist). The IBIAS pin now reaches the replica's diode only through a gate in harcap_switch that opens with PD, and the benches feed IBIAS from a PMOS mirror whose output stops at its compliance. The sleep bench gives 0.027 uA at tt.
- **A plain NMOS bias gate drops 0.49 V at ss_cold.** With its body on VSS, the IBIAS gate left the pin at 1.12 V and the mirror 1.3% short of its current at ss_cold (operating point of a scratch deck). The gate sits in an isolated p-well with its body on the replica side, and drops 39.9 mV there (switch_leak.ibias_drop_mv).
- **Off-state leakage of 0.15 um PMOS at ff_hot.** A 0.15 um PMOS leaks about 150 nA per um of width when off at 125 C, where a 0.25 um one leaks about 0.06 nA. The gate drivers of harcap_switch drew 1.03 uA of the 7.03 uA asleep at ff_hot (sleep bench). Their PMOS are now 0.25 um long with the same W/L, which leaves 8 nA. The comparator's share is described under Comparator.
- **A planted fault aimed at a failing row is refused.** The first re-aimed circuit fault strapped the IBIAS gate to VDD, to be caught by the sleep row, but that row already failed at ff_hot, so the fault could not turn a passing item into a failing one. The fault now straps the P-side C_F gate to VDD and is caught by open_gate_leakage at every corner.

## Model

- **Open-loop DC sweeps too slow and fragile.** A DC sweep of a free output with the released blocks fell back to gmin stepping at every point (about 6 minutes at tt, and whether it converged depended on instance order). Forcing the output and reading its current still took 9.7 minutes, even with itl2 = 1000. The swing is now taken from a slow triangular transient ramp on one output, with the rising and falling passes averaged to cancel the charging current (about 8 s).
- **One exponential per rail made the model too linear.** With a single triode-edge term the model gave -132 dBc at 1.6 Vpp, because the transistors' output conductance bends gradually (about 5% at 1.2 V). A second, softer bend term per side is fitted with the edge by damped least squares.
- **The common-mode pole was unreadable from the outputs.** Capacitive feedthrough makes the real part of the output-driven response peak. The pole is read from the sinks' transconductance with VX driven.
- **The first model faults broke the fit instead of moving a figure.** NMOS cascodes drawn at L = 0.15 or 0.25 um dropped ota_ac to 44 dB, but the swing fit then failed and the bench exited non-zero, which is no catch; L = 0.5 um reached only 68.7 dB. The planted fault is a capacitor-map slip, caught by the fitted C_I/C_F.
- **OpenVAF rejects limexp inside analog functions.** The model uses its own exponential that goes on as its tangent past an argument of 40.
- **ngspice writes wrdata headers in upper case for some vectors.** The model bench's reader ignores case.

## Layout

- **N-well spacing.** The PMOS rows' wells were drawn 0.3 um apart (nwell.2a in both decks). The wells now extend 0.8 um, so neighbouring PMOS rows share one well.
- **MIM spacing.** Bottom plates 0.54 to 0.6 um apart gave 56 capm.2b errors in the KLayout deck and 7,538 in Magic. The array pitch is now 15.1 by 13.6 um.
- **Vias under the MIM.** A via2 under a capacitor breaks capm.8 (403 errors in Magic). Each bottom plate is tapped beside its capacitor, 5.75 um from its centre.
- **Narrow metal5 at the track ends.** The via4 landing pads stood out past the ends of the top-plate tracks (96 m5.1 errors). The tracks now run 1 um past the last via.
- **Notches in the gate straps.** The PMOS generator places its gate contacts 0.045 um lower than the NMOS one, so a strap drawn at the NMOS offset left metal1 notches (80 m1.2 errors in KLayout, 400 in Magic). The offset is set for each device type.
- **A stale layout after a script error.** Magic exits 0 after a Tcl error and leaves the old GDS in place, so a broken script would have had an old layout judged. The script now deletes its outputs first and exits 1 on any error.
- **Area inflated by the MIM generator.** The generator leaves a FIXED_BBOX property on the cell being edited, which Magic wrote as a 125 by 39 um boundary, so the area figure read 50,669 um2 for harcap_amp (42,174 um2 drawn). The script clears the property before writing.

## Drawn leaves

These were met while drawing harcap_switch, harcap_inject and harcap_comp with the procedures of layout/harcap_draw.tcl, each caught by its own configuration (`signoff run --only drc,lvs,lef`).

- **A p-tap under the deep n-well became an n-tap.** Magic turns psd painted before a deep n-well into nsd, so the first isolated rows tied their wells to nothing and the devices' bodies extracted on VSS. The row procedure now paints the deep n-well and its n-well ring first and the tap ring after them.
- **The LEF held no pins.** The labels of the spines were not ports, so the lef check found no PIN for any port. Each port label is now made a port where it is drawn.
- **Tap rings fixed the cell's bounding box.** The kit's guard ring, like the MIM generator, leaves a FIXED_BBOX property on the cell, so the LEF of harcap_switch came out 5.46 by 13.78 um, its spines were placed over the rows, and harcap_inject's GDS carried a stray boundary beside the cell. Each script clears the property before it measures the cell and writes it.
- **The n-well ring's tie shorted VDD to narrow rows' drains.** The shared row ties the n-well ring of an isolated row one track pitch above the middle of the devices, and in a row under 1.2 um wide that VDD track lay on the first drain track (LVS of harcap_switch: VDD shorted to VB, VCMI and IBIAS_REP). harcap_switch draws its isolated rows with a procedure of its own that ties the ring below the gate tracks.
- **Two-finger short devices alternate their gate contacts.** Under 0.26 um the generator puts every second finger's gate contact on top, at a 0.48 um pitch, so strips drawn at l + 0.29 um landed on it and the whole output row was shorted. The switch's rows use the real pitch, join the second gate with a poly bridge and narrow their strips clear of the top contact, whose metal is enlarged to its minimum area (m1.6).
- **A via off the 5 nm grid lost its cut.** A via1 centred 2.5 nm off the grid snapped to 0.255 um, under the via size, and one source of XOUTP was open in LVS. The strip offsets keep via centres on the grid.
- **Devices of a mirrored row stayed behind.** After `select area` Magic selects an expanded subcell's paint rather than the instance, so the flip and move of harcap_inject's N side left its devices 1000 um away (DRC and LVS). The script unexpands before selecting.
- **Wiring in parallel with C_F.** The first extraction of harcap_switch put 3.7 fF from SUMP to OUTP, which took the gain at tt to 4.947 against the 4.95 row. Short devices are aligned to the row's top, the summing-node tracks come first in the output row, and VREFCM runs between the SUMP and SUMN spines, which leaves 0.69 and 0.89 fF.
- **The comparator's extracted offset.** The first drawing of harcap_comp gave a 16.6 mV offset at tt (comp_os, extracted), because its P and N halves saw unequal wiring. Each matched row is now drawn as a P half and its mirrored N twin, the two halves swapped in the second row of each group, with the spines of the east side in the mirrored order of the west, which gives 0.29 mV.

## Benches and tools

- **A signoff deck run by hand gives other figures.** signoff runs its decks with `set ngbehavior=hsa`, so a deck copied out of build/signoff/ must set it too.
- **A long bench line is shortened.** signoff prints at most about 30 figures on a bench's summary line and ends it with "and 2 more", which the crossing page first read as a failed run (switch_leak), and it hid the range-1 first step's figure (selftest). The page now reads the figures shown and takes a row's figure from the row's own verdict where the line left it out.
- **`--at range=1` holds a range-1 run to the gain-of-5 rows.** `make sim RANGE=1` first passed `--at range=1` to the wake bench, so the specification's gain rows judged the gain of 2.5 and the command failed. The wake and model benches have range-1 twins (wake_range1, model_range1) that carry the range-1 rows, and `make sim RANGE=1` and `make model RANGE=1` run those.
- **A parameter named `ln` clashes with the kit's models.** Bench parameters avoid the names of functions in the model files.
