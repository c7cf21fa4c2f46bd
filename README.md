# harcap

harcap is a fully differential capacitive-gain front end for differential MEMS pressure and acceleration sensors on SKY130. It amplifies the sensor's differential voltage by C_I/C_F = 5 (C_I = 3 pF, C_F = 0.6 pF), or by 2.5 in a second range for a sensor with twice the signal (RANGE = 1, a bank C_B of 0.6 pF beside C_F), with a folded-cascode OTA whose output common mode is held by continuous-time capacitive common-mode feedback. Two sense capacitors couple the outputs onto the gate node of the folded branches' NMOS sinks (VX), a 2C_CM capacitor ties that node to VB, and a replica bias makes VB, so the feedback draws no current and loads the outputs only with capacitance. The sensor is duty-cycled, so harcap sleeps between samples and resets VX, the outputs, the summing nodes and the input pins on every wake-up before a sample is taken. A test-charge injector, a StrongARM comparator and a SystemVerilog sequencer with a tester mode complete the IP.

## Block diagram

```
             EN CLK TM RANGE RSTN                         READY DONE PASS
              |  |  |    |   |                               ^    ^    ^
        +-----v--v--v----v---v-------------------------------+----+----+
        | harcap_seq (rtl/harcap_seq.sv)                                |
        +--+----------+-------------+------------------------^----------+
           | PD, RST, | INJ, INJ2   | CTRK, CSEL[1:0], CFIRE | CQ
           | RSTX,    |             |                        |
           | BANK,    |             |                        |
           | BOOST    |             |                        |
        +--v-------+  +--v-------------+            +--------+--------+
        | replica  |  | inject         |  OUTP,OUTN>| comp            |<- THDxP/N, THCx
VREFCM->| VB, bias |  | bottom plates  |            | StrongARM, caps |
        | IBIAS_REP|  | of C_T, C_T2   |            |                 |
        +--+-------+  +--+-------------+            +-----------------+
           |             |
        +--v-------------v---------------------------------------+
INP  -->| amp: C_I, C_F, bank C_B, C_T, C_T2, folded-cascode OTA, |--> OUTP
INN  -->| C to VX, 2C_CM to VB                                    |--> OUTN
        +--^------------------------------------------------------+
           |
        +--+------------------------------------------------------+
        | switch: reset, power-down, IBIAS and bank gates, drivers |<- VREFCM, VCMI, IBIAS
        +---------------------------------------------------------+
```

| Block | File | Contents |
|---|---|---|
| Amplifier | ip/harcap_amp.spice | NMOS-input folded-cascode OTA, C_I, C_F, the range bank C_B, the test capacitors C_T and C_T2, sense capacitors C to VX, 2C_CM to VB, as equal 0.3 pF MIM units |
| Replica bias | ip/harcap_replica.spice | Bias lines from IBIAS_REP, half-scale replica of one OTA half with its input at VREFCM, making VB |
| Reset and power-down gates | ip/harcap_switch.spice | VX-VB gate with a half-size dummy, output, C_F and input gates in switched isolated p-wells, bias-line pulls, IBIAS input gate (IBIAS to IBIAS_REP, open while PD is high), bank and parking switches in an isolated p-well on VREFCM, drivers |
| Test-charge injector | ip/harcap_inject.spice | Gates that move the bottom plates of C_T (INJ) and C_T2 (INJ2) between VTL and VTH |
| Comparator | ip/harcap_comp.spice | Switched-capacitor input network, StrongARM latch, SR latch output CQ |
| Sequencer | rtl/harcap_seq.sv, rtl/harcap_clock_gate.sv | EN, TM and RANGE synchronisers, clock gated while asleep, wake-up, reset and release, READY, the bank set within the reset; tester mode with a dummy comparison in the reset, the injection (in two steps in range 1), four comparisons (five in range 1), DONE and PASS |
| Model | model/harcap.va | Verilog-A macro-model of the closed-loop amplifier, fitted per corner from transistor runs |
| Top level | ip/harcap.spice | The analog top level that the whole-circuit benches include |

Every netlist is written by hand, one device a line, with the reason for a size beside the device where it is not obvious.

## Results

