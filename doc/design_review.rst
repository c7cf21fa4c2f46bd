Design review
=============

The architecture was reviewed before any circuit was designed, with the specification and
the plan as the only input. Concrete cases were worked through the plan by hand and from
the PDK's model files, and only faults that could be shown with a failing case were kept.
Nothing was simulated in that review. The table gives each case, the fix that the
design carries, and the row or run that covers it now. Every row named here is built and
judged in CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A common-mode comparison that switches both input capacitors from the outputs to the
       same threshold sees only the differential output, so PASS is raised with the output
       common mode 110 mV off.
     - serious
     - For a common-mode comparison the positive capacitor samples THCx and is switched to
       OUTP, and the negative one samples OUTN and is switched to THCx, so the latch sees
       OUTP + OUTN - 2 THCx (harcap_comp).
     - selftest row at every corner, and selftest_cm_window (THCL and THCH moved 60 mV must
       clear PASS, every corner)
   * - 2
     - The common-mode error budget left out the PMOS sources, the tail and the scale of the
       replica. With 100 um2 devices the VX-referred sigma is 3.2 to 3.6 mV, which gives 21
       to 27 mV at the output over mismatch against the 20 mV limit.
     - serious
     - Replica at half scale or larger, every current-setting device budgeted by its gm
       weight, PMOS sources and tail of 300 um2 or more, a of at least 0.5, and VBP and VB
       settled within the reset at ss_cold.
     - cm_error row (30 samples at tt, 3 sigma); wake_cm row at every corner, ss_cold
       included
   * - 3
     - During reset the OTA's imbalance current flows through the output gates, so VX is
       sampled against VREFCM plus the drop on their on-resistance. With gm4 R_on near 1.2
       the error grows 1.6 times.
     - serious
     - Output gates under 0.5 kOhm with the reference's source resistance at ss_cold, and
       the VX gate opened first. Series gates on the sense capacitors were not adopted,
       because they cannot pass the output swing at ss_cold and 1.62 V.
     - cm_error row; vx_reset_error row (cm_mc.vx_err_mv, VX - VB at the fall of RST)
   * - 4
     - Mid-rail gates do not conduct at ss_cold and 1.62 V. The PMOS threshold is about
       1.1 V, and an NMOS at 0.85 V has 0.77 V of gate drive against 0.80 V of threshold
       with body effect.
     - serious
     - Every mid-rail gate is an NMOS in an isolated p-well with its body on the reference
       side during reset, sized at ss_cold. VCMI is 0.60 V. PMOS halves are used only
       above 1.2 V.
     - wake bench at every corner, ss_cold included (the whole circuit through its reset
       gates); switch_leak bench (on-resistance figures) at every corner
   * - 5
     - A long-channel VX gate injects 60 to 110 mV of output common mode at ff_hot, and its
       length saves no leakage because the open gate has only millivolts across it.
     - serious
     - A short NMOS near 20 kOhm at ss_cold, with a half-size dummy driven in antiphase.
     - cm_error and vx_reset_error rows (30 samples at tt); wake_cm row at every corner,
       ff_hot included
   * - 6
     - Without an input common-mode reference the replica's tail copy sits near 0.9 V while
       the OTA's sits at 0.16 V, and channel-length modulation makes the tails differ by
       several percent (1.7 mV of output common mode for each percent).
     - serious
     - VREFCM drives the replica's input device, which sits over its own tail copy at the
       OTA tail's V_DS.
     - cm_error row (its mean)
   * - 7
     - The 1.0 V test output does not fit at ss_hot and 1.62 V around a 0.85 V common mode,
       because each output-branch device needs 0.14 V even in deep weak inversion at 125 C.
     - serious
     - VREFCM of 0.80 V, centred on the ss_hot window, with the output-branch devices sized
       in weak inversion at ss_hot. The margin stays small, so tester mode at ss_hot is the
       tightest case of the design.
     - selftest row at every corner, and selftest_vrefcm_margin (VREFCM moved 35 mV each way,
       ss_cold and ss_hot)
   * - 8
     - The first comparison samples an output that the comparator's own input capacitors
       have just disturbed, which leaves 16 mV of the 50 mV window at ss_hot.
     - serious
     - The track switches close together with INJ, so that disturbance settles with the
       injection.
     - selftest row at ss_hot
   * - 9
     - The comparator-offset budget ignored the input divider. Behind 0.15 pF the gates see
       0.65 to 0.73 of the input, so a 3.5 mV pair is 4.8 to 5.4 mV at OUTP and OUTN.
     - serious at 0.15 pF
     - Input capacitors of at least 0.3 pF and a pair offset of at most 3 mV at the gates.
     - comp_offset row (30 samples, sigma)

