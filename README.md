# pigeon-chirp

pigeon-chirp is an impulse-radio UWB pulse generator IP on IHP SG13G2 (sg13_lv devices, 1.2 V) for ranging tags. Every rising edge on TRIG gives one sub-nanosecond burst into 50 ohm, centred in the 3.1 to 10.6 GHz band and kept under the FCC indoor level. It is a gated ring oscillator carried from the 0.18 um generator of "Ultra Low-Power Low-Complexity Tunable 3–10 GHz IR-UWB Pulse Generator" (L. Nagy et al., sections 3 and 4).

A trigger input stage squares TRIG, and the glitch generator turns each rising edge into an enabling pulse TOSC whose width the bank bits D2 D1 set. While TOSC is high the three-stage ring runs from one fixed starting state, at a speed that VCTRL tunes. Its stages are skewed, so OSC's high phase, made of the three fast edges, lasts about a third of the period and its low phases about two thirds. The enable block switches the buffer's first stage on one gate after OSC's first fall and off one gate after n1's rise that follows OSC's second fall, each inside a low phase of OSC, so stage one passes exactly one of OSC's high phases and the buffer output DRV makes one pulse per burst, with both edges timed by OSC's transitions. A selective third-order high-pass LC filter behind about 35 ohm of source termination shapes that pulse into the burst at OUT and holds its spectral peak near 6.3 GHz for pulses of 47 to 104 ps. Between bursts every stage is gated off and only leakage flows. An on-off-keying sequencer in SystemVerilog can send a byte as triggers.

```
                              D2 D1                 VCTRL
                                |                     |
 TRIG --> [ trigger_input ] --> [ glitch ] --TOSC--+--> [ ring ] --OSC--+--> [ buffer ] --DRV--> [ filter ] --> OUT
                                                   |       | n1         |         ^             Rs, C1, L, C2
                                                   +---> [ enable ] <---+         |
                                                             +-------- EN --------+
                                                   |<------------- core, drawn ------------>|
 VDD, VSS --- [ decap ]
 clk, data ---> [ ook_sequencer ] ---> TRIG   (optional front end)
```

## Results

The figures below come from one run of `bash .ci/run` on a clean clone of this tree (CI run of commit 15d6eba), which runs `signoff run` on each configuration in signoff/. Each column is a corner with its own trim row. Every transistor row is simulated on the whole circuit with the core taken from its drawn and extracted layout (capacitance only) and the other blocks as schematics with estimated wire loads, except the buffer stability row, whose bench holds the buffer schematic alone. signoff's values table labels these figures 'schematic', but the netlists of the runs hold the extracted core. The model rows come from the pulse model, whose parameters are block runs on the extracted core at the same corner. The datasheet (doc/datasheet.rst) gives every row with its limit.

| Row | typ_1p20V_27C | slow_1p08V_85C | slow_1p08V_m40C | fast_1p32V_m40C |
|---|---|---|---|---|
| Spectral peak (GHz) | 6.33 | 5.82 | 5.78 | 6.79 |
| -10 dB bandwidth (GHz) | 6.01 | 4.60 | 4.39 | 9.48 |
| Peak-to-peak into 50 ohm (mV) | 328 | 206 | 215 | 452 |
| Burst duration (ns) | 0.407 | 0.448 | 0.452 | 0.295 |
| Peak-to-peak with VCTRL at VDD/2 and VDD, codes 0 and 3 (mV) | 325 to 341 | 179 to 186 | 186 to 189 | 449 to 453 |
| Spectral peak over the same points (GHz) | 6.32 to 6.38 | 5.49 to 5.57 | 5.38 to 5.43 | 6.78 to 6.81 |
| Average power at 100 MHz (mW) | 1.02 |  |  |  |
| Idle current at 85 C (uA) |  |  |  | 1.82 |
| First pulse after 2 us idle, amplitude error (%) | 0.027 | 0.015 | 0.027 | 0.05 |
| First pulse after 2 us idle, crossing error (ps) | 0.158 | 0.106 | 0.119 | 0.181 |
| Smallest rise of TOSC width over the codes (ps) | 187 | 304 | 285 | 124 |
| Buffer stage-one phase margin (deg) | 107 | 108 | 111 | 117 |
| Bit errors of the byte 10110010 at 100 MHz | 0 | 0 | 0 | 0 |
| PSD of a PRBS-15 train at 100 MHz, 3.1 to 10.6 GHz (dBm/MHz, model) | -44.2 | -46.4 | -46.1 | -44.5 |
| Model peak-to-peak against the circuit's (%, model) | 0.44 | 0.43 | 0.47 | 0.26 |
| PSD, 0.96 to 1.61 GHz, bond wire on OUT (dBm/MHz, model, stretch row) | -94.6 | -91.6 | -91.2 | -99.4 |

