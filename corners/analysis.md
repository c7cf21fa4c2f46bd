The cases below are those with the least margin, or where a crossing shows something that the four sign-off corners do not. All figures come from the runs on this page, with harcap_amp and harcap_replica extracted from their layout and the other blocks simulated from their schematics. Rows with range = 1 ran the same benches in the second range, and rows with vstep = 1.0 ran the wake bench with a 1.0 V output step.

**Open-loop gain.** a0_db is 63.1 dB at ff_1v62_hot and 63.6 to 64.0 dB at the other crossings, against 60 dB. The tail was reduced from 80 to 60 uA so that a fully switched input pair cannot starve a folded branch, which lowered the gain by about 6 dB against the first design. The closed-loop gain stays between 4.965 and 4.969 in range 0 and between 2.488 and 2.490 in range 1.

**Common-mode wake-up at 1.98 V.** t_cm_us is 0.93 us at ss_1v98_cold in range 0, against 0.52 us at the other cold crossings and 0.02 to 0.03 us at the hot ones, where the output common mode never leaves its 10 mV band after the first few nanoseconds of the wake. At 1.98 V the charge that the reset gates inject as their gate drive falls from VDD dips the output common mode by about 10 mV at the release (measured in an earlier run), so t_cm_us moves from the end of the bias settling to the release itself at 0.925 us. In range 1 at the same crossing the figure is 0.53 us, so with C_B in the feedback the dip stays inside the band. The dip itself was not measured in this run. The sign-off corner ff_hot, also at 1.98 V, behaves the same way. Both wake_cm (2 us) and the 1 us stretch row are met, and so are the rows with a 1.0 V output step in both ranges.

**Settled VX error over mismatch.** vx_settled_error has the least margin on this page: mean minus and plus 3 sigma span -5.14 to 4.98 mV at ss_cold and -5.14 to 4.85 mV at ff_hot, against 6 mV. Sigma is 1.69 and 1.66 mV, and the means (-0.08 and -0.15 mV) are within their own sampling error of zero (sigma over the square root of 30, about 0.3 mV). With 30 samples, sigma is itself known only to about 13%, so you should expect a few tenths of a millivolt between draws. The smaller tail raised sigma from about 1.4 mV in the run before.

**Comparator offset at sf_cold.** The nominal offset of comp_os is 3.44 mV at sf_cold, against 0.18 to 1.47 mV at the other cold crossings and at most 1.40 mV in magnitude at the hot ones. The comp_offset row judges only the sigma over mismatch (2.10 mV at ss_cold, 2.42 mV at ff_hot), so this systematic part is not limited. It is small beside the tester-mode thresholds, which lie 50 mV (differential) and 40 mV (common mode) from the expected levels. The offset follows the skew between the two device types (0.18 mV at fs_cold, 3.44 mV at sf_cold). The most likely cause is an imbalance between the charge injected by the NMOS and PMOS halves of the input switches, whose two sides switch near 1.3 V and near 0.3 V respectively. This has not been verified further.

**Leakage.** leak_out_na is 0.113 nA at every 125 C crossing and 0.0026 nA at every -40 C crossing, whatever the process and supply, which points to the junction leakage of the open gates. The summing-node figure leak_hold_na is at most 0.0095 nA in both ranges, against 0.05 nA. The supply current asleep stays at or below 0.052 uA at every crossing (ff_1v62_hot), against the analog blocks' 0.25 uA share.

**Passives.** The design uses no resistor of the kit, so the res and cap crossings move only the MIM capacitors. Their ratios hold the gains. The absolute value moves vod_step_v (0.446 V with cap high, 0.494 V with cap low) because the sensor model's fixed 3 pF divides against C_I.

**Skewed processes.** In the kit's continuous models, sf lowers the nfet_01v8 threshold by 27 mV and raises its mobility by 5%, and raises the pfet_01v8 threshold magnitude by 37 mV and lowers its mobility by 10%. sf is therefore fast NMOS with slow PMOS, and fs the reverse. VB agrees: 0.543 V at sf_hot and 0.606 V at fs_hot.

**Tester mode.** PASS is set at every crossing in both ranges, and it clears at every one with THCL and THCH moved up 60 mV. With VREFCM moved 35 mV each way, which the row judges at ss_cold and ss_hot only, PASS stays set at every crossing too. The test output lies between 0.989 and 0.991 V in range 0 and between 0.993 and 0.994 V in range 1, and the first step of range 1 between 0.4969 and 0.4972 V. C_T and C_T2 are units of the extracted array with the plate tracks of C_F, so their ratio to C_F follows the passives' corner and the spread is 2 mV. The plates are within 0.012 mV of the outputs at the end of the tracking, and the comparator's latches are set by the dummy comparison at every crossing.
