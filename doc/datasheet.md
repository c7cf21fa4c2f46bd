# harcap datasheet

harcap amplifies the differential voltage of a capacitive MEMS sensor by C_I/C_F = 5 (C_I = 3 pF, C_F = 0.6 pF) on SKY130, or by 2.5 in its second range, where a bank C_B of 0.6 pF joins C_F for a sensor with twice the signal. A fully differential folded-cascode OTA with NMOS inputs closes the loop through the capacitors, and continuous-time capacitive common-mode feedback holds its output common mode at VREFCM without resistors or extra current. Every wake-up starts with a reset that returns the feedback's floating node to the replica bias voltage VB, holds the outputs at VREFCM, shorts C_F and sets the input pins to VCMI. You then have an active window of up to 20 us, in which the outputs follow the sensor with a gain of 5, or 2.5 in range 1. A tester mode injects a known charge, checks the output with an on-chip comparator and reports one PASS bit.

## Operation

You start a window by raising EN. The sequencer synchronises EN to CLK, releases power-down two cycles later and holds the reset for 8 cycles (0.4 us at 20 MHz). For the first three of them BOOST is high: a PMOS in the replica drives extra current into VBN, so every bias line slews several times faster, and VB and VX are tied to VBN, which ends 55 to 70 mV below VB at every corner, so they start from near their working value even after a long sleep has drained them to VSS. The gate of the feedback node VX opens one cycle before the others, four cycles after BOOST falls. READY rises when the reset is released, 0.53 us after EN, or 0.58 us when EN rises just after a clock edge, and the outputs are valid from then on. The output common mode is within 10 mV of its final value 0.34 us after EN at the worst corner (ss_hot), or 0.36 us when EN rises just after a clock edge, and a 0.5 V step at the output settles to 0.1% within 0.41 us (0.23 us in range 1), all from the wake bench on the whole circuit with every analog leaf extracted, starting with VB and VX drained to 0 V. At ss_cold the fall of BOOST kicks VB and the outputs up by 140 to 155 mV inside the reset; they have settled when the VX gate opens.

Drop EN to end the window, and keep CLK running for three more cycles. At the third rising edge harcap returns to sleep: the bias lines are pulled to their off rails, the IBIAS input opens so the bias current stops, and the reset gates hold every floating node at its reference. The sequencer's clock is gated while it sleeps, so only the first stage of EN's synchroniser and the clock gate stay clocked. A window shorter than the reset is allowed, and the next rising EN starts a full reset again.

RANGE selects the gain for the next window. It passes its own synchroniser and is taken with TM, one cycle after power-down is released, while the reset still holds every node, so the bank is switched in or out only within the reset and never moves charge in an active window. A change of RANGE takes effect at the next wake-up. In range 1 the bank switch joins the top plate of C_B to each summing node, and the reset empties C_B together with C_F. In range 0 a parking switch holds the idle top plate at VREFCM, so the bank is only load on the outputs. Both switches are NMOS in an isolated p-well of their own, tied to VREFCM.

The sensor must present its signal as a differential voltage on INP and INN through its own capacitance. The benches model it as 3 pF in series and 1 pF to VSS on each side. Each output drives 2 pF and the comparator's input network.

### Tester mode

Raise TM no later than EN. TM passes its own synchroniser and is read once, one cycle after power-down is released, so a TM that follows EN by less than a cycle is still taken, but a marginal EN edge can use up that slack. A change of TM later in the window takes effect at the next wake-up. During the reset the comparator makes one dummy comparison (tracking in the cycle after power-down is released and firing two cycles later, four cycles before VX is released), so its latches are defined. After the release the sequencer switches the test capacitors C_T from VTH to VTL on the P side and the reverse on the N side, which drives the output to 2 C_T (VTH - VTL) / C_F = 1.0 V differential. C_T is one 0.3 pF unit of the amplifier's common-centroid array, wired like the units of C_F, so the ratio C_T/C_F holds the wiring as well. It closes the comparator's tracking switches at the same time and waits 20 cycles for the output to settle. Four comparisons of 8 cycles each follow, in the order of the table. A differential comparison tracks for 6 cycles, switches over for 1 and fires for 1. A common-mode comparison tracks for 4 cycles and holds for 3 before it fires, because its P plate joins OUTP only in the hold. The sequencer reads CQ at the clock edge that ends the firing cycle. The comparator's plates draw charge from the outputs as they join them, which moves the differential output by up to 50 mV, and these counts let the amplifier recover before each sample. Every differential comparison samples OUTP - OUTN within 0.77 mV of its settled value, and every common-mode comparison takes OUTP and OUTN each within 0.71 mV (selftest bench, whole circuit, every row's run at every corner).