Second review
-------------

A second reading of the plan and the specification, without simulation, found the case
below. The switch block's leakage bench confirmed it on a variant whose wells stayed tied
to the reference: 31.5 nA into OUTN at 0.3 V at tt, and 8.3 uA at 125 C.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A gate whose isolated p-well stays tied to the reference side is forward biased by
       the normal output swing. With OUTN at 0.3 V and the summing nodes near 0.8 V, the
       well of the OUTN-VREFCM gate sits 0.5 V above its drain, and each C_F gate fails
       whichever side holds its well. 1 nA for 20 us moves 0.6 pF by 33 mV, and the
       parasitic NPN of the deep n-well adds current that the MOS model leaves out.
     - serious
     - The output and C_F gates share one isolated p-well, tied to VREFCM through a small
       device in the same well only during reset and pulled to VSS once the gates are open.
       The input gates have their own well, treated the same way. The injector's gates
       are plain devices with their bodies on the rails, and every isolated well of the
       comparator follows its source only while its switch is closed.
     - open_gate_leakage row (switch_leak.leak_hold_na, summing nodes and VX) and
       open_output_leakage row (switch_leak.leak_out_na), at every corner

Review of the changed plan
--------------------------

The changes above (switched wells, the opening order of the gates, the break-point ports
of the amplifier, the crossed input capacitors, the larger bias current and the new rows)
were reviewed in the same way, with only the specification and the changed plan as input,
by hand calculation and small ngspice decks of single switches at the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The rule that ties a switch's body to its reference, applied to the injector, puts an
       NMOS body at VTH = 1.3 V while the bottom plate sits at VTL = 0.3 V. A 1 um device
       then draws 68 uA at ss, 125 C and 1.62 V, the plate settles 240 mV above VTL, and the
       injected step falls to 0.76 to 0.87 V.
     - serious as the rule is written
     - Already in the design: the VTH gate is a PMOS alone and the VTL gate a plain NMOS
       with its body on VSS. The body-on-reference rule is applied only to gates whose
       terminals stay near that reference.
     - switch_leak bench (injector open at full swing); selftest row
   * - 12
     - Comparator switches whose wells stay on their threshold level are forward biased
       while the shared plate sits at another level (THCx gates against a plate at 0.3 V,
       0.46 to 0.57 V), which puts the sampled level 6 to 11 mV off at ss, 125 C, 1.62 V.
     - moderate
     - Already in the design: every isolated well of the comparator follows its source
       while its switch is closed and is pulled to VSS otherwise, the THDxP gates are PMOS
       alone, and the THDxN gates are plain NMOS. The wells stay within 45 mV of forward
       bias through a four-comparison sequence at every corner (scratch run of the
       comparator alone).
     - comp_offset row; selftest row
   * - 13
     - The row on VX - VB at the fall of RST cannot fail for mismatch, because mismatch
       moves VB and VX together while the VX gate is closed. The term that sets the
       common-mode error is the settled VX against VB, and a drift of VB after the VX gate
       opens reaches the output common mode almost one for one.
     - minor
     - Two rows were added: the settled VX - VB over mismatch (at most 6 mV at 3 sigma,
       consistent with the 1.8 mV sigma of the common-mode budget) and the drift of VB
       from the opening of the VX gate to the end of the window (at most 3 mV). The row at
       the fall of RST stays, because it bounds the charge that the VX gate leaves.
     - vx_settled_error row (cm_mc.vx_settled_mv), vb_drift row (wake.vb_drift_mv),
       vx_reset_error row