Every figure below comes from `signoff run signoff/harcap.toml` in `make test`, as `.ci/run` ran it on a clean clone, over the four corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). The run ended in SIGNOFF PASS with nothing in `signoff/pending`. Mismatch rows use 30 fixed-seed samples at tt. In these benches every analog leaf (harcap_amp, harcap_replica, harcap_switch, harcap_inject and harcap_comp) is the netlist extracted from its layout (capacitance only), and the sequencer's routed cells in sleep_logic are extracted from the cell library's layouts. "Extracted" in the tables means a bench of the analog leaves alone, and "whole circuit" means the extracted leaves joined to the sequencer's RTL through d_cosim. doc/datasheet.md gives every row at every corner.

| Row | Range | Limit | Worst | Where | Run and view |
|---|---|---|---|---|---|
| Open-loop DC gain | | at least 60 dB | 63.4 dB | ss_hot | ota_ac, extracted |
| Differential loop phase margin | 0 | at least 60 deg | 88.0 deg | tt | dm_loop, extracted |
| | 1 | at least 60 deg | 82.6 deg | ss_cold | dm_loop, extracted |
| Common-mode loop phase margin | 0 | at least 45 deg | 88.3 deg | ff_hot | cm_loop, extracted |
| | 1 | at least 45 deg | 88.2 deg | ff_hot | cm_loop, extracted |
| 0.5 V step settles to 0.1% | 0 | at most 1 us | 0.41 us | ss_hot | wake, whole circuit |
| | 1 | at most 1 us | 0.23 us | ff_hot | wake, whole circuit |
| Output common mode settled after wake-up, from EN's rise | 0 | at most 2 us (1 us stretch) | 0.34 us | ss_hot | wake, whole circuit |
| | 1 | at most 2 us | 0.33 us | ss_hot | wake, whole circuit |
| Output common-mode error over mismatch, 3 sigma | 0 | at most 20 mV | 10.1 mV | tt | cm_mc, extracted |
| Active supply current | 0 | at most 400 uA | 223 uA | tt | wake, whole circuit |
| Closed-loop gain at typical | 0 | 4.95 to 5.02 | 4.965 | tt | wake, whole circuit |
| | 1 | 2.475 to 2.51 | 2.489 | tt | wake, whole circuit |
| Closed-loop gain | 0 | 4.90 to 5.05 | 4.962 | ff_hot | wake, whole circuit |
| | 1 | 2.45 to 2.525 | 2.489 | ss_cold | wake, whole circuit |
| Tester mode raises PASS | 0 | PASS = 1 | 1 | all | selftest, whole circuit |
| | 1 | PASS = 1 | 1 | all | selftest, whole circuit |
| Comparator offset sigma | | at most 5 mV | 3.10 mV | tt | comp_os, extracted |
| Model settling against transistors | 0 | within 15% | 1.2% | ss_cold | model, model against extracted |
| | 1 | within 15% | 0.35% | ss_hot | model, model against extracted |
| THD, 1.6 Vpp at 50 kHz (stretch) | 0 | at most -60 dBc | -78.7 dBc | ss_hot | model, model |
| Sequencer bench failures | | 0 | 0 | | logic, RTL in Icarus |
| Sequencer outputs unknown after reset | | 0 | 0 | | logic, RTL in Icarus |
| Sequencer routed, violations | | 0 | 0 | | flow, routed sequencer |
| Worst setup and hold slack, slow and fast, 5% derate | | 0 ns or more | 35.7 ns, 0.23 ns | | flow, routed sequencer |

The specification's rows are those of range 0, and every range-1 row is the project's, with the specification's limit or its gain window scaled to 2.5. A blank range means that the range does not bear on the row.

Each drawn leaf is also signed off on its own in a configuration of kind analog, which simulates that leaf extracted and everything else from its schematic. All five end in SIGNOFF PASS, each with its LEF abstract through the lef check.