| Order | CSEL | Comparison | Comparator answer CQ of a good part |
|---|---|---|---|
| 1 | 0 | OUTP - OUTN against THDLP - THDLN (0.95 V) | 0 (above) |
| 2 | 2 | (OUTP + OUTN)/2 against THCL (VREFCM - 40 mV) | 1 (above) |
| 3 | 3 | (OUTP + OUTN)/2 against THCH (VREFCM + 40 mV) | 0 (below) |
| 4 | 1 | OUTP - OUTN against THDHP - THDHN (1.05 V) | 1 (below) |

Every answer differs from the one before it, and the dummy comparison leaves CQ high, so a comparator that stops deciding fails the test.

The differential window of +-50 mV is wide against the comparator's offset (sigma 3.10 mV, comp_os over 30 samples at tt, comparator extracted). Its edges hold in both ranges at every corner: with VTH - VTL at 0.95 V and 1.07 V, which gives test outputs of 0.942 to 0.946 V and 1.057 to 1.064 V, PASS clears, and with 0.97 V and 1.05 V (0.962 to 0.965 V and 1.038 to 1.044 V) it is raised (the selftest_low_outside, selftest_high_outside, selftest_low_inside and selftest_high_inside rows and their range-1 twins). The common-mode window of +-40 mV is narrowed by the comparator's trip error in its common-mode setting, -0.52 to +0.31 mV for the THCL comparison over the four corners (copies of the comp_os deck set for that comparison, comparator extracted, no mismatch), and by its offset. In a common-mode comparison the comparator first precharges the P plate from THDLP, near OUTP after the injection, and only then switches it to OUTP, so the plate draws little charge from the output as the comparison is held. With VREFCM moved 35 mV each way PASS stays set at ss_cold and ss_hot (selftest_vrefcm_margin), and with THCL and THCH moved 60 mV up it clears at every corner (selftest_cm_window).

In range 1 the same injection gives only 0.5 V, and the test runs in two steps, so that a range stuck at 0 or a bank stuck on fails it. The first comparison (differential against 0.95 V) then expects 1, below. The sequencer next moves the second test capacitor C_T2 of each side with INJ2, which brings the output to 2 (C_T + C_T2)(VTH - VTL) / (C_F + C_B) = 1.0 V, closes the tracking switches again, waits 20 cycles and makes the four comparisons of the table. PASS needs all five answers right. The first answer repeats the dummy comparison's high CQ, and a comparator that stops deciding still fails at the next comparison, which expects 0. In range 0, C_T2 never moves.

| Range | Injection | Comparisons | DONE after EN |
|---|---|---|---|
| 0 | C_T at count 9 (0.45 us after PD falls) | four | 3.18 us |
| 1 | C_T at count 9, C_T2 at count 37 | one, then four | 4.58 us |

DONE rises with the last comparison, and PASS rises with it if every answer was as expected. Both hold until EN falls. Outside tester mode the comparator is idle with its input switches open, and DONE and PASS stay low.

![Tester-mode sequence at tt](selftest.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | Analog and logic supply |
| INP, INN | input | Sensor inputs, to C_I |
| OUTP, OUTN | output | Amplifier outputs |
| IBIAS | input | Bias current, 10 uA sunk into a diode; opened while asleep |
| VREFCM | input | Output common-mode reference, also the replica's input level |
| VCMI | input | Common mode of the input pins, set during the reset |
| VTL, VTH | input | Test-charge levels |
| THDLP, THDLN, THDHP, THDHN | input | Differential thresholds of the tester mode, 0.95 V and 1.05 V about VREFCM |
| THCL, THCH | input | Common-mode thresholds of the tester mode |
| EN | input | 1 = awake; a rising edge starts a wake-up |
| TM | input | Tester mode |
| RANGE | input | Sensor range of the next window: 0 for a gain of 5, 1 for 2.5 |
| CLK | input | Sequencer clock |
| RSTN | input | Asynchronous reset of the sequencer, active low |
| READY | output | Reset released, outputs valid |
| DONE | output | Tester-mode sequence finished |
| PASS | output | All tester-mode comparisons as expected |

EN, TM and RANGE may come from another clock domain or a pin, because each passes two flip-flops before use. Set RANGE with TM, no later than EN. RSTN must be pulsed low after power-up, because the sequencer's registers are undefined until then. CLK must run while harcap is awake and for three cycles after EN falls, because a falling EN is acted on through the synchroniser.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| CLK | 20 MHz |
| IBIAS | 10 uA from a source that stays in compliance down to 0.7 V at the pin |
| VREFCM | 0.80 V, within 35 mV for the tester mode |
| VCMI | 0.60 V |
| VTL, VTH | 0.30 V, 1.30 V |
| THDLP, THDLN, THDHP, THDHN | 1.275, 0.325, 1.325, 0.275 V |
| THCL, THCH | 0.76 V, 0.84 V |
| Reference source resistance | 100 Ohm as simulated |
| Load on each output | 2 pF plus the on-chip comparator |
| Sensor on each input | 3 pF in series, 1 pF to VSS |
| Active window | at most 20 us from EN |

## Results

The table below holds every row of the sign-off at each corner: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). It was written by scripts/results_table.py from the values of `signoff run signoff/harcap.toml` in `make test`, as `.ci/run` ran it on a clean clone. Rows over mismatch use 30 fixed-seed samples at tt and give their statistic at both ends. In the View column, "extracted" means the five analog leaves as extracted from their layouts (capacitance only), and "whole circuit" means those joined to the sequencer's RTL through ngspice's d_cosim.

