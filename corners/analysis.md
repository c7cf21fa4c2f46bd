The cases below are those with the least margin, or where a crossing shows something that the four sign-off corners do not. All figures come from the runs on this page, with harcap_amp and harcap_replica extracted from their layout and the other blocks simulated from their schematics.

**Common-mode wake-up at 1.98 V.** t_cm_us is 0.93 us at ss_1v98_cold, against 0.50 to 0.55 us at the other crossings. Every crossing is 0.10 us later than in the run before EN's synchroniser was added, which delays the release of power-down by two clock cycles. In the wake waveform of that earlier run the output common mode sat within 0.06 mV of its final value just before RST fell, then dipped by 10.9 mV and was back within 0.1 mV 45 ns later. The dip is the charge that the reset gates inject as their gate drive falls from VDD, so it grows with the supply and the temperature: it was 7.8 mV at ff_1v62_hot, 8.8 to 9.2 mV at the cold crossings at 1.8 V and 9.5 to 9.9 mV at the hot ones. Once the dip leaves the 10 mV band, t_cm_us moves from the end of the bias settling to the release itself, which now comes at 0.925 us. The sign-off corner ff_hot, also at 1.98 V, behaves the same way (0.93 us in `signoff run signoff/harcap.toml`). Both wake_cm (2 us) and the 1 us stretch row are met. At 1.98 V the stretch row's margin, 0.07 us, is set by the synchroniser and the length of the reset (16 clock cycles) and not by the loop. The dip sizes were not measured again in this run.

**Settled VX error over mismatch.** vx_settled_error has the least margin on this page: mean minus and plus 3 sigma span -4.57 to 4.01 mV at ss_cold and -4.55 to 3.90 mV at ff_hot, against 6 mV. Sigma is 1.43 and 1.41 mV, and the means (-0.28 and -0.33 mV) are within their own sampling error of zero (sigma over the square root of 30, about 0.26 mV). With 30 samples, sigma is itself known only to about 13%, so you should expect a few tenths of a millivolt between draws.

**Comparator offset at sf_cold.** The nominal offset of comp_os is 3.44 mV at sf_cold, against 0.18 to 1.47 mV at the other cold crossings and at most 1.40 mV in magnitude at the hot ones. The comp_offset row judges only the sigma over mismatch (2.10 mV at ss_cold, 2.42 mV at ff_hot), so this systematic part is not limited. It is small beside the tester-mode thresholds, which lie 50 mV (differential) and 40 mV (common mode) from the expected levels. Before the comparator's logic PMOS were lengthened, the same crossing gave 3.87 mV, and a copy of that run's deck with the cycle time doubled (tcycle = 100 ns, run directly in ngspice) gave 3.64 mV, so slow settling of the input switches is not the cause. The offset follows the skew between the two device types (0.18 mV at fs_cold, 3.44 mV at sf_cold). The most likely cause is therefore an imbalance between the charge injected by the NMOS and PMOS halves of the input switches, whose two sides switch near 1.3 V and near 0.3 V respectively. This has not been verified further.

**Leakage.** leak_out_na is 0.113 nA at every 125 C crossing and 0.0026 nA at every -40 C crossing, equal to four digits whatever the process and supply. This indicates junction leakage of the open gates, whose parameters the kit's process corners leave unchanged. The worst figure, 0.113 nA against 1 nA, is at 125 C. The supply current asleep stays at or below 0.057 uA at every crossing (ff_1v62_hot), against the analog blocks' 0.25 uA share.

**Passives.** The design uses no resistor of the kit, so the res and cap crossings move only the MIM capacitors. Their ratios hold the gain at 4.987. The absolute value moves vod_step_v (0.448 V with cap high, 0.496 V with cap low) because the sensor model's fixed 3 pF divides against C_I.

**Skewed processes.** In the kit's continuous models, sf lowers the nfet_01v8 threshold by 27 mV and raises its mobility by 5%, and raises the pfet_01v8 threshold magnitude by 37 mV and lowers its mobility by 10%. sf is therefore fast NMOS with slow PMOS, and fs the reverse. VB agrees: 0.526 V at sf_hot and 0.590 V at fs_hot.

**Tester mode.** PASS is set at every crossing, and it clears at every one with THCL and THCH moved up 60 mV. With VREFCM moved 35 mV each way, which the row judges at ss_cold and ss_hot only, PASS stays set at every crossing too. The test output lies between 0.994 V (ss_hot_rc_low) and 1.005 V (ff_cold_rc_high), most likely because C_T is a schematic capacitor whose corner follows the passives while the extracted C_F carries wiring that does not. The P plate is within 0.24 mV of OUTP when a common-mode comparison fires (sf_hot), the plates are within 0.012 mV of the outputs at the end of the tracking, and the comparator's latches are set by the dummy comparison at every crossing.