| Configuration | Checks | Row | Worst | Where |
|---|---|---|---|---|
| signoff/harcap_amp.toml | zero DRC errors (KLayout deck and Magic), LVS match, extraction, lef check, planted layout fault caught by LVS | differential loop phase margin, at least 60 deg | 88.0 deg | tt |
| signoff/harcap_replica.toml | zero DRC errors (KLayout deck and Magic), LVS match, extraction, lef check | output common mode settled after wake-up, at most 2 us | 0.53 us | ss_cold |
| signoff/harcap_switch.toml | zero DRC errors (KLayout deck and Magic), LVS match, extraction, lef check, planted layout fault caught by LVS | output common mode settled after wake-up, at most 2 us | 0.33 us | ss_hot |
| signoff/harcap_inject.toml | zero DRC errors (KLayout deck and Magic), LVS match, extraction, lef check, planted layout fault caught by LVS | tester mode raises PASS | 1 | all |
| signoff/harcap_comp.toml | zero DRC errors (KLayout deck and Magic), LVS match, extraction, lef check, planted layout fault caught by LVS | comparator offset sigma over 30 samples, at most 5 mV | 3.10 mV | tt |

Eight planted faults check that the sign-off catches a designer's slip. In the models configuration: tests/faults/cf_gate_on_vdd.patch straps the gate of the P-side C_F reset gate to VDD, alike in the switch's schematic and its drawing script so that LVS still matches, and the open_gate_leakage row fails at every corner. tests/faults/bank_gate_parked.patch puts the gates of both bank switches on VSS, their range-0 level, alike in schematic and drawing, so range 1 keeps the gain of 5, and the range-1 tester mode (row selftest_range1) clears PASS at every corner. tests/faults/cf_unit_for_ci.patch types one letter of the capacitor map in the layout script wrong, so one C_I unit of the drawn amplifier becomes a third C_F unit, and the model's fitted C_I/C_F (row model_cap_gain) falls to 3.79 at every corner. tests/faults/expected_answer_inverted.patch inverts the sequencer's expected answer of one tester-mode comparison, and the logic bench fails. In the leaves' own configurations, each a slip in a copy of a drawing script that LVS catches: tests/faults/cascode_sink_swap.patch puts the N-side NMOS cascodes' sources of harcap_amp on SINKP, tests/faults/cf_gate_source_swap.patch puts the source of harcap_switch's N-side C_F gate on OUTP, tests/faults/inject_gate_on_vth.patch puts the source of harcap_inject's N-side C_T2 NMOS gate on VTH, and tests/faults/comp_latch_nets_swapped.patch draws the N half of harcap_comp's latch with the P half's nets.

The project's own rows are judged in the same run as the specification's.