<!-- results table: begin -->
| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | View |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain | at least 60 | dB | 64.24 | 63.73 | 63.45 | 63.91 | extracted |
| Differential loop phase margin, 2 pF per side plus the feedback network | at least 60 | deg | 88.02 | 88.7 | 88.41 | 88.18 | extracted |
| Common-mode loop phase margin | at least 45 | deg | 88.87 | 92.02 | 90.55 | 88.32 | extracted |
| 0.5 V differential step settles to 0.1% of its final value | at most 1 | us | 0.3371 | 0.3103 | 0.4141 | 0.4045 | whole circuit |
| From wake-up, output common mode within 10 mV of its settled value and held there to 20 us | at most 2 | us | 0.3142 | 0.3149 | 0.3351 | 0.3114 | whole circuit |
| Wake-up within 1 us | at most 1 (stretch) | us | 0.3142 | 0.3149 | 0.3351 | 0.3114 | whole circuit |
| Output common-mode error from V_refCM over mismatch, untrimmed (3sigma, 30 samples) | at least -20, at most 20 | mV | -10.1 to 9.475 |  |  |  | extracted |
| Active supply current at typical, 1.8 V, 27 C | at most 400 | uA | 223.1 |  |  |  | whole circuit |
| Closed-loop gain of 5 after a wake-up, whole circuit at typical | at least 4.95, at most 5.02 |  | 4.965 |  |  |  | whole circuit |
| Closed-loop gain of 5 after a wake-up, whole circuit | at least 4.9, at most 5.05 |  | 4.965 | 4.965 | 4.963 | 4.962 | whole circuit |
| Tester mode on the whole circuit raises PASS | at least 1 |  | 1 | 1 | 1 | 1 | whole circuit |
| Comparator offset sigma, input switches included (sigma, 30 samples) | at most 5 | mV | 3.1 |  |  |  | extracted |
| Model 0.1% settling time against the transistors at the same corner | at least -15, at most 15 | % | 0.04722 | -1.186 | -0.4556 | 0.1624 | model against extracted |
| THD for 1.6 Vpp differential at 50 kHz | at most -60 (stretch) | dBc | -87 | -85.15 | -78.7 | -84.33 | model against extracted |
| Self-checking sequencer bench around the model, failures | at most 0 |  | 0 |  |  |  | RTL in Icarus |
| Sequencer outputs unknown after reset | at most 0 |  | 0 |  |  |  | RTL in Icarus |
| Sequencer routed in the stock OpenROAD flow, violations | at most 0 |  | 0 |  |  |  | routed sequencer |
| Worst setup slack at slow and fast corners with a 5% derate | at least 0 | ns | 35.73 |  |  |  | routed sequencer |
| Worst hold slack at slow and fast corners with a 5% derate | at least 0 | ns | 0.2312 |  |  |  | routed sequencer |
| VX minus VB at the fall of RST, over mismatch (3sigma, 30 samples) | at least -3, at most 3 | mV | 0.01393 to 0.05393 |  |  |  | extracted |
| Settled VX minus VB after release, over mismatch (3sigma, 30 samples) | at least -6, at most 6 | mV | -4.642 to 4.323 |  |  |  | extracted |
| VB drift from the opening of the VX gate to the end of the 20 us window | at least -3, at most 3 | mV | 0.0086 | -0.0351 | -0.1714 | -0.0156 | whole circuit |
| Worst current into a summing node or VX through the open gates at full output swing | at most 0.05 | nA | 0.001601 | 0.0016 | 0.01144 | 0.01152 | extracted |
| Worst current into an output through the open gates at full output swing | at most 1 | nA | 0.00788 | 0.0078 | 0.8818 | 0.8818 | extracted |
| Supply current asleep with EN low, harcap's VDD and the bias source's output branch (transistors); the analog 0.25 uA share of a 2.25 uA sleep budget, about 1% of the typical active current | at most 0.25 | uA | 0.01942 | 0.01786 | 0.03193 | 0.06638 | whole circuit |
| After EN dropped within the reset and a 1 us sleep that changes range 1 to 0, output common mode within 10 mV of its settled value from the last rising EN | at most 2 | us | 0.3069 | 0.3508 | 0.3322 | 0.3039 | whole circuit |
| Closed-loop gain of a step after the second wake-up of the mode-change bench, which changes range 1 to 0 across the sleep | at least 4.9, at most 5.05 |  | 4.965 | 4.965 | 4.963 | 4.962 | whole circuit |
| Tester mode with THCL and THCH 60 mV above the bench's 0.76 and 0.84 V clears PASS, so the common-mode comparisons can fail a part | at most 0 |  | 0 | 0 | 0 | 0 | whole circuit |
| Tester mode with VREFCM 35 mV below and above 0.80 V still raises PASS | at least 1 |  |  | 1 | 1 |  | whole circuit |
| Tester mode clears PASS with VTH - VTL = 1.07 V, a test output about 10 mV above the 1.05 V edge | at most 0 |  | 0 | 0 | 0 | 0 | whole circuit |
| Tester mode clears PASS with VTH - VTL = 0.95 V, a test output about 7 mV below the 0.95 V edge | at most 0 |  | 0 | 0 | 0 | 0 | whole circuit |
| Tester mode raises PASS with VTH - VTL = 1.05 V, a test output about 8 mV below the 1.05 V edge | at least 1 |  | 1 | 1 | 1 | 1 | whole circuit |
| Tester mode raises PASS with VTH - VTL = 0.97 V, a test output about 12 mV above the 0.95 V edge | at least 1 |  | 1 | 1 | 1 | 1 | whole circuit |
| Sequencer supply current asleep with EN low and the clock running, from the flow's power report at the fast hot and typical libraries; the logic's 2.0 uA share of the 2.25 uA sleep budget | at most 2 | uA | 1.804 |  |  |  | routed sequencer |
| C_I/C_F of the model as fitted from AC runs of the amplifier, against the closed-loop gain window | at least 4.9, at most 5.05 |  | 4.992 | 4.993 | 4.992 | 4.99 | model against extracted |
| Sequencer supply current asleep with EN low and the 20 MHz clock running, routed netlist on the cell library's transistors; the logic's 2.0 uA share of the 2.25 uA sleep budget | at most 2 | uA | 0.7777 | 0.6688 | 1.342 | 1.979 | routed sequencer, extracted cells |
| From wake-up, output common mode within 10 mV of its settled value and held there to 20 us, with a 1.0 V differential output step at 2 us, where the input pair switches fully | at most 2 | us | 0.3139 | 0.315 | 0.3345 | 0.3111 | whole circuit |
| Differential test output after the injection, as the first of the four comparisons fires, 1.0 V within 2% | at least 0.98, at most 1.02 | V | 0.9919 | 0.9915 | 0.9905 | 0.9918 | whole circuit |
| Closed parking switch with its body on VREFCM | at most 20 | kOhm | 1.138 | 6.439 | 3.584 | 0.7703 | extracted |
| Range 0: idle bank plate within 0.1 V of VREFCM through the wake and the output step | at most 100 | mV | 2.958 | 78.68 | 11.08 | 1.731 | whole circuit |
| VB as the VX gate opens (RSTX through half the supply) against its value at the end of the 20 us window | at least -1, at most 1 | mV | -0.0086 | 0.0351 | 0.1714 | 0.0156 | whole circuit |
| VX as the VX gate opens against VB at the end of the 20 us window, which the common-mode loop holds it to | at least -3, at most 3 | mV | -0.007 | 0.1861 | 0.2869 | 0.0178 | whole circuit |
| Output common mode against VREFCM at the end of the 20 us window after a wake-up, within the wake row's 10 mV | at least -10, at most 10 | mV | -0.3171 | -0.5844 | -0.879 | -0.4279 | whole circuit |
| From EN's rise, output common mode within 10 mV of its settled value by 0.5 us and held there to 20 us | at most 0.5 | us | 0.3142 | 0.3149 | 0.3351 | 0.3114 | whole circuit |
| As wake_500ns with EN rising just after a clock edge, so the sequencer sees it a cycle late | at most 0.5 | us | 0.3401 | 0.341 | 0.361 | 0.3373 | whole circuit |
<!-- results table: end -->