Every row of the specification is met at every corner, and so are the range rows, which hold the function's limits with VCTRL at half and all of VDD and codes 0 and 3 (their burst durations are 0.29 to 0.48 ns and their line PSD -44.3 dBm/MHz or lower). The sequencer's testbench and reset test report no failed check and no unknown output, on the RTL and on the routed netlist, and the stock OpenROAD flow routes it with no routing or antenna violation and leaves 0.2478 ns of slack at the slow corner and 0.0755 ns at the fast one, both hold slack (same run). At 200 MHz with a clock of 45 to 55 % duty cycle, trig's shortest high and low times, 2.0148 ns and 2.1508 ns at the slow corner (flow bench run on commit 1e55c98), clear TRIG's minimum times of 1.0 ns and 2.0 ns. Over eight mismatch samples at typical, the spectral peak lies between 6.32 and 6.35 GHz, the -10 dB bandwidth between 5.90 and 6.13 GHz and the peak-to-peak output between 323 and 330 mV. The core alone (signoff/core.toml, same run) is DRC clean and matches its schematic, and its spectral peak reads 6.33, 5.81, 5.77 and 6.78 GHz, with EN's set and clear margins of 37 ps or more at typ_1p20V_27C, slow_1p08V_85C, slow_1p08V_m40C and fast_1p32V_m40C.

The trim rows are in benches/trim.spice, written from the searches under results/trim/ by model/trim_table.py. Every search was run on the drawn core. The typical corner meets every trim rule. At the slow corners the ring runs unstarved at VCTRL 0 V and still peaks under the trim window of 5.9 to 6.6 GHz, and at both fast corners no VCTRL brings the peak under 6.6 GHz, so those rows are the best rejected points, each inside the specification's own limits. Every point of every search, VCTRL from 0 V to VDD in 50 mV steps with every code, gives one DRV pulse, except one point at slow_1p08V_m40C (VCTRL exactly 0.250 V) where ngspice found no operating point (results/trim and results/crossings/trim).

| Corner | VCTRL (V) | Code | TOSC width (ps) | Peak in the search (GHz) | Trim rules |
|---|---|---|---|---|---|
| typ_1p20V_27C | 0.85 | 1 | 719 | 6.33 | met |
| slow_1p08V_85C | 0.00 | 0 | 927 | 5.82 | missed, peak under 5.9 GHz |
| slow_1p08V_m40C | 0.00 | 0 | 952 | 5.78 | missed, peak under 5.9 GHz |
| fast_1p32V_m40C | 0.90 | 1 | 455 | 6.79 | missed, peak over 6.6 GHz and DRV 47 ps |
| fast_1p08V_85C (crossing, outside CI) | 0.85 | 1 | 684 | 6.64 | missed, peak over 6.6 GHz (search in results/crossings/trim/) |

The pulse bench prints OSC's high phase and the shorter of its first two low phases, and EN's set and clear margins, the distance of each edge from the nearer end of the low phase that holds it. At the trim rows they read 99 and 156 ps with margins of 60 and 57 ps at typ_1p20V_27C, 133 and 207 ps with 90 and 77 ps at slow_1p08V_85C, 140 and 209 ps with 87 and 77 ps at slow_1p08V_m40C and 64 and 104 ps with 40 and 37 ps at fast_1p32V_m40C, against the 30 ps that the trim asks, and 55 ps or more over the eight mismatch samples (CI run of commit 15d6eba). DRV is 47 to 104 ps wide at its half swing over the four rows, with 10 to 90 % edges of 44 ps or less.

## Use

| Command | What it does |
|---|---|
| `make pulse` | Installs the Python packages into the python3 on PATH, for which a virtual environment is advised, draws the core, runs the pulse bench at the typical corner on the extracted core, prints its figures and writes build/pulse.png (TRIG, TOSC, OSC, n1, n2, EN, s1, DRV, the burst and its spectrum) |
| `make test` | Installs the Python packages, runs the unit tests, builds the sequencer for d_cosim, draws the core, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. CI runs it from .ci/run, which makes a new virtual environment in build/venv and puts it first on PATH, because the benches call python3 from PATH |
| `make layout` | Draws the core into build/layout/core.gds with layout/core.py |
| `make layout-png` | Remakes doc/core_layout.png from the drawn core with layout/plot_core.py |
| `make trim CORNER=name` | Runs the trim search at one corner outside CI, records it under results/trim/ and rewrites benches/trim.spice |
| `make crossings` | Runs each block's shortest bench at the crossings of the specification's ranges outside CI, and the pulse bench at each process corner's own trim row at 1.08 and 1.32 V and -40 and 85 C, and records them under results/crossings/ |
| `results/trigger/run.sh` | Runs the trigger bench at the four corners with code 3 outside CI and records it in results/trigger/results.txt |
| `make datasheet RUN_LABEL="..."` | Remakes the datasheet's characteristics tables (doc/characteristics.rst) and plots (doc/*.png) from the signoff runs under build/signoff/ (or RUN_DIR) that `make test` left, naming that run |
| `bash tb/run.sh` | Runs the sequencer's self-checking testbench and its reset test in Icarus |
| `bash flow/run.sh` | Takes the sequencer through the stock OpenROAD flow of ihp-sg13g2, times it at the slow and fast corners, prints its slack, antenna violations and trig's shortest high and low times, and runs the testbench and reset test on the routed netlist |

