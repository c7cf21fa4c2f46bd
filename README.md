# harcap

harcap is a fully differential capacitive-gain front end for differential MEMS pressure and acceleration sensors on SKY130. It amplifies the sensor's differential voltage by C_I/C_F = 5 (C_I = 3 pF, C_F = 0.6 pF) with a folded-cascode OTA whose output common mode is held by continuous-time capacitive common-mode feedback. Two sense capacitors couple the outputs onto the gate node of the folded branches' NMOS sinks (VX), a 2C_CM capacitor ties that node to VB, and a replica bias makes VB, so the feedback draws no current and loads the outputs only with capacitance. The sensor is duty-cycled, so harcap sleeps between samples and resets VX, the outputs, the summing nodes and the input pins on every wake-up before a sample is taken. A test-charge injector, a StrongARM comparator and a SystemVerilog sequencer with a tester mode complete the IP.

## Block diagram

```
             EN CLK TM RSTN                               READY DONE PASS
              |  |  |   |                                    ^    ^    ^
        +-----v--v--v---v------------------------------------+----+----+
        | harcap_seq (rtl/harcap_seq.sv)                                |
        +--+----------+-------------+------------------------^----------+
           | PD, RST, | INJ         | CTRK, CSEL[1:0], CFIRE | CQ
           | RSTX     |             |                        |
        +--v-------+  +--v-------------+            +--------+--------+
        | replica  |  | inject         |  OUTP,OUTN>| comp            |<- THDxP/N, THCx
VREFCM->| VB, bias |  | C_T on SUMP/N  |            | StrongARM, caps |
        | IBIAS_REP|  |                |            |                 |
        +--+-------+  +--+-------------+            +-----------------+
           |             |
        +--v-------------v---------------------------------------+
INP  -->| amp: C_I, C_F, folded-cascode OTA, C to VX, 2C_CM to VB |--> OUTP
INN  -->|                                                         |--> OUTN
        +--^------------------------------------------------------+
           |
        +--+------------------------------------------------------+
        | switch: reset, power-down and IBIAS gates, drivers      |<- VREFCM, VCMI, IBIAS
        +---------------------------------------------------------+
```

| Block | File | Contents |
|---|---|---|
| Amplifier | ip/harcap_amp.spice | NMOS-input folded-cascode OTA, C_I, C_F, sense capacitors C to VX, 2C_CM to VB, as equal 0.3 pF MIM units |
| Replica bias | ip/harcap_replica.spice | Bias lines from IBIAS_REP, half-scale replica of one OTA half with its input at VREFCM, making VB |
| Reset and power-down gates | ip/harcap_switch.spice | VX-VB gate with a half-size dummy, output, C_F and input gates in switched isolated p-wells, bias-line pulls, IBIAS input gate (IBIAS to IBIAS_REP, open while PD is high), drivers |
| Test-charge injector | ip/harcap_inject.spice | C_T = 0.3 pF on each summing node, bottom plates moved between VTL and VTH |
| Comparator | ip/harcap_comp.spice | Switched-capacitor input network, StrongARM latch, SR latch output CQ |
| Sequencer | rtl/harcap_seq.sv | Wake-up, reset and release, READY; tester-mode outputs held inactive in this release |
| Top level | ip/harcap.spice | The analog top level that the whole-circuit benches include |

The amplifier and replica netlists are typed out by ip/type_amp.py from its size table, and a test checks that the committed files match it.

## Results

Every figure below comes from the schematic (transistor-level netlists with junction areas and estimated wire loads), from the spec check of `signoff run signoff/harcap.toml` in `make test`, over the four corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). Mismatch rows use 30 fixed-seed samples at tt. Nothing has been drawn or extracted yet.

| Row | Limit | Worst | Where | Run and view |
|---|---|---|---|---|
| Open-loop DC gain | at least 60 dB | 70.7 dB | ss_hot | ota_ac, schematic |
| Differential loop phase margin | at least 60 deg | 85.1 deg | ss_cold | dm_loop, schematic |
| Common-mode loop phase margin | at least 45 deg | 87.8 deg | ff_hot | cm_loop, schematic |
| 0.5 V step settles to 0.1% | at most 1 us | 0.20 us | ff_hot | wake, schematic |
| Output common mode settled after wake-up | at most 2 us (1 us stretch) | 0.83 us | ff_hot | wake, schematic |
| Output common-mode error over mismatch, 3 sigma | at most 20 mV | 9.7 mV | tt | cm_mc, schematic |
| Active supply current | at most 400 uA | 225 uA | tt | wake, schematic |
| Closed-loop gain at typical | 4.95 to 5.02 | 4.989 | tt | wake, schematic |
| Closed-loop gain | 4.90 to 5.05 | 4.988 to 4.989 | all | wake, schematic |
| Comparator offset sigma | at most 5 mV | 2.23 mV | tt | comp_os, schematic |
| Tester mode raises PASS | PASS = 1 | not built yet | | |
| Model settling against transistors | within 15% | not built yet | | |
| THD, 1.6 Vpp at 50 kHz (stretch) | at most -60 dBc | not built yet | | |
| Sequencer bench, reset test and flow | 0 failures, 0 unknowns, routed, slack 0 ns or more | not built yet | | |

The project's own rows are judged in the same run.