## Second range

In range 1 the bank C_B (two 0.3 pF units a side in the same common-centroid array as C_I and C_F) joins C_F through the bank switch, so the gain is C_I/(C_F + C_B) = 2.5 and a sensor with twice the signal reaches the same output swing. The feedback factor rises from about 0.13 to 0.23, so the loop's crossover moves up by about 1.8 times and range 1 sets the phase margin, while range 0, with the idle bank as 0.6 pF more load on each output, sets the settling time. The bank switch is 7.8 kOhm at ss_cold (switch_leak bench, schematic), a pole near 70 MHz with C_F and C_B in series.

The table holds the range-1 rows of the same run at each corner. The wake bench doubles its input step in range 1, so its output step stays 0.5 V, and the mode-change bench in range 1 wakes in range 0 and changes to range 1 across its sleep.

<!-- range 1 table: begin -->
| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | View |
|---|---|---|---|---|---|---|---|
| Range 1: tester mode clears PASS with VTH - VTL = 1.07 V, a test output about 10 mV above the 1.05 V edge | at most 0 |  | 0 | 0 | 0 | 0 | whole circuit |
| Range 1: tester mode clears PASS with VTH - VTL = 0.95 V, a test output about 7 mV below the 0.95 V edge | at most 0 |  | 0 | 0 | 0 | 0 | whole circuit |
| Range 1: tester mode raises PASS with VTH - VTL = 1.05 V, a test output about 8 mV below the 1.05 V edge | at least 1 |  | 1 | 1 | 1 | 1 | whole circuit |
| Range 1: tester mode raises PASS with VTH - VTL = 0.97 V, a test output about 12 mV above the 0.95 V edge | at least 1 |  | 1 | 1 | 1 | 1 | whole circuit |
| Model's 0.1% settling time of a 0.5 V step against the transistors' in range 1 | at least -15, at most 15 | % | -0.1845 | -0.2587 | -0.3544 | -0.1135 | model against extracted |
| C_I/(C_F + C_B) of the model as fitted from AC runs of the amplifier in range 1, against the range-1 gain window | at least 2.45, at most 2.525 |  | 2.496 | 2.497 | 2.497 | 2.496 | model against extracted |
| Range 1: closed-loop gain of 2.5 after a wake-up, whole circuit at typical | at least 2.475, at most 2.51 |  | 2.489 |  |  |  | whole circuit |
| Range 1: closed-loop gain of 2.5 after a wake-up, whole circuit | at least 2.45, at most 2.525 |  | 2.489 | 2.489 | 2.488 | 2.488 | whole circuit |
| Range 1: 0.5 V differential step settles to 0.1% of its final value | at most 1 | us | 0.1912 | 0.1651 | 0.2274 | 0.2275 | whole circuit |
| Range 1: differential loop phase margin with the bank switch in the loop, 2 pF per side plus the feedback network | at least 60 | deg | 85.47 | 82.64 | 84.89 | 86.09 | extracted |
| Range 1: common-mode loop phase margin | at least 45 | deg | 88.6 | 90.23 | 89.61 | 88.18 | extracted |
| Range 1: from wake-up, output common mode within 10 mV of its settled value and held there to 20 us | at most 2 | us | 0.3142 | 0.3152 | 0.3345 | 0.3113 | whole circuit |
| Range 1: from wake-up, output common mode within 10 mV of its settled value and held there to 20 us, with a 1.0 V differential output step at 2 us | at most 2 | us | 0.3139 | 0.3153 | 0.334 | 0.3111 | whole circuit |
| Range 1: worst current into a summing node or VX through the open gates at full output swing, bank switched in | at most 0.05 | nA | 0.001601 | 0.0016 | 0.01144 | 0.01152 | extracted |
| Closed-loop gain of a step after the second wake-up of the mode-change bench, which changes range 0 to 1 across the sleep | at least 2.45, at most 2.525 |  | 2.489 | 2.489 | 2.488 | 2.488 | whole circuit |
| After EN dropped within the reset and a 1 us sleep that changes range 0 to 1, output common mode within 10 mV of its settled value from the last rising EN | at most 2 | us | 0.3069 | 0.3504 | 0.3322 | 0.3038 | whole circuit |
| Tester mode in range 1, C_T alone and then with C_T2, five comparisons, raises PASS | at least 1 |  | 1 | 1 | 1 | 1 | whole circuit |
| Range 1: differential test output after C_T and C_T2 are injected, as the first of the four comparisons fires, 1.0 V within 2% | at least 0.98, at most 1.02 | V | 0.9949 | 0.9948 | 0.9943 | 0.995 | whole circuit |
| Range 1: differential output of C_T alone, as its comparison fires, 0.5 V within 2% | at least 0.49, at most 0.51 | V | 0.4988 | 0.4981 | 0.503 | 0.5003 | whole circuit |
| Range 1: from EN's rise, output common mode within 10 mV of its settled value by 0.5 us and held there to 20 us | at most 0.5 | us | 0.3142 | 0.3152 | 0.3345 | 0.3113 | whole circuit |
<!-- range 1 table: end -->

