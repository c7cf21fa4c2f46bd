The cases below are those with the least margin, or where a crossing shows something that the four sign-off corners do not. All figures come from the runs on this page, with every analog leaf (harcap_amp, harcap_replica, harcap_switch, harcap_inject and harcap_comp) extracted from its layout, capacitance only. Rows with range = 1 ran the same benches in the second range, rows with vstep = 1.0 ran the wake bench with a 1.0 V output step, and rows with ten = 24n with EN rising just after a clock edge.

**VX error at the end of the reset, ss_cold over mismatch (missed).** vx_reset_error spans -0.57 to 3.07 mV (mean and 3 sigma of 30 samples) at ss_cold against 3 mV, and 0.03 to 0.08 mV at ff_hot. The sign-off judges this row at tt only, where it spans 0.014 to 0.054 mV, and every crossing gives under 0.1 mV on the nominal circuit, so the miss belongs to the slow, cold, low-supply corner with mismatch. The mean at ss_cold is 1.25 mV (sigma 0.61 mV), against 0.019 mV in the run before the faster wake. A copy of the cm_mc deck at ss_cold without mismatch gives 1.19 mV, and its waveforms show the cause: from cm_mc's start, with VB at 0.49 V under power-down, the boost lifts VBN to 1.05 V, about 0.41 V above its final value, and VB, tied to it, to 0.87 V. When BOOST falls, VB comes back through the replica, and at ss_cold it is still 3 mV above its final value when the VX gate opens 200 ns later. VB goes on falling after VX is let go, so VX is left above VB. The wake bench does not show it as clearly, because it starts from VB and VX drained to 0 V, where the boost current goes into charging them (vb_at_release 0.035 mV at ss_cold); from VB and VX at their final level, a copy of the wake deck at ss_cold gives 0.31 mV for VB and 1.04 mV for VX at the release. A boost that cannot lift VBN far above its final value, whatever the state it starts from, is the repair; the bias start is being reworked for the longer amplifier devices, and this case goes with it. Until then the 3 mV row is met at tt and at every crossing without mismatch, and missed by 0.07 mV at ss_cold over mismatch.

**Idle bank plate at ss_cold.** The sign-off run gives 78.7 mV at ss_cold against 100 mV, while every crossing here stays at or below 7.2 mV. At 1.62 V and -40 C the fall of BOOST kicks VB up by about 155 mV inside the reset, the weakly held outputs follow by about 140 mV, and the parked plates follow the outputs. At 1.98 V (ss_1v98_cold) the reset gates hold the outputs, and the plates move 2.1 mV.

**Open-loop gain.** a0_db is 63.1 dB at ff_1v62_hot and 63.6 to 64.0 dB at the other crossings, against 60 dB. The closed-loop gain stays between 4.960 and 4.964 in range 0. The tail was reduced from 80 to 60 uA so that a fully switched input pair cannot starve a folded branch, which lowered the gain by about 6 dB against the first design.

**Wake-up.** t_cm_us is 0.31 to 0.32 us at every crossing, and 0.33 to 0.35 us with EN rising just after a clock edge, against the 0.5 us of wake_500ns. The VX gate opens 0.477 us after EN, so the output common mode enters its 10 mV band inside the reset, once the kick of BOOST's fall has decayed, and stays there through the release. VB is within 0.06 mV of its final value as the VX gate opens, and VX within 0.08 mV, in the wake bench's drained start. The 0.1% settling is 0.30 to 0.41 us, the hot crossings the slowest.

**Open-gate current into an output.** leak_out_na is 0.882 nA at every 125 C crossing, whatever the process and supply, and 0.0078 nA at every -40 C crossing, which points to junction leakage. It was 0.113 nA with the schematic gates and their estimated wells; the extracted harcap_switch carries the isolated wells' real junctions and the output gates' half-size dummies of the faster wake. The row's 1 nA leaves 12% at 125 C. The summing-node figure leak_hold_na is at most 0.0115 nA in both ranges, against 0.05 nA.

**Settled VX error over mismatch.** vx_settled_error spans -4.70 to 4.40 mV at ss_cold and -4.69 to 4.28 mV at ff_hot, against 6 mV, with means of -0.15 and -0.21 mV, within their own sampling error of zero (sigma over the square root of 30, about 0.3 mV). With 30 samples, sigma is itself known only to about 13%.

**Common-mode error over mismatch at ss_cold.** cm_error spans -14.4 to 8.3 mV at ss_cold, with a mean of -3.0 mV, against 20 mV, and -10.2 to 9.4 mV at ff_hot. The nominal cm_mc at ss_cold gives -2.6 mV, so most of the mean offset is probably the same late settling of VB as the VX error above, carried to the outputs through the sense capacitors; that link was not simulated apart.

**Comparator offset at sf_cold.** The nominal offset of comp_os is 3.63 mV at sf_cold and 2.45 mV at ss_1v98_cold, against -0.36 to 1.65 mV at the other crossings. The comp_offset row judges only the sigma over mismatch (2.79 mV at ss_cold, 3.40 mV at ff_hot, 3.10 mV at tt), so this systematic part is not limited. It is small beside the tester-mode thresholds, which lie 50 mV (differential) and 40 mV (common mode) from the expected levels, and the tester rows are met at every crossing. The offset follows the skew between the two device types (1.30 mV at fs_cold, 3.63 mV at sf_cold); the most likely cause is an imbalance between the charge injected by the NMOS and PMOS halves of the input switches, which has not been verified further. The decision takes 2.7 to 4.3 ns.

**Leakage and sleep.** The supply current asleep stays at or below 0.056 uA at every crossing (ff_1v62_hot), against the analog blocks' 0.25 uA share.

**Passives.** The design uses no resistor of the kit, so the res and cap crossings move only the MIM capacitors. Their ratios hold the gains. The absolute value moves vod_step_v (0.445 V with cap high, 0.493 V with cap low) because the sensor model's fixed 3 pF divides against C_I.

**Skewed processes.** In the kit's continuous models, sf lowers the nfet_01v8 threshold by 27 mV and raises its mobility by 5%, and raises the pfet_01v8 threshold magnitude by 37 mV and lowers its mobility by 10%. sf is therefore fast NMOS with slow PMOS, and fs the reverse. VB agrees: 0.543 V at sf_hot and 0.606 V at fs_hot.

**Tester mode.** PASS is set at every crossing in both ranges, and it clears at every one with THCL and THCH moved up 60 mV. With VREFCM moved 35 mV each way, which the row judges at ss_cold and ss_hot only, PASS stays set at every crossing too. The test output lies between 0.990 and 0.993 V in range 0 and between 0.994 and 0.996 V in range 1, and the first step of range 1 between 0.498 and 0.503 V. The plates are within 0.016 mV of the outputs at the end of the tracking (track_err), and hold_err is at most 0.52 mV.