| Row | Range | Limit | Worst | Where | Run and view |
|---|---|---|---|---|---|
| VX - VB at the fall of RST, 3 sigma | 0 | within 3 mV | 0.054 mV | tt | cm_mc, extracted |
| Settled VX - VB after release, 3 sigma | 0 | within 6 mV | 4.64 mV | tt | cm_mc, extracted |
| VB drift from the opening of the VX gate to 20 us | 0 | within 3 mV | 0.17 mV | ss_hot | wake, whole circuit |
| VB as the VX gate opens, against its final value | 0 | within 1 mV | 0.17 mV | ss_hot | wake, whole circuit |
| VX as the VX gate opens, against the final VB | 0 | within 3 mV | 0.29 mV | ss_hot | wake, whole circuit |
| Output common mode against VREFCM at the end of the window | 0 | within 10 mV | -0.88 mV | ss_hot | wake, whole circuit |
| Output common mode settled by 0.5 us after EN's rise | 0 | at most 0.5 us | 0.34 us | ss_hot | wake, whole circuit |
| | 1 | at most 0.5 us | 0.33 us | ss_hot | wake, whole circuit |
| The same with EN rising just after a clock edge | 0 | at most 0.5 us | 0.36 us | ss_hot | wake, whole circuit |
| Output common mode settled after wake-up, 1.0 V step at 2 us | 0 | at most 2 us | 0.33 us | ss_hot | wake, whole circuit |
| | 1 | at most 2 us | 0.33 us | ss_hot | wake, whole circuit |
| Open-gate current into a summing node or VX | 0 | at most 0.05 nA | 0.0115 nA | ff_hot | switch_leak, extracted |
| | 1 | at most 0.05 nA | 0.0115 nA | ff_hot | switch_leak, extracted |
| Open-gate current into an output | | at most 1 nA | 0.88 nA | ff_hot | switch_leak, extracted |
| Closed parking switch | | at most 20 kOhm | 6.44 kOhm | ss_cold | switch_leak, extracted |
| Idle bank plate from VREFCM through the wake and the step | 0 | at most 100 mV | 78.7 mV | ss_cold | wake, whole circuit |
| Supply current asleep, analog blocks and the bias source's output branch | | at most 0.25 uA | 0.066 uA | ff_hot | sleep, whole circuit |
| Sequencer's supply current asleep, flow's power report | | at most 2.0 uA | 1.80 uA | ff_100C_1v95 | flow, routed sequencer |
| Sequencer's supply current asleep, routed netlist on extracted cells | | at most 2.0 uA | 1.98 uA | ff_hot | sleep_logic, routed sequencer |
| Output common mode settled after the mode changes, from the last rising EN | 1 to 0 | at most 2 us | 0.35 us | ss_cold | modes, whole circuit |
| | 0 to 1 | at most 2 us | 0.35 us | ss_cold | modes, whole circuit |
| Gain of a step after the second wake-up | 1 to 0 | 4.90 to 5.05 | 4.962 | ff_hot | modes, whole circuit |
| | 0 to 1 | 2.45 to 2.525 | 2.489 | ss_cold | modes, whole circuit |
| Tester mode with THCL and THCH 60 mV up clears PASS | 0 | PASS = 0 | 0 | all | selftest, whole circuit |
| Tester mode with VREFCM 35 mV down and up keeps PASS | 0 | PASS = 1 | 1 | ss_cold, ss_hot | selftest, whole circuit |
| Tester mode with VTH - VTL at 0.95 and 1.07 V, test outputs just outside 0.95 to 1.05 V, clears PASS | 0 | PASS = 0 | 0 | all | selftest, whole circuit |
| | 1 | PASS = 0 | 0 | all | selftest, whole circuit |
| Tester mode with VTH - VTL at 0.97 and 1.05 V, test outputs just inside, keeps PASS | 0 | PASS = 1 | 1 | all | selftest, whole circuit |
| | 1 | PASS = 1 | 1 | all | selftest, whole circuit |
| Test output after the injection | 0 | 0.98 to 1.02 V | 0.990 V | ss_hot | selftest, whole circuit |
| | 1 | 0.98 to 1.02 V | 0.994 V | ss_hot | selftest, whole circuit |
| Test output after the first step, C_T alone | 1 | 0.49 to 0.51 V | 0.503 V | ss_hot | selftest, whole circuit |
| C_I/C_F of the fitted model | 0 | 4.90 to 5.05 | 4.993 | ss_cold | model, model against extracted |
| C_I/(C_F + C_B) of the fitted model | 1 | 2.45 to 2.525 | 2.497 | ss_cold | model, model against extracted |

The idle bank plate and the open-gate current into an output have the least margin of the project's rows. At ss_cold, as BOOST falls inside the reset, VB, which sat at its final value until then, jumps about 155 mV and decays over about 100 ns, and the outputs, which the reset gates hold only weakly at 1.62 V and -40 C, rise about 140 mV with it. The parked bank plates follow the outputs through their 6.4 kOhm switches (a copy of the wake deck at ss_cold that saves the plates). The kick comes with the edge that turns the boost PMOS off and opens the VB-VBN tie; which of the two carries it was not traced. It has settled four cycles later, when the VX gate opens (VB within 0.04 mV of its final value there). The output leakage at 125 C rose from 0.113 nA with the schematic gates to 0.88 nA with the extracted ones, which also carry the output gates' half-size dummies of the faster wake; the split between the two causes was not measured.

The sleep budget of 2.25 uA is split between the analog blocks with the bench's bias source (sleep bench, at most 0.25 uA) and the sequencer (at most 2.0 uA). The sequencer's clock is gated while it sleeps, and only EN's first synchroniser stage and the clock gate see the running clock. Its share is taken twice: from the flow's power report at the cell library's fast hot and typical Liberty, and from the routed netlist simulated on the cell library's extracted layouts at every corner (sleep_logic bench), which reaches 125 C.