## Supply current

The active current is 223 uA at tt (wake bench, whole circuit). The OTA takes 140 uA in its two 70 uA PMOS sources, of which the 60 uA tail takes 60 uA and the folded branches 40 uA each, and the replica bias with the 10 uA input takes about 83 uA. Asleep, the analog blocks and the bias source's output branch draw at most 0.066 uA (sleep bench, ff_hot, whole circuit), against their 0.25 uA share of a 2.25 uA sleep budget. The sequencer's 2.0 uA share is given under Sequencer below.

## Noise

ngspice has no periodic noise analysis, so the noise below is an estimate. The OTA's part comes from a `.noise` analysis of the released amplifier with its loads and the idle comparator (`signoff sim signoff/harcap.toml noise --corner CORNER --at range=R`, every analog leaf extracted; the bench has no row, so CI does not run it, and the table comes from runs made outside CI on the design of the sign-off run), and the reset's part from kT/C on the nominal capacitances at the corner's temperature.

| Figure | Range | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Output noise density at 1 kHz, differential (nV/rtHz) | 0 | 1853 | 1657 | 1867 | 2170 |
| | 1 | 1092 | 981 | 1109 | 1275 |
| Output noise density at 100 kHz, differential (nV/rtHz) | 0 | 282 | 249 | 292 | 337 |
| | 1 | 166 | 147 | 173 | 198 |
| OTA output noise, 1 kHz to 100 MHz (uV rms) | 0 | 322 | 278 | 338 | 388 |
| | 1 | 229 | 200 | 248 | 277 |
| Reset kT/C noise at the output (uV rms) | 0 | 329 | 290 | 379 | 379 |
| | 1 | 175 | 154 | 201 | 201 |
| Total output noise (uV rms) | 0 | 460 | 402 | 508 | 542 |
| | 1 | 288 | 252 | 319 | 342 |
| Total referred to the input pins (uV rms) | 0 | 92 | 80 | 102 | 108 |
| | 1 | 115 | 101 | 128 | 137 |