Review of the sleep-current change
----------------------------------

The IBIAS input gate, the bench's PMOS mirror, the longer driver PMOS of the reset gates,
the sleep row and the mode-change bench were reviewed with only the specification, the
first plan and a description of the change as input. Figures come from hand calculation
on the standard-cell library's Liberty files and from small ngspice decks of single
devices and of one flip-flop from the cell library's SPICE netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - While EN is low the 20 MHz clock keeps running into the sequencer, because a rising EN
       must release PD at the next edge. One sky130_fd_sc_hd__dfrtp_1 with a toggling clock
       takes about 46 fJ a cycle at tt, 0.51 uA at 20 MHz (0.19 uA in a deck of the cell's
       SPICE netlist without wiring), so a sequencer of five or more flip-flops draws more
       than the 2.25 uA sleep limit on its own. The sleep bench cannot see it, because the
       sequencer runs in Icarus and draws nothing from VDD in ngspice.
     - serious
     - The sequencer's clock is gated while asleep by the cell library's clock gate, enabled
       by EN's first synchroniser stage, by the awake state or by the sequencer not yet being
       back in its sleep state. Only that first stage and the gate's clock pin toggle asleep.
       The flow's power report on the routed design gives 1.64 uA at ff_100C_1v95 and
       0.74 uA at tt_025C_1v80 for the logic, and the sleep budget of 2.25 uA is split into
       0.25 uA for the analog blocks and 2.0 uA for the logic.
     - sleep row (analog part, at most 0.25 uA, every corner); idd_sleep_logic (flow bench,
       at most 2.0 uA)

The review found no fault in the rest of the change. The 0.25 um driver PMOS leak 0.01 to
0.85 nA per um of width at ff, 1.98 V and 125 C, against 37 to 224 nA for 0.15 um. The
IBIAS gate drops 57 mV at worst (fs, 1.62 V, -40 C), which moves only the pin, and leaks
0.22 nA when open at ff_hot. The 0.2 pF bias pin, charged to VDD asleep, only speeds up the
bias when it is released, and no junction is forward biased on entering or leaving sleep.
The mode-change sequence keeps the normal wake margin after its last rising EN. The bias
settling with the real gate load, the deep n-well junctions and the CI time of the new
benches were not checked in this review.

Review of the tester mode and the sequencer
-------------------------------------------

