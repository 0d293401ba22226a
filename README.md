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

All figures are from transistor-level simulation of the schematic with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout. Each figure names the run that made it: `signoff run` is `signoff run signoff/pigeon_chirp.toml` as CI runs it, at the corner named, with the trim row of that corner.

RESULTS_TABLE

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