The reset samples kT/C twice. As C_F's short opens, the summing node keeps the charge noise of its capacitance (C_F, and C_B in range 1, C_T, C_T2, the input pair, wiring and C_I in series with the released pin), which reaches the output multiplied by C_sum/(C_F + C_B). The input pins keep the charge noise of 7 pF (sensor, pin capacitance and C_I), which the amplifier multiplies by its gain. In range 1 the output noise falls with the gain, but less than the signal, so the input-referred noise is about 25% higher than in range 0, against a sensor signal twice as large.

The test capacitors stay on the summing nodes in every mode, C_T and C_T2 each with the P side on VTH and the N side on VTL outside the test. Noise and ripple on VTH - VTL therefore reach the differential output at (C_T + C_T2)/(C_F + C_B), which is 1.0 in range 0 and 0.5 in range 1, or 0.2 referred to the input in either range. C_T2 at rest doubles this coupling against a design with C_T alone. To add no more than 10% to the output noise power, the noise of VTH - VTL must stay below 0.32 times the range-0 output noise density above (about 90 nV/rtHz at 100 kHz at tt), and its ripple below 0.45 mV, which refers to 90 uV at the input, about the input-referred noise at tt. Noise common to VTH and VTL cancels. In the tester mode VTH - VTL sets the injected output directly, so it must be within 1% of 1.0 V.

## Supply and ground rejection

Between resets the output common mode is held by the charge on the sense capacitors against VB, which the replica makes from harcap's own supply and ground and from the bias current. The output common mode therefore follows harcap's ground, not VREFCM, and it follows VDD as far as the bias current does. The supply bench (`signoff sim signoff/harcap.toml supply`, every analog leaf extracted, no row, run outside CI on the design of the sign-off run, with `--samples 30` at tt) puts an AC ripple on VDD and then on harcap's ground apart from the bench's, on which the sensor, the loads and the references stay. Rejection is given against the closed-loop gain, so it refers the ripple to the input pins.