The sequencer's tester mode, the two-stage synchronisers on EN and TM and the clock gate
were reviewed with only the specification, the plan and a description of the change with
its RTL as input. The review simulated the RTL in Icarus with its own benches (random EN
and TM over 4000 wake-ups, clock stopped, no RSTN) and ran the stock flow, and it worked
the analog cases from the plan's figures without transistor runs. The RTL it read still had
both stages of each synchroniser on the free-running clock and took TM as power-down was
released.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The stock flow's default front end stops at the first ``return`` in a function of the
       RTL (``syntax error, unexpected TOK_ID`` at 1_1_yosys_canonicalize).
     - moderate
     - The flow's configuration selects the slang front end, which reads the RTL, and says
       why.
     - flow bench (flow_route, flow_setup, flow_hold)
   * - 16
     - A falling EN takes effect at the third rising CLK edge. If the host stops CLK 40 ns
       after dropping EN, PD stays low and READY high until the clock runs again, so the
       amplifier keeps drawing about 220 uA and VX floats past the 20 us window.
     - moderate
     - A port rule: CLK must run for three cycles after EN falls, stated in the datasheet.
       An asynchronous sleep from EN was tried. With EN low from power-up its reset never
       changes, so the registers of the Icarus reset test and of the whole-circuit benches
       stayed unknown (11 unknown outputs), and it was withdrawn.
     - logic bench (EN dropped with the clock held: outputs hold, asleep at the third edge
       once the clock runs)
   * - 17
     - The common-mode window at ss_cold: with VREFCM moved 35 mV and THCL and THCH fixed,
       the output CM sits 5 mV inside the window, while the comparator's CM trip points sit
       5.1 and 6.2 mV off there. The review also estimated that the one-cycle switch-over
       leaves up to 1.3 mV of kickback in a CM reading.
     - moderate
     - No circuit change. The selftest bench measures the P plate within 0.28 mV of OUTP as
       a CM comparison fires (ff_hot, 0.02 mV at ss_cold), and PASS stays set with VREFCM
       moved 35 mV each way at ss_cold and ss_hot. By hand sweeps of THCL and THCH on the
       whole circuit at ss_cold, the THCL comparison trips with the CM 2.2 to 4.7 mV above
       THCL. The datasheet gives the effective window.
     - selftest_vrefcm_margin (ss_cold, ss_hot), selftest_cm_window (every corner)
   * - 18
     - The 1 us wake stretch loses up to 50 ns at the worst EN phase, because EN to PD is 104
       to 149 ns. The 0.93 us figure at ff_hot came from one EN phase.
     - minor
     - No change. The wake bench was rerun at ff_hot with EN rising 1.5 ns after a CLK
       edge (outside CI): see the note below the table.
     - wake_1us (stretch), wake_cm (every corner)
   * - 19
     - TM captured at the same edge that first sees EN: with EN 1 ns before an edge and TM
       1 ns after it, the part wakes without a test and DONE never rises.
     - minor
     - TM passes two stages on the gated clock and is read one cycle after power-down is
       released, so it may rise up to one cycle after EN.
     - logic bench (TM one cycle behind EN tested, two cycles behind not)
   * - 20
     - Without an RSTN pulse, a power-up state with the sleep flag set and the outputs awake
       stops the gated clock and stays.
     - minor
     - None. RSTN is the sequencer's reset and must be pulsed after power-up, as the
       datasheet says.
     - reset test (logic bench)
   * - 21
     - The expected answers 0, 1, 1, 0 let a comparator that stops deciding at the third
       firing pass, because the third answer equals the second.
     - minor
     - The comparisons run in the order CSEL 0, 2, 3, 1 with expected answers 0, 1, 0, 1, and
       the dummy comparison leaves CQ high, so every firing must flip CQ.
     - logic bench, selftest

For case 18 the wake bench was run at ff_hot with EN rising 27.5 ns into the run, 1.5 ns
after a rising CLK edge, in a copy of the project (``signoff sim`` of the wake bench,
extracted core). The output common mode settled 0.980 us after the start of the run,
0.953 us after EN, against 0.930 us with EN 20 ns ahead of the edge. The 1 us stretch is
met at both phases, by 20 ns at worst on the bench's own time base.

The review found no fault in the counts of the sequence, the answers and PASS, the dummy
comparison, the clock gate's enable timing, TM or EN changing within a window, short EN
pulses, RSTN, the settling of the 1.0 V step and of the comparator's plates, or the
differential window. It did not check the comparator's netlist, the charge injected at
the release of RST, or the logic's power.

Review of the repaired sequencer
--------------------------------