The benches were also run at the crossings of the specification's ranges (fast and hot at 1.62 V, slow and cold at 1.98 V, the passives against the transistors, and the skewed processes), and cm_mc and comp_os over mismatch at ss_cold and ff_hot, with the range-1 rows, the 1.0 V step and the late EN among them, every analog leaf extracted (`make crossings`, outside CI). Every row is met there but one: VX - VB at the end of the reset spans -0.57 to 3.07 mV over mismatch at ss_cold against 3 mV, a row that the sign-off judges at tt (0.054 mV). At ss_cold, from a start with VB partly charged, the boost lifts VBN far above its final value, and VB is still 3 mV high when the VX gate opens. doc/corners.md gives the figures and the analysis.

![Output common mode and differential output of the wake bench at tt](doc/wake_tt.png)

The plot is drawn by scripts/plot_wake.py from the waveforms of `signoff sim signoff/harcap.toml wake --corner tt` (extracted leaves).

## Layout

Every analog leaf is drawn by a short Magic script that places the PDK's device generators: layout/harcap_core.tcl draws harcap_amp and harcap_replica, and layout/harcap_switch.tcl, layout/harcap_inject.tcl and layout/harcap_comp.tcl draw the other three. The scripts share the procedures of layout/harcap_draw.tcl, which place a row of devices in its own tap ring, run each terminal up or down to a horizontal track, and join the tracks of a net in a vertical spine at the right of the cell, where its port is labelled. An NMOS row whose body is not VSS sits in an isolated p-well inside a deep n-well of its own, with its tap ring on the well's net and its n-well ring on VDD.

| Leaf | Size (um) | Area (um2) | Schematic | GDS by script | Extracted netlist | LEF |
|---|---|---|---|---|---|---|
| harcap_amp | 177.7 x 274.9 | 48,855 | ip/harcap_amp.spice | build/layout/harcap_amp.gds, from layout/harcap_core.tcl | build/extracted/harcap_amp.spice | build/layout/harcap_amp.lef |
| harcap_replica | 74.6 x 171.9 | 12,820 | ip/harcap_replica.spice | build/layout/harcap_replica.gds, from layout/harcap_core.tcl | build/extracted/harcap_replica.spice | build/layout/harcap_replica.lef |
| harcap_switch | 68.9 x 247.3 | 17,043 | ip/harcap_switch.spice | build/layout/harcap_switch.gds, from layout/harcap_switch.tcl | build/extracted/harcap_switch.spice | build/layout/harcap_switch.lef |
| harcap_inject | 39.7 x 51.7 | 2,054 | ip/harcap_inject.spice | build/layout/harcap_inject.gds, from layout/harcap_inject.tcl | build/extracted/harcap_inject.spice | build/layout/harcap_inject.lef |
| harcap_comp | 137.5 x 415.7 | 57,161 | ip/harcap_comp.spice | build/layout/harcap_comp.gds, from layout/harcap_comp.tcl | build/extracted/harcap_comp.spice | build/layout/harcap_comp.lef |

The GDS, the extracted netlists and the LEF abstracts are written by `make layout` and `make extract` into build/ and are not committed. Every leaf passes DRC (the PDK's KLayout deck and Magic's full rules), LVS against its schematic and the lef check of its own configuration, and every bench simulates all five extracted (capacitance only).

In harcap_amp the input pair is drawn in common centroid over two rows and the PMOS sources over two rows in mirrored order, each row with dummies at both ends. The 42 capacitor units of the amplifier (C_I, C_F, the bank C_B, the test capacitors C_T and C_T2, the sense capacitors and 2C_CM) form one 6 by 7 array that is point-symmetric about its centre, ringed by 30 dummy units. The bank sits in the middle column, so its top-plate tracks run short and clear of the outputs' units. The summing nodes, VX and the bank plates are on the top plates on metal5, and the bottom plates are wired on metal2, C_T and C_T2 like C_F, so C_T/C_F and C_I/C_F keep their ratios on the extracted core.