| Figure at 1 kHz | Range | tt, 30 mismatch samples | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Output common mode per volt of VDD ripple (dB) | 0 | -3.85 to -3.70 | -3.74 | -3.68 | -3.25 |
| Output common mode per volt of ground ripple (dB) | 0 | 0.52 to 0.53 | 0.45 | 0.45 | 0.60 |
| Differential rejection of VDD ripple (dB) | 0 | 49.9 to 92.5 | 68.9 | 69.9 | 72.3 |
| | 1 | 45.6 to 85.3 | 56.5 | 56.6 | 55.0 |
| Differential rejection of ground ripple (dB) | 0 | 65.0 to 94.8 | 99.7 | 88.7 | 75.4 |
| | 1 | 53.1 to 55.5 | 54.7 | 54.7 | 53.1 |

The VDD figures, of the common mode and of the differential rejection alike, hold with the benches' bias source, whose output current follows VDD ripple. Its reference branch runs from a supply of its own, while its output device has its source on harcap's VDD and its gate on that reference, so VDD ripple appears across the output device's gate and source and the current into IBIAS moves with it. VDD ripple reaches the outputs through that current, which sets VB and the amplifier's branch currents. harcap's figures with a bias current that does not follow VDD were not simulated. The common-mode figures hold to 100 kHz and are the same in range 1 within 0.2 dB. The differential figures at tt come from 30 fixed-seed mismatch samples, and those at the other corners from the nominal circuit. In range 1 the differential rejection of ground ripple barely varies over mismatch, so it is set by the circuit and not by matching. Its cause has not been traced.

For your system this means that a ripple or a step on harcap's ground moves both outputs together about one to one within a window, and, with the benches' bias source, whose current follows VDD, VDD ripple reaches them at about 0.65. A bias current that does not follow VDD takes away that path, so judge your own bias source by how far its current follows VDD. A following stage that reads OUTP and OUTN against VREFCM, or against a ground of its own, sees that as common-mode error, so it must reject the common mode (a differential ADC with its own common-mode range) or share harcap's ground and supply. A differential reading rejects both ripples by at least 45 dB referred to the input (30 samples at tt). Every reset returns the common mode to VREFCM.

## Model

model/harcap.va is a Verilog-A macro-model of the closed-loop amplifier for system simulation, compiled by OpenVAF (`make model`). It holds C_I, C_F and the summing-node, pin and output capacitances, the bank C_B behind the bank switch's resistance (parameter range = 1), a tanh input stage limited by the tail's share of current, a second pole at the fold node, the output resistance with the bends of the output swing at both rails, and a common-mode loop that pulls the outputs toward VREFCM. It is continuous in time and has no events.

The model bench fits every parameter at the corner and in the range it runs at, from AC runs of the amplifier with its released blocks, a gate step for the slew current and a slow output ramp for the swing, all on the extracted leaves. In range 1 the feedback admittance between 5 and 50 MHz, where the bank switch's pole lies, splits the feedback capacitance into C_F, C_B and the switch's resistance. In range 0 the parked bank is only output load, which the fitted output capacitance holds. It then steps the model and the transistors by 0.5 V differential in the same fixture and compares their 0.1% settling times, and it runs the model with a 1.6 Vpp, 50 kHz sine for the THD.

| Parameter (model bench) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| C_I / C_F (pF) | 3.085 / 0.618 | 3.476 / 0.696 | 3.476 / 0.696 | 2.719 / 0.545 |
| C_B (pF) and bank switch (kOhm), range 1 | 0.616 / 1.30 | 0.693 / 7.31 | 0.692 / 4.07 | 0.545 / 0.89 |
| gm (mS) | 0.613 | 0.685 | 0.499 | 0.507 |
| r_out (MOhm) | 2.65 | 2.24 | 2.98 | 3.09 |
| Open-loop gain (dB) | 64.2 | 63.7 | 63.4 | 63.9 |
| Second pole (MHz) | 75.7 | 79.9 | 64.4 | 69.7 |
| Slew current (uA) | 27.5 | 26.2 | 28.0 | 28.4 |
| Output swing, low / high (V) | 0.164 / 1.592 | 0.131 / 1.441 | 0.207 / 1.367 | 0.210 / 1.734 |
| 0.1% settling, model / transistors, range 0 (us) | 0.337 / 0.337 | 0.307 / 0.310 | 0.412 / 0.414 | 0.402 / 0.402 |
| 0.1% settling, model / transistors, range 1 (us) | 0.191 / 0.191 | 0.165 / 0.165 | 0.227 / 0.228 | 0.226 / 0.227 |