The sequencer as repaired after cases 15 to 21 (only EN's first synchroniser stage on the
free-running clock, TM read one cycle after the release of power-down, the comparisons in
the order 0, 2, 3, 1) was reviewed again by a fresh reviewer, with only the specification,
the plan, a description of the change and its RTL as input. The review compared the RTL with
a copy whose registers all run on the free-running clock over about 1.2 million cycles of
random EN, TM, RSTN and CQ, with no output mismatch, mapped it onto the cell library, and
worked the analog cases from the plan's figures.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The logic's sleep current is shown only at the cell library's hottest Liberty, 100 C.
       Extrapolating its leakage from the kit's libraries to 125 C and 1.98 V gives 2.7 to
       4.4 uA for harcap asleep, against the 2.25 uA budget.
     - moderate
     - The routed netlist is simulated on the cell library's transistors at every corner
       asleep (sleep_logic bench).
     - idd_sleep_logic_cells (every corner)
   * - 23
     - Without an RSTN pulse, a power-up state with the sleep flag set and other registers
       awake (RST low, INJ, DONE and PASS high) stops the gated clock and stays while EN is
       low, with a false DONE and PASS.
     - minor
     - The clock gate stays open until every register but TM's synchroniser holds its sleep
       value, so such a state returns to sleep within two edges.
     - logic bench (registers upset while asleep)
   * - 24
     - The kickback of the P plate onto OUTP at the switch-over of a common-mode comparison
       (about 10 mV) has one cycle to decay, which explains the 2.2 to 4.7 mV trip error at
       ss_cold. With VREFCM 35 mV low, 0.3 to 2.8 mV of the window is left against a
       common-mode offset sigma of 2 to 2.5 mV.
     - minor
     - No change. The rows with VREFCM moved 35 mV are met at the nominal offset, parts
       within the specification's 20 mV common-mode limit pass with at least 6 sigma, and
       the datasheet gives the effective window. A two-cycle switch-over for the
       common-mode comparisons was not built. Once every leaf was extracted, the kickback
       case returned: selftest_vrefcm_margin failed at ss_cold and ss_hot with VREFCM at
       0.765 V. In a common-mode hold the P plate is now precharged from THDLP and
       switched to OUTP after a delay of HOLD, and FIRE's driver is four times FIREC's,
       which leaves trip errors of -0.52 to +0.31 mV (doc/failures.md, Comparator).
     - selftest_vrefcm_margin, selftest_cm_window
   * - 25
     - CompareCycles looks adjustable, but the phase decode reads the count's two low bits,
       so any other value breaks the sequence without a warning.
     - minor
     - The parameter's comment says that the decode reads the two low bits.
     - logic bench
   * - 26
     - The stock flow's default front end cannot read the RTL, and a TM that follows EN by
       up to a cycle is lost when EN's first synchroniser stage resolves late.
     - minor
     - The flow selects the slang front end (case 15). The datasheet asks for TM no later
       than EN.
     - flow bench; datasheet

The review found no fault in the sequence's timing, the handling of falling EN, short EN
pulses, TM left high from a previous window, RSTN, the clock gate (no glitch, gating checks
met on the mapped netlist) or the metastability of the gate's enable. It did not run
transistor-level benches, the full flow or the power report.

Review of the second range
--------------------------