| Row | Limit | Worst | Where | Run and view |
|---|---|---|---|---|
| VX - VB at the fall of RST, 3 sigma | within 3 mV | 0.020 mV | tt | cm_mc, schematic |
| Settled VX - VB after release, 3 sigma | within 6 mV | 4.70 mV | tt | cm_mc, schematic |
| VB drift from the opening of the VX gate to 20 us | within 3 mV | 0.0061 mV | ss_cold | wake, schematic |
| Open-gate current into a summing node or VX | at most 0.05 nA | 0.0095 nA | ff_hot | switch_leak, schematic |
| Open-gate current into an output | at most 1 nA | 0.113 nA | ss_hot | switch_leak, schematic |
| Supply current asleep, the bias source's output branch included | at most 2.25 uA (1% of the 225 uA active current) | 6.02 uA, missed and pending | ff_hot | sleep, schematic |
| Output common mode settled after the mode changes, from the last rising EN | at most 2 us | 0.82 us | ff_hot | modes, schematic |
| Gain of a step after the second wake-up | 4.90 to 5.05 | 4.988 to 4.989 | all | modes, schematic |

The mismatch figures moved (cm_error from 10.8 to 9.7 mV) with the PMOS mirror as the benches' bias source. Its two devices take mismatch draws too, so the 30 samples are not the earlier ones.

The supply current asleep misses at ff_hot alone (0.017 uA at ss_cold, 0.027 uA at tt, 0.17 uA at ss_hot). At 125 C and the fast corner a 0.15 um PMOS leaks about 150 nA per um of width when off, and the comparator's logic, built from such devices, draws about 6 uA. The rest of harcap draws 0.19 uA, because the gates' drivers use 0.25 um PMOS, and the bias source's 10 uA no longer flows while harcap sleeps, because the IBIAS input gate opens with PD. The comparator's state is undefined at power-up, and the figure moves between 5.7 and 6.3 uA with the level at which CQ settles.

![Output common mode and differential output of the wake bench at tt](doc/wake_tt.png)

The plot is drawn by scripts/plot_wake.py from the waveforms of `signoff sim signoff/harcap.toml wake --corner tt`.

## Set-up and use

harcap needs ngspice 45 with XSPICE and its Icarus Verilog co-simulation, Icarus Verilog, the SKY130 PDK under `PDK_ROOT` (sky130A), Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.

The two commands that do all the set-up are:

```
make sim CORNER=tt      # builds the sequencer and runs the gain-of-5 wake bench at typical
make test               # the project's own tests, then signoff run on every configuration
```

`.ci/run` installs the Python packages and calls `make test`.

| Target | What it does |
|---|---|
| `make sim CORNER=ss TEMP=-40` | wake bench on transistors at a corner (tt; ss with TEMP -40 or 125; ff) |
| `make mc` | common-mode error over 30 mismatch samples (cm_mc bench) |
| `make crossings JOBS=2` | shortest benches at the corner crossings and the mismatch rows at ss_cold and ff_hot, outside CI; writes doc/corners.md (about 22 minutes with JOBS=2, 12 with JOBS=6) |
| `make test` | pytest, then `signoff run` on every configuration in signoff/, then the pending list |
| `make layout` | draws harcap_amp and harcap_replica with Magic (layout/harcap_core.tcl) into build/layout/ |
| `make extract` | extracts both and matches them against their schematics (build/extracted/) |
| `make selftest` | not built yet |
| `make model` | not built yet |

Each bench is a plain ngspice deck in tb/. `signoff sim signoff/harcap.toml BENCH --corner tt` runs one bench at one corner and leaves its deck, log and waveforms under build/signoff/.

| Bench | Circuit | Figures |
|---|---|---|
| ota_ac | OTA with its bias and loads, DC loop closed for bias only | a0_db |
| dm_loop | gain-of-5 loop broken at the OTA input, 2 pF per side, C_T, the comparator and the released gates | pm_deg |
| cm_loop | common-mode loop broken at the sink gates, same loads | pm_deg |
| wake | whole circuit with the sequencer in d_cosim, EN from sleep, 0.5 V differential output step at 2 us | t_cm_us, t_settle_us, gain, idd_ua, vb_drift_mv |
| cm_mc | amplifier, replica, gates and injector through a reset driven by the gates' own drivers | cm_err_mv, vx_err_mv, vx_settled_mv |
| comp_os | comparator with its input network, binary search of the switching point | offset_mv |
| switch_leak | reset gates, bias input gate and injector, opened at full output swing | leak_hold_na, leak_out_na, ibias_drop_mv |
| modes | whole circuit with the sequencer in d_cosim, EN dropped at 0.41 us within the reset and raised at 0.61 us, asleep from 2.51 to 3.51 us, 0.5 V differential output steps at 2 us and 5 us | t_cm_us, gain |
| sleep | whole circuit with the sequencer in d_cosim, EN held low | idd_sleep_ua |

Every bench but comp_os takes its supply, bias source and references from tb/references.inc. The bias current comes from a PMOS mirror whose reference branch takes the bench's 10 uA from a supply of its own, so the VDD current of a bench counts harcap and the mirror's output branch. ota_ac, dm_loop and cm_loop share the sensor, loads and reset paths of tb/ac_fixture.inc, and dm_loop and cm_loop the released blocks of tb/released_blocks.inc. comp_os keeps its own 200 Ohm sources and has no bias source.

## Documents

- doc/design_review.rst gives the review of the architecture, with the failing cases and the rows that cover them.
- doc/failures.md records each design failure met, with its cause and fix.
- doc/corners.md holds the benches' figures at the corner crossings and the mismatch rows away from typical, generated by `make crossings`.