The figures come from the model bench of the sign-off run, on the extracted leaves. The capacitances follow the kit's MIM corners, and their ratios stay within 0.2% of 5 and 2.5. The model's THD at 1.6 Vpp and 50 kHz is -87.0 dBc at tt and -78.7 dBc at ss_hot in range 0, and -91.6 and -83.2 dBc in range 1 (the same run). One period of the same sine on the transistors after a wake-up (`make thd`, outside CI, model/thd.md, range 0) gives -85.2 dBc at tt and -77.2 dBc at ss_hot, so the model carries the transistors' distortion within about 1.8 dB, on the optimistic side.

## Sequencer

The sequencer is synthesised and routed on sky130hd by the stock OpenROAD flow (`make flow`) at 20 MHz, with 157 cells including the clock gate (and 465 fill and tap cells). The flow repairs timing at its slow (ss_100C_1v60) and fast (ff_n40C_1v95) libraries, and the flow bench times the routed design with a 5% derate at those two and at ss_n40C_1v60 and ff_100C_1v95. The routed design has no violation, and its worst setup and hold slacks are 35.7 ns and 0.23 ns. Asleep, with CLK running and every other input static, the flow's power report gives 1.80 uA at ff_100C_1v95. The cell library has no Liberty above 100 C, so the sleep_logic bench also simulates the routed netlist on the cells' extracted layouts at every corner. It gives 0.67 to 1.98 uA over the corners, 1.98 uA at ff_hot (125 C, 1.98 V), against the logic's 2.0 uA share, which leaves 21 nA. These figures come from the sign-off run. About 90% of it is the running clock inside EN's first synchroniser stage and the clock gate, so you can bring harcap's sleep current down to about 0.25 uA by stopping CLK while EN is low, once the three cycles after the falling EN have passed, and starting it again before you raise EN.

## Layout

Each analog leaf is drawn by a short Magic script that places the kit's device generators (layout/harcap_core.tcl for harcap_amp and harcap_replica, and one script for each other leaf, sharing the procedures of layout/harcap_draw.tcl). `make layout` writes the GDS and a LEF abstract of each, and `make extract` the netlist extracted from it (capacitance only), which every bench of the results above simulates. Every leaf has zero DRC errors in the kit's KLayout deck and in Magic, matches its schematic in LVS and passes the lef check of its own configuration (signoff/harcap_amp.toml, harcap_replica.toml, harcap_switch.toml, harcap_inject.toml and harcap_comp.toml). The five leaves take 137,933 um2 of bounding boxes in all; the routed sequencer is a separate block from the flow.

| Leaf | Size (um) | Area (um2) | Schematic | GDS by script | Extracted netlist | LEF |
|---|---|---|---|---|---|---|
| harcap_amp | 177.7 x 274.9 | 48,855 | ip/harcap_amp.spice | build/layout/harcap_amp.gds, from layout/harcap_core.tcl | build/extracted/harcap_amp.spice | build/layout/harcap_amp.lef |
| harcap_replica | 74.6 x 171.9 | 12,820 | ip/harcap_replica.spice | build/layout/harcap_replica.gds, from layout/harcap_core.tcl | build/extracted/harcap_replica.spice | build/layout/harcap_replica.lef |
| harcap_switch | 68.9 x 247.3 | 17,043 | ip/harcap_switch.spice | build/layout/harcap_switch.gds, from layout/harcap_switch.tcl | build/extracted/harcap_switch.spice | build/layout/harcap_switch.lef |
| harcap_inject | 39.7 x 51.7 | 2,054 | ip/harcap_inject.spice | build/layout/harcap_inject.gds, from layout/harcap_inject.tcl | build/extracted/harcap_inject.spice | build/layout/harcap_inject.lef |
| harcap_comp | 137.5 x 415.7 | 57,161 | ip/harcap_comp.spice | build/layout/harcap_comp.gds, from layout/harcap_comp.tcl | build/extracted/harcap_comp.spice | build/layout/harcap_comp.lef |

![harcap_amp](layout_harcap_amp.png) ![harcap_replica](layout_harcap_replica.png) ![harcap_switch](layout_harcap_switch.png) ![harcap_inject](layout_harcap_inject.png) ![harcap_comp](layout_harcap_comp.png)

The pictures, each at the same height, are drawn by scripts/draw_layout.py from the GDS files of `make layout`.

## Plots

![Differential and common-mode loop gain at tt](loop_gain.png)

![Wake-up and a 0.5 V step at tt](wake_tt.png)

![Output common-mode error over mismatch at tt](cm_mc.png)

`make plots` runs the benches at tt (extracted leaves, cm_mc over 30 samples) and draws these pictures with scripts/plot_loops.py, scripts/plot_wake.py and scripts/plot_cm_mc.py, the tester-mode plot with scripts/plot_selftest.py, and the layout pictures with scripts/draw_layout.py.