## Ports

| Port | Direction | Description |
|---|---|---|
| trig | input | Trigger, one burst for each rising edge, up to 200 MHz. TRIG must stay high for at least 1.0 ns and low for at least 2.0 ns, and its edges may take up to 2 ns |
| d1, d2 | input | Bank code (D2 is the MSB), sets the TOSC width |
| vctrl | input | Ring tuning voltage, 0 V (fastest) to VDD |
| out | output | Burst into 50 ohm, AC coupled |
| vdd, vss | supply | 1.08 to 1.32 V |

TOSC falls as soon as TRIG does, so a TRIG high time shorter than the code's TOSC ends the ring early, once the burst is made. At TRIG's minimum high time, with code 3, TOSC still outlasts EN's clear by 208 ps or more at the four corners, over three stage delays. The trigger bench, which no row reads and CI does not run, was run at every corner with code 3 (results/trigger/results.txt, trigger bench by results/trigger/run.sh on commit e861f63). Two bursts at TRIG's minimum high and low times, 3.0 ns apart, stay within 0.012 GHz and 0.3 % of the reference burst at the four corners. With edges of 2 ns the burst moves by 0.008 GHz or less.

The sequencer ook_sequencer has the ports clk, rst_n (low-active, asserted at once and released on clk), load, data[7:0], trig and busy. load passes a synchroniser, and a rising edge of load while busy is low takes the byte once, however long load stays high. The byte goes out MSB first, one bit per clk period, as one trig pulse for each 1, starting two to three clk periods after load rises. data must be held from load's rising edge until busy rises.

## Layout

layout/core.py draws the core (ring, enable and buffer) with klayout.db and the kit's PCells. Stages one and three are one cell placed twice and stage two a second cell of the same outline, in a row, with the loop tracks of OSC, n1 and n2 drawn over one length, and the two Rosc resistors stand alike side by side. The enable and the buffer sit at the ring's OSC end. The core is 59.6 um by 37.7 um (2246 um2 in the CI run of commit 15d6eba), inside the 60 um by 40 um target. Its extraction (capacitance only) carries 502 fF of wiring in the same run, of which 62 to 79 fF sit on each of OSC, n1 and n2. Every row of signoff/pigeon_chirp.toml simulates the extracted core inside the whole circuit, and signoff/core.toml judges DRC, LVS and the core alone.

![core layout](doc/core_layout.png)

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 PDK under PDK_ROOT | Every bench |
| KLayout's Python module (klayout, requirements.txt) with the kit's PCell library, which needs psutil (requirements.txt) | Drawing the core |
| Icarus Verilog 13 | The sequencer, run inside ngspice through d_cosim, and its testbenches |
| OpenROAD-flow-scripts under FLOW_HOME, with Yosys, OpenROAD and KLayout | The sequencer from RTL to GDS on the ihp-sg13g2 platform, and its timing at the slow and fast Liberty corners |
| Python 3.11 with numpy, matplotlib and pytest (requirements.txt) | Measures, trim search, plots, unit tests |
| signoff | The project's sign-off. It runs the benches over corners and mismatch, judges the drawn core's DRC, LVS and extraction, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending |

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | One block a file, hand-written SPICE |
| benches/ | ngspice decks, the bench harness and the trim table |
| rtl/ | The sequencer |
| tb/ | The sequencer's testbench and reset test |
| flow/ | The sequencer's flow configuration, constraints and run script |
| layout/ | The core's drawing script and its plot |
| model/ | Pulse model, pulse, crossing and trigger measures, trim search, datasheet tables and plots |
| tests/ | Unit tests of the measures and the trim search, and the planted faults (faults/) |
| signoff/ | Configurations, the locked limits copies and the pending list |
| doc/ | Datasheet, design review, design failures and plots |
| results/ | Recorded trim searches, crossing runs and trigger bench runs |