The plan's last section, the C_F bank for a second sensor range, was reviewed before it was
built, with the specification, that section and the built netlists as the only input, by
reading and hand calculation. Its cases, numbered 10 to 14 in that review, are cases 27 to
31 here.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - A bank switch in the C_F gates' well, which is pulled to VSS once open, has 0.82 V
       of gate drive against a threshold of 0.8 to 0.9 V at ss_cold and 1.62 V. It
       measures 50 kOhm to over 1 MOhm, a pole of 15 to 300 ns through 0.3 pF, so the
       range-1 step misses 0.1% in 1 us and the phase margin loses about 15 deg.
     - serious
     - The bank and parking switches sit in an isolated p-well of their own, tied to
       VREFCM in every state. Both are w = 2 um: 7.8 kOhm and 6.4 kOhm at ss_cold.
     - settle_range1, pm_diff_range1, park_switch_ron, open_gate_leakage_range1 (every
       corner)
   * - 28
     - C_T moved into the array as the trimmed 0.315 pF device takes its own wiring share,
       so the test output becomes 1.048 V and the comparison against 1.05 V fails with
       about one comparator sigma of margin. Each 12 fF from a bank plate to an output
       moves the range-1 gain by about 1%.
     - serious
     - C_T and C_T2 are plain 0.3 pF units with the plate tracks of C_F's units. The
       bank sits in the middle column of the array, so its top-plate tracks are short and
       couple 0.8 to 1.3 fF to the opposite output.
     - test_output, test_output_range1, test_first_step_range1, gain_range1 (extracted
       core, every corner)
   * - 29
     - If the second test capacitor switched with the bank, a RANGE stuck at 0 would
       inject 1.0 V at gain 5 and raise PASS, and so would a bank stuck on in range 0.
     - serious
     - C_T2 has its own line, INJ2, which never moves in range 0. Range 1 injects C_T
       alone (0.5 V, one comparison that expects below 0.95 V), then C_T2 and the four
       comparisons.
     - selftest_range1 (every corner); planted fault bank_gate_parked, caught by
       selftest_range1; logic bench (range-1 pass, each step failing alone, bank stuck
       on and off)
   * - 30
     - A reset shortened to reach a wake of 0.5 us opens the VX gate about 0.25 us before
       VB settles at ss_cold, and the remaining error shows as a static offset that a
       common-mode check against its own final value cannot see.
     - serious
     - The reset keeps its 16 cycles in this change, so VB settles within it. A faster
       bias start, a VB row at the fall of RSTX and a wake judged against VREFCM come
       with the faster wake.
     - vb_drift and wake_cm (every corner, both ranges through wake_cm_range1); the wake
       bench prints cm_ref_mv against VREFCM
   * - 31
     - Smaller items: the feedback factor with C_T2 and the bank route, the array's
       growth, the doubled VTH - VTL noise gain of C_T2 at rest, RANGE's synchroniser and
       the logic's sleep share, 0.25 um PMOS in new drivers, RANGE in the mode-change
       bench, the model in range 1.
     - minor
     - Adopted as planned. The drawn wells of the switch block are judged when that
       block is drawn.
     - modes_gain_range1, modes_cm_range1, model_agreement_range1,
       model_cap_gain_range1, idd_sleep, idd_sleep_logic_cells; the datasheet's noise
       section

Review of the built second range
--------------------------------

The built change (RANGE, the bank and parking switches, C_T2 and INJ2, the range-1 tester
sequence, the model's bank, the new rows) was reviewed with only the specification, the
plan and the change as input. The review ran its own decks on the schematic: the wake
bench with 1 V and 2 V differential output steps, and the routed sequencer asleep after
wake-ups in both ranges.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - A step that switches the input pair fully starves one folded branch, because the
       PMOS sources gave 75 uA against an 80 uA tail. The output common mode then leaves
       its 10 mV band: by 11.9 to 15.7 mV for a 1 V step in range 1 at tt and ss_cold,
       and by 17.4 mV for a 2 V step in range 0 at ss_cold.
     - serious
     - The tail is 60 uA under 70 uA sources, so each folded branch keeps 10 uA. A 2 V step
       now kicks 3.7 mV in range 0 and a 1 V step 6.7 mV in range 1 at ss_cold. A 2 V step
       in range 1 still kicks 13.6 mV (ss_cold) to 16.1 mV (ss_hot) for about 20 ns,
       because the summing node rises 0.37 V and its bank switch loses most of its gate
       drive. A stronger bank switch was not built, and no row holds that case.
     - wake_cm_full_step, wake_cm_full_step_range1 (1.0 V step, every corner); the
       review's 2 V decks, outside CI
   * - 33
     - Asleep after a range-1 wake-up with TM and RANGE held high, the routed sequencer
       draws 2.0005 uA at ff_hot against the 2.0 uA row, which its bench measures only
       after RSTN (1.979 uA).
     - minor
     - No change. The excess is 0.5 nA, within the method's resolution. Clearing the
       synchronisers while asleep would lose the TM and RANGE taken at wake-up, and
       lower-leakage flip-flops for the four new registers were not tried.
     - idd_sleep_logic_cells (after RSTN only)

The review found no fault in the range-1 sequence (cycle by cycle, with EN dropped in the
second step and RANGE changed in a window), the stuck-range and stuck-bank cases, the
extracted array's ratios, the forward bias of the VREFCM well (0.30 V at most, for about
20 ns, on a full-scale range-1 step), the idle bank plate in range 0, the switch
resistances, the range-1 phase margins or the analog sleep current with BANK high. It did
not check the extracted switch block, OpenROAD timing, the model rows, the common-mode
error over mismatch in range 1, or the noise, supply rejection and distortion in range 1.

