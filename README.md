# pigeon-chirp

pigeon-chirp is an impulse-radio UWB pulse generator IP on IHP SG13G2 (sg13_lv devices, 1.2 V) for ranging tags. Every rising edge on TRIG gives one sub-nanosecond burst into 50 ohm, centred in the 3.1 to 10.6 GHz band and kept under the FCC indoor level. It is a gated ring oscillator carried from the 0.18 um generator of "Ultra Low-Power Low-Complexity Tunable 3–10 GHz IR-UWB Pulse Generator" (L. Nagy et al., sections 3 and 4): a glitch generator makes an enabling pulse TOSC whose width the bank bits D2 D1 set, a switched three-stage ring runs while TOSC is high, a two-stage buffer squares its swing, and a third-order high-pass LC filter near 6.5 GHz shapes the burst. VCTRL tunes the ring. Between bursts every stage is gated off and only leakage flows. An on-off-keying sequencer in SystemVerilog can send a byte as triggers.

```
               D2 D1                  VCTRL
                 |                      |
 TRIG ----> [ glitch ] ---TOSC---> [  ring  ] ---OSC---> [ buffer ] ---DRV---> [ filter ] ---> OUT
                                   |<------------------ core ------------------>|   C1, L, C2
 VDD, VSS --- [ decap ]
 clk, data ---> [ ook_sequencer ] ---> TRIG   (optional front end)
```

## Results

The figures below come from one run of `signoff run signoff/pigeon_chirp.toml` as CI runs it, at the corner named in each column with that corner's trim row. They are transistor-level simulations of the schematic with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout.

| Row | Limit | typ_1p20V_27C | slow_1p08V_85C | slow_1p08V_m40C | fast_1p32V_m40C |
|---|---|---|---|---|---|
| Spectral peak (GHz) | 5.5 to 7.0 | 6.25 | 6.29 | 6.44 | 6.40 |
| -10 dB bandwidth (GHz) | 3.0 or more | 8.68 | 3.93 | 6.17 | 4.68 |
| Peak-to-peak into 50 ohm (mV) | 120 or more | 231 | 126 | 146 | 445 |
| Burst duration (ns) | 1.0 or less | 0.440 | 0.518 | 0.744 | 0.381 |
| Average power at 100 MHz (mW) | 1.2 or less | 0.336 | | | |
| Idle current (uA) | 30 or less | | | | 1.51 at 85 C |
| First pulse after 2 us idle, amplitude error (%) | 10 or less | 0.09 | 0.03 | 0.02 | 0.02 |
| First pulse after 2 us idle, crossing error (ps) | 15 or less | 0.10 | 0.15 | 0.17 | 0.11 |
| Smallest rise of TOSC width over the codes (ps) | 1 or more | 37.0 | 58.5 | 55.3 | 24.7 |
| Buffer stage-one phase margin (deg) | 45 or more | 105 | 115 | 117 | 112 |
| Bit errors of the byte 10110010 at 100 MHz | 0 | 0 | 0 | 0 | 0 |

Over eight mismatch samples at typical (same run), the peak-to-peak output lies between 218 and 238 mV and the -10 dB bandwidth between 6.78 and 9.42 GHz, both met. The spectral peak lies between 6.10 and 8.19 GHz, so one sample misses its row. The burst's spectrum is flat within about 1 dB from 5.5 to 8.5 GHz, and the ring's first full edge comes after the enabling pulse ends, so the burst is shaped by edges rather than by ring cycles. Both are open, and the design failures document describes them. The line-formula PSD of a single pulse at 100 MHz reads -43.1 dBm/MHz at worst (fast_1p32V_m40C), a design figure. The PSD row itself needs the pulse model, which is not built yet.

Rows that are not met, and parts not built yet, are listed in signoff/pending with their best figure and cause.

## Use

| Command | What it does |
|---|---|
| `make pulse` | Runs the pulse bench at the typical corner, prints its figures and writes build/pulse.png (the burst and its spectrum) |
| `make test` | Installs the Python packages, runs the unit tests, builds the sequencer for d_cosim, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`make trim CORNER=name` runs the trim search at one corner outside CI, records it under results/trim/ and rewrites benches/trim.spice.

## Ports

| Port | Direction | Description |
|---|---|---|
| trig | input | Trigger, one burst for each rising edge, up to 200 MHz |
| d1, d2 | input | Bank code (D2 is the MSB), sets the TOSC width |
| vctrl | input | Ring tuning voltage, 0 V (fastest) to VDD |
| out | output | Burst into 50 ohm, AC coupled |
| vdd, vss | supply | 1.08 to 1.32 V |

The sequencer ook_sequencer has the ports clk, rst_n (asynchronous, low-active), load, data[7:0], trig and busy. A load while busy is low captures the byte, which then goes out MSB first, one bit per clk period, as one trig pulse for each 1.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 PDK under PDK_ROOT | Every bench |
| Icarus Verilog 13 | The sequencer, run inside ngspice through d_cosim |
| Python 3.11 with numpy, matplotlib and pytest (requirements.txt) | Measures, trim search, plots, unit tests |
| signoff | The project's sign-off. It runs the benches over corners and mismatch and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending |

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | One block a file, hand-written SPICE |
| benches/ | ngspice decks, the bench harness and the trim table |
| rtl/ | The sequencer |
| model/ | Pulse and crossing measures, trim search |
| tests/ | Unit tests of the measures |
| signoff/ | Configuration, the locked limits copy and the pending list |
| doc/ | Design review and design failures |
| results/ | Recorded trim searches |