harcap_switch holds five isolated wells (the VX gate with its half-size dummy and the VX tie on VB, the input gates, the output and C_F gates with their dummies, the bank and parking switches on VREFCM, and the bias input gate on IBIAS_REP), each with its tie and well switch beside its gates, and the P and N copies of every gate mirrored about the row's middle device. The summing nodes take the tracks farthest from the outputs', which keeps their coupling to 0.7 to 0.9 fF beside C_F. harcap_inject draws its N side as the mirror image of the P side about the spines. harcap_comp draws the StrongARM input pair, the gate-charge compensation and the latch in common centroid with end dummies, each matched row as a P half beside its mirrored N twin, the input capacitors as two MIM units in a ring of dummies, and each of its seven isolated wells in its own deep n-well.

![harcap_amp](doc/layout_harcap_amp.png) ![harcap_replica](doc/layout_harcap_replica.png) ![harcap_switch](doc/layout_harcap_switch.png) ![harcap_inject](doc/layout_harcap_inject.png) ![harcap_comp](doc/layout_harcap_comp.png)

The pictures (harcap_amp, harcap_replica, harcap_switch, harcap_inject and harcap_comp, each at the same height) are drawn by scripts/draw_layout.py (run with `$PYTHON_EXE`, which has the klayout module) from the GDS files that `make layout` writes.

## Set-up and use