Review of the drawn leaves and the faster wake
----------------------------------------------

The three leaves drawn last (harcap_switch, harcap_inject and harcap_comp) and the faster
wake (BOOST, the VB tie to VBN, the 8-cycle reset, the dummy comparison at counts 1 to 3,
the output gates' dummies, slow driver and slow well pull) were reviewed with the
specification, the plan and the built design as the only input. The review read the
netlists, drawing scripts and benches, calculated by hand, and ran the wake and selftest
benches from a copy of the project, at the sign-off corners and at crossings at 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - After a long sleep, or at power-up, VB and VX have leaked to VSS, while the wake bench
       woke after 116 ns of sleep with VB near its working value. From VB = 0 V at ss_cold
       the boost PMOS (3/2 um) has about 1 V across it and charges VB and VX through VBN in
       150 ns instead of 60 ns, so VB is 98.8 mV short when RSTX falls, the output common
       mode settles 128 mV above VREFCM, t_cm is 0.56 us, and tester mode clears PASS.
     - serious
     - The wake, selftest and modes benches start with VB and VX at 0 V (.ic). The VBN boost
       is 8/2 um, the least that works at ss_cold from that start is 6/2 um, and VX is tied
       to VBN beside VB while BOOST is high (harcap_switch, w = 0.5 um), so it does not wait
       for the VX gate. VB is then within 0.17 mV and VX within 0.29 mV of VB's final value
       when RSTX falls, at every corner.
     - vb_at_release, vx_at_release, cm_against_vrefcm, wake_500ns, wake_500ns_late_en,
       selftest (every corner, from VB = 0)
   * - 35
     - The row on VB at the opening of the VX gate cannot see VX, which is what the gate
       holds. At fs, 1.62 V, -40 C from VB = 0 VB is within 0.15 mV, but VX lags 5.85 mV
       behind it through the 25 kOhm VX gate, and the output common mode ends 14.2 mV from
       VREFCM.
     - moderate
     - A row holds VX at the opening against VB's final value (3 mV, the budget of the VX
       reset error over mismatch). The VX gate is 1.26 um with a 0.63 um dummy, so VX follows
       the last move of VB within about 35 ns at ss_cold.
     - vx_at_release, cm_against_vrefcm (every corner)
   * - 36
     - With the faster wake the idle bank plate moves 1.5 to 2.5 mV at ff_hot, and signoff
       takes a figure that small against a 100 mV row as printed without its unit's prefix,
       so the row is not measured there and the run fails.
     - moderate
     - The wake benches name bank_plate_mv as printed as it stands.
     - bank_plate (every corner)

The review found no fault in the sequencer's timing (BOOST over counts 0 to 2, RSTX at
count 7 and RST at count 8, TM and RANGE taken from synchroniser stages clocked since the
wake-up, EN falling or RSTN asserted during BOOST), in EN rising 24 ns into the run as the
latest phase (it crosses half the supply 0.5 ns after the clock), in the symmetry of the
switch and injector drawings (SUMP to OUTP 0.84 fF and SUMN to OUTN 0.89 fF, under 0.1% of
C_F), the output well's forward bias and its 13 ns fall at ss_cold, the sleep current of
the new devices (29 nA at ff_hot), the charge that the VB tie leaves when BOOST falls
(0.7 mV on VB, settled long before RSTX) or the comparator's gate parasitics (3.4 fF
apart out of 470 fF). It did not check range 1 from VB = 0, how long VB takes to drain
asleep at each temperature, the mode-change bench, mismatch of the new wake, or the
model bench's CPU time.

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - PASS rose at test outputs up to 1.064 V, because the 1.05 V comparison sampled an
       output still 15 mV low after the plates rejoined it.
     - serious
     - Differential comparisons track 6 cycles, common-mode ones 4 and hold 3.
     - selftest edge rows