harcap needs ngspice 45 with XSPICE and its Icarus Verilog co-simulation, Icarus Verilog, OpenVAF, Magic, Netgen, KLayout, Yosys with its slang front end, OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME` (with its sky130hd platform), the SKY130 PDK under `PDK_ROOT` (sky130A, /opt/pdk by default), Python 3, and `signoff`, the project's sign-off command. The Python packages that the scripts and tests import are listed in requirements.txt, and `make sim` and `make test` install them once through the stamp file build/python.stamp. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.

The two commands that do all the set-up are:

```
make sim CORNER=tt      # builds the sequencer, draws the analog leaves and runs the gain-of-5 wake bench at typical
make test               # the project's own tests, then signoff run on every configuration
```

Both work as written in a fresh clone, from a shell with no TMPDIR. Every target builds what it reads (the sequencer for d_cosim, the drawn leaves, the compiled model, the Python packages), and the Makefile keeps CORNER, TEMP and RANGE out of the tools' environment, because iverilog would take TEMP as its temporary folder. `.ci/run` installs the system packages it uses (make, patch), checks that the PDK and the tools are there, then runs `make sim CORNER=tt`, `make sim CORNER=ss TEMP=-40` and `make test`, all in an environment with no TMPDIR.

| Target | What it does |
|---|---|
| `make sim CORNER=ss TEMP=-40` | wake bench on transistors at a corner (tt; ss with TEMP -40 or 125; ff) |
| `make sim RANGE=1` | the range-1 wake bench (wake_range1), gain 2.5, with its rows; RANGE=1 also works with `mc`, `selftest` and `model` (which runs model_range1) |
| `make mc` | common-mode error over 30 mismatch samples (cm_mc bench) |
| `make crossings JOBS=4` | shortest benches at the corner crossings and the mismatch rows at ss_cold and ff_hot, outside CI; writes doc/corners.md (42 minutes with JOBS=4, beside a sign-off run) |
| `make test` | pytest, then `signoff run` on every configuration in signoff/, then the pending list |
| `make layout` | draws the five analog leaves with Magic (layout/harcap_core.tcl and one script a leaf) into build/layout/, with a LEF abstract of each |
| `make extract` | draws every leaf, then `signoff extract` on the five analog configurations, which matches each leaf against its schematic and writes build/extracted/ |
| `make selftest CORNER=tt` | tester mode on the whole circuit (selftest bench and its project rows) at a corner |
| `make model CORNER=tt` | compiles the Verilog-A model with OpenVAF and runs the model bench at a corner |
| `make logic` | the sequencer's self-checking bench and reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd, with its timing and sleep power |
| `make plots JOBS=4` | runs the benches at tt and draws the datasheet's plots into doc/ |
| `make seq-spice` | runs the flow and types out the routed sequencer as SPICE (tb/harcap_seq_cells.spice) with its list of cell types (tb/harcap_seq_cells.toml), both committed |
| `make thd` | one transistor-level period of the 1.6 Vpp, 50 kHz sine at tt and ss_hot beside the model's, written to model/thd.md |

Each bench is a plain ngspice deck in tb/. `signoff sim signoff/harcap.toml BENCH --corner tt` runs one bench at one corner and leaves its deck, log and waveforms under build/signoff/.

| Bench | Circuit | Figures |
|---|---|---|
| ota_ac | OTA with its bias and loads, DC loop closed for bias only | a0_db |
| dm_loop | gain-of-5 loop broken at the OTA input, 2 pF per side, C_T, the comparator and the released gates | pm_deg |
| cm_loop | common-mode loop broken at the sink gates, same loads | pm_deg |
| wake, wake_range1 | whole circuit with the sequencer in d_cosim, EN from sleep with VB and VX drained to 0 V (at 0 ns, or `ten`), a differential output step at 2 us (0.5 V, or `vstep`; the input step doubles in range 1) | t_cm_us (from EN's rise), t_settle_us, gain, idd_ua, vb_drift_mv, vb_release_mv, vx_release_mv, cm_ref_mv, bank_plate_mv, sum_kick_mv |
| cm_mc | amplifier, replica, gates and injector through a reset driven by the gates' own drivers | cm_err_mv, vx_err_mv, vx_settled_mv |
| comp_os | comparator with its input network, binary search of the switching point | offset_mv |
| switch_leak | reset gates, bias input gate and injector, opened at full output swing | leak_hold_na, leak_out_na, ibias_drop_mv |
| modes | whole circuit with the sequencer in d_cosim, EN dropped at 0.21 us within the reset and raised at 0.41 us, asleep from 2.51 to 3.51 us while RANGE changes to `range`, 0.5 V differential output steps at 2 us and 5 us | t_cm_us, gain of the second window |
| sleep | whole circuit with the sequencer in d_cosim, EN held low | idd_sleep_ua |
| selftest | whole circuit with the sequencer in d_cosim, TM high, run to DONE (two injection steps in range 1) | pass, done, vod_v, vcm_v, vod1_v and its answer in range 1, the four answers, plate errors |
| noise | released amplifier with its loads, `.noise`, plus the reset's kT/C estimate | output density at 1 and 100 kHz, integrated noise, input-referred total |
| supply | released amplifier with harcap's ground apart from the bench's, AC ripple on VDD and on that ground | common-mode gain from each, differential and common-mode rejection against the signal gain |
| logic | command bench: Icarus bench around a behavioural model of the analog side, and reset test | failures, unknown_outputs |
| flow | command bench: stock OpenROAD flow, timing at four libraries, power asleep, and a check that tb/harcap_seq_cells.spice comes from this routing | violations, setup_slack_ns, hold_slack_ns, sleep_ua |
| sleep_logic | the routed sequencer on its cells' extracted layouts, EN low, clock running | idd_ua |
| model, model_range1 | command bench: AC, ramp and step runs of the amplifier fit the Verilog-A model (the bank and its switch in range 1), then model and transistors step side by side | settle_err_pct, thd_dbc, cap_gain, the fitted parameters |

Every bench but comp_os takes its supply, bias source and references from tb/references.inc. The bias current comes from a PMOS mirror whose reference branch takes the bench's 10 uA from a supply of its own, so the VDD current of a bench counts harcap and the mirror's output branch. ota_ac, dm_loop and cm_loop share the sensor, loads and reset paths of tb/ac_fixture.inc, and dm_loop and cm_loop the released blocks of tb/released_blocks.inc. comp_os keeps its own 200 Ohm sources and has no bias source. tb/references.inc also sets `range` (0), which `--at range=1` on any bench changes to the second range. The wake and model benches have range-1 twins, wake_range1 (tb/wake_range1.sp, which includes the body of the wake bench, tb/wake.inc) and model_range1, which carry the range-1 rows of those benches, so that `--at range=1` never holds a range-1 run to a gain-of-5 row.

## Documents

- doc/datasheet.md is the user guide: operation, pins, operating conditions, the results at every corner, currents, noise and plots.
- doc/design_review.rst gives the review of the architecture, with the failing cases and the rows that cover them.
- doc/failures.md records each design failure met, with its cause and fix.
- doc/corners.md holds the benches' figures at the corner crossings and the mismatch rows away from typical, generated by `make crossings`.
