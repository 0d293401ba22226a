pigeon-chirp IR-UWB pulse generator
===================================

pigeon-chirp is an impulse-radio UWB pulse generator IP for ranging tags on IHP SG13G2, built from sg13_lv devices at 1.2 V. Every rising edge on TRIG gives one sub-nanosecond burst into 50 ohm, centred in the 3.1 to 10.6 GHz band and kept under the FCC indoor level of -41.3 dBm/MHz. Two bank bits and a tuning voltage set the burst at each process corner. An on-off-keying sequencer in SystemVerilog can turn a byte into triggers on the pulse-rate clock.

The circuit is a gated ring oscillator carried from the 0.18 um generator of "Ultra Low-Power Low-Complexity Tunable 3–10 GHz IR-UWB Pulse Generator" (L. Nagy et al., sections 3 and 4). Its changes for sg13_lv devices at 1.2 V are given under `Changes from the 0.18 um design`_.

Block diagram
-------------

::

                                 D2 D1                 VCTRL
                                   |                     |
    TRIG --> [ trigger_input ] --> [ glitch ] --TOSC--+--> [ ring ] --OSC--+--> [ buffer ] --DRV--> [ filter ] --> OUT
                                                      |       | n2         |         ^             Rs, C1, L, C2
                                                      +---> [ enable ] <---+         |
                                                                +-------- EN --------+
                                                      |<------------- core, drawn ------------>|
    VDD, VSS --- [ decap ]
    clk, data ---> [ ook_sequencer ] ---> TRIG   (optional front end)

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - trigger_input
     - Two inverters that square TRIG, so the burst does not depend on TRIG's edge rate
   * - glitch
     - Turns each rising TRIG edge into the enabling pulse TOSC. Its delay node carries a fixed 200 fF cap_cmim and two switched ones (C and 2C) behind transmission gates, so D2 D1 set the TOSC width
   * - ring
     - Three equal stages (ring_stage) on a virtual supply VR, with rppd Rosc across stages two and three, a footer gated by TOSC, a header M6 tuned by VCTRL beside a small fixed header M6f, and a PMOS that holds n1 at VDD until the ring is released
   * - enable
     - Sets EN at OSC's first fall after TOSC rises and clears it one ring stage ahead of OSC's second fall, and holds EN low while TOSC is low
   * - buffer
     - Stage one is an inverter with rppd feedback Rf, switched on by EN through a footer and an output pull-up. Stage two is a wide inverter with a low trip point that drives the filter
   * - filter
     - An rppd source termination of about 35 ohm and a selective third-order high-pass (series C1 of about 0.20 pF, shunt L of 1.8 nH, series C2 of about 0.15 pF) whose response from DRV peaks near 7.2 GHz. L is a lumped model with a Q of 10, outside the drawn core
   * - decap
     - On-chip cap_cmim decoupling, part of it behind an rppd that damps the supply resonance
   * - ook_sequencer
     - Shifts a loaded byte out MSB first as trigger pulses

Operation
---------

With TOSC low every ring node sits at VDD, EN is low and DRV is held at VSS. A rising TRIG edge raises TOSC for a time that the bank code sets, 530 to 1100 ps over the four codes at typical (bank bench, CI run of commit 480fd29). The ring's footer closes and n1 is released, so the ring runs from one fixed starting state at a stage delay td that VCTRL sets. EN rises at OSC's first fall, while OSC is low, so stage one turns on without an edge at DRV. OSC's next rise pulls stage one's output s1 low and DRV rises. DRV falls when s1 passes stage two's trip point on its way back up, and the enable clears EN while OSC is low again. DRV therefore makes one pulse per burst, both of whose edges come from ring transitions, and the filter shapes it into the burst at OUT. When TOSC falls the ring stops and every node returns to its idle level.

.. include:: burst_figures.rst

The TOSC margin is the time from EN's fall to TOSC's fall, and the EN margin the distance of EN's edges from OSC's, negative where EN rises after OSC's rise. At slow_1p08V_m40C DRV is about four stage delays wide, against two at the other corners, which puts its first spectral null inside the band (see `Known limitations`_).

The first spectral null of a single pulse of width w lies at 1/w, near 10 GHz for 100 ps, and the filter falls as f cubed below its response peak, so the burst peaks between the two. The filter is selective, so the peak follows the filter more than the pulse: a broad Butterworth section at 6.5 GHz moved the peak by about -30 MHz per ps of pulse width (a hand estimate for trapezoids) and passed each corner's edge rate into it. VCTRL still tunes the peak through the pulse width.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - trig
     - input
     - Trigger, one burst for each rising edge, up to 200 MHz. TRIG must stay high for at least 2.2 ns and low for at least 2.5 ns, and its edges may take up to 2 ns
   * - d1, d2
     - input
     - Bank code (D2 is the MSB), sets the TOSC width
   * - vctrl
     - input
     - Ring tuning voltage, from 0 V (fastest) to VDD
   * - out
     - output
     - Burst into 50 ohm, AC coupled through the filter
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

The minimum TRIG times hold at every code and corner. They were found with the trigger bench at slow_1p08V_85C with code 3, where TOSC is longest (1.87 ns in the bank bench, CI run of commit 480fd29), in runs outside CI on an earlier circuit, and the trigger bench, which no row reads and CI does not run, shows them at each corner's trim row.

.. list-table:: ook_sequencer
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - Pulse-rate clock, 100 or 200 MHz
   * - rst_n
     - input
     - Asynchronous reset, low-active. After it every register, trig and busy are low
   * - load
     - input
     - Captures data on a rising clk edge while busy is low, and is ignored while busy is high
   * - data[7:0]
     - input
     - Byte to send, MSB first, one bit per clk period
   * - trig
     - output
     - High for the first half of each period that carries a 1, so consecutive ones give separate pulses
   * - busy
     - output
     - High over the eight bit periods

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Trigger rate
     - up to 200 MHz
   * - VCTRL
     - 0 V to VDD, from a source of 10 kohm or less
   * - D1, D2
     - static levels, from a source of 1 kohm or less
   * - Load
     - 50 ohm behind a 100 fF bond pad

Every figure below was simulated with VDD fed through a bond wire of 1 nH and 0.5 ohm, TRIG from a kit sg13g2_buf_2 with 100 ps edges, D1, D2 and VCTRL through their source resistances, and OUT into 100 fF and 50 ohm. The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - typ_1p20V_27C
     - typical
     - 1.20
     - 27
     - typical
   * - slow_1p08V_85C
     - slow
     - 1.08
     - 85
     - worst case (wcs)
   * - slow_1p08V_m40C
     - slow
     - 1.08
     - -40
     - worst case (wcs)
   * - fast_1p32V_m40C
     - fast
     - 1.32
     - -40
     - best case (bcs)

Trim
----

Each corner has one VCTRL and one bank code, found by the trim search (`make trim`) outside CI. The search sweeps VCTRL in 50 mV steps over the four codes at the corner, rejects every point with other than one DRV pulse, a TOSC margin under one stage delay, a spectral peak within 0.4 GHz of either limit, a -10 dB bandwidth under 4 GHz or a line-formula PSD above -43.3 dBm/MHz, and takes the point nearest 6.25 GHz. The rows are in benches/trim.spice, written by model/trim_table.py from the records under results/trim/. Mismatch samples use the typical row. The searches were made before the header's gate resistor was cut to about 1 kohm, which moved the peak at the trim rows by up to 0.05 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCTRL (V)
     - Code
     - TOSC width (ps)
     - Trim rules
   * - typ_1p20V_27C
     - 0.50
     - 1
     - 727
     - met
   * - slow_1p08V_85C
     - 0.25
     - 2
     - 1553
     - missed, best rejected point (peak 5.26 GHz)
   * - slow_1p08V_m40C
     - 0.40
     - 3
     - 1819
     - missed, best rejected point (peak 7.34 GHz)
   * - fast_1p32V_m40C
     - 0.90
     - 3
     - 697
     - met

.. image:: peak_over_vctrl.png
   :alt: spectral peak over VCTRL at each code and corner, from the recorded trim searches

.. image:: tosc_codes.png
   :alt: TOSC width over the bank codes at each corner, bank bench

Electrical characteristics
--------------------------

The tables are written by model/datasheet_tables.py from the values tables of the CI run of commit 480fd29, and so are the tables of DRV and of the model's parameters below. Rows marked unmet miss the specification's limit and stand in signoff/pending with their cause. The source column says how each figure was made. Rows of the whole circuit simulate the drawn core's extraction (capacitance only) inside the whole circuit, with the other blocks as schematics with estimated wire loads. signoff's own values table labels these figures 'schematic', although the netlists of those runs hold the extracted core.

.. include:: characteristics.rst

.. image:: burst_corners.png
   :alt: burst at OUT and its spectrum at the four corners, pulse bench

Pulse model
-----------

The pulse model (model/pulse_model.py) gives the spectrum of long on-off-keyed trains, which are too long for a transient of the transistors. It runs in CI at every corner as the bench model, and takes its parameters from block simulations at that corner made in the same run, with the core taken from its extraction:

* The trigger input and the glitch generator, with TOSC loaded by the core's input capacitance from an AC run, give the TOSC width.
* The core, fed with that TOSC and driving the filter, its pad and 50 ohm, gives the ring's stage delay and start time and DRV's sampled waveform. DRV is kept sampled because a trapezoid fitted to its edges missed the peak-to-peak by about 20 % in the design review's check, since the filter loads DRV into overshoot.
* An AC run of the filter with its 100 fF pad and 50 ohm load gives H(f) from DRV to OUT, once as drawn and once with a 1 nH bond wire from OUT to ground.

The model's OUT is the sampled DRV through H(f). The same command runs the whole circuit once and compares its peak-to-peak at OUT with the model's (model_agreement).

Jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise voltage of one ring stage held at its switching point is taken from .noise (sparse solver) and divided by the slew at each ring transition. The errors of the transitions up to each DRV edge add in quadrature. The amplitude error follows from the resulting width jitter and the change in peak-to-peak for a 1 ps wider DRV. The run checks that the kit's rppd resistors make the thermal noise 4kTR in that analysis.

For a PRBS-15 train at 100 MHz the PSD is the energy spectral density of one burst times the sequence's line spectrum, with lines at multiples of 100 MHz / 32767. Jitter scales the lines by exp(-(2 pi f sigma)^2) and moves the rest of their power into the continuous part. The PSD is integrated over every 1 MHz window from 0.96 to 10.6 GHz into 50 ohm (conducted power, 0 dBi antenna). psd_peak_dbm_mhz is the highest window between 3.1 and 10.6 GHz, and psd_gps_dbm_mhz the highest between 0.96 and 1.61 GHz with the bond wire on OUT (a stretch row). Its spectrum code is tested on a Gaussian pulse of known spectrum, a doubled amplitude, unequal peaks in both orders and truncated waveform files.

.. include:: model_figures.rst

.. image:: model_psd.png
   :alt: model PSD of a PRBS-15 on-off-keyed train at 100 MHz against the FCC indoor mask

The filter's response from DRV to OUT, with its pad and 50 ohm, comes from the model's AC run at each corner, and the model prints its peak as filter_peak_ghz.

.. image:: filter_response.png
   :alt: filter response from DRV to OUT at the four corners, model bench

Sequencer
---------

ook_sequencer turns a byte into triggers on the pulse-rate clock. A load while busy is low captures data on a rising clk edge, and the eight following clk periods each carry one bit, MSB first, starting with that edge. For each 1 a rising-edge register toggles and a falling-edge register copies it half a period later, and trig is their XOR. Each 1 therefore gives one trig pulse for the first half of its period, consecutive ones give separate pulses, and no gate sits on the clock. busy is high over the eight bit periods, and a load while it is high is ignored. The next byte can be loaded at the first rising edge that sees busy low, so a stream of bytes takes nine clk periods a byte.

The testbench tb/ook_sequencer_tb.sv checks trig and busy six times in every period against a train worked out from the stimulus, at 100 and 200 MHz, for single ones, runs of ones (0xC0, 0x03, 0xFF), 0x00, 0xB2, back-to-back loads, a load while busy, a load on the last bit's edge and a load held high. The reset test tb/ook_sequencer_reset_tb.sv starts with every input unknown, asserts rst_n with no clock edge and in the middle of a train, and counts outputs that are unknown or floating. In the benches the sequencer runs in Icarus inside ngspice through d_cosim, and the function rows send the byte 10110010 through the whole circuit.

flow/run.sh takes the sequencer through the stock OpenROAD flow of the ihp-sg13g2 platform at 200 MHz, repairing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and then times the routed design at each corner alone with its extracted parasitics and a 5 % derate. Inputs are timed 1.0 ns (setup) and 0.2 ns (hold) after the clock, and outputs are given 1.0 ns before the next edge.

At 200 MHz with consecutive ones, trig is high for about 2.4 ns and low for about 2.6 ns at the slow Liberty corner, because the clock-to-trig delays from the two clock edges differ (0.82 to 1.05 ns and 0.75 to 0.95 ns in the timing reports of flow/run.sh, run outside CI on this RTL). The low time is then close to the 2.5 ns minimum of TRIG, and no timing check enforces it.

Layout
------

The core (ring, enable and buffer) is drawn by layout/core.py with klayout.db and the kit's PCells. One ring_stage cell is placed three times with loop tracks of equal length, the two Rosc resistors lie alike, the enable sits beside the ring's OSC end and the buffer under the ring's last stage. The core measures 132.2 um by 31.0 um. It is DRC clean and matches its schematic in the CI run of commit 480fd29, and its extraction (capacitance only) returns to every simulation of the whole circuit. The filter, its inductor and the decap lie outside the core.

.. image:: core_layout.png
   :alt: drawn core

Changes from the 0.18 um design
-------------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - 0.18 um design at 1.8 V
     - pigeon-chirp, sg13_lv at 1.2 V
     - Reason
   * - Idle node
     - A divider of Rb and transistor channels holds the ring at 1.6 V
     - M5 holds n1 at VDD and the Rosc resistors carry that level to n2 and OSC, with the footer open
     - Only leakage may flow between bursts, and a divider draws static current
   * - Buffer
     - Rf always connected, stage one always biased
     - Stage one switched by EN through a footer and an output pull-up, EN set and cleared by ring transitions
     - A switch in series with Rf can't conduct at mid-rail at the slow, cold corner, where Vtn plus the magnitude of Vtp exceeds 1.08 V. An enable timed by TOSC puts an edge of its own into DRV
   * - Trigger
     - Glitch inverters fed from the pin
     - A trigger input stage in front of the glitch generator
     - A microcontroller pin gives edges of a nanosecond or more, at which inverters with different trip points switch at different times
   * - Bank switches
     - Single NMOS
     - Transmission gates
     - An NMOS switch charges its capacitor only to VDD minus Vtn, which creeps with idle time
   * - Burst
     - TOSC of one to two and a half ring periods, every ring cycle reaches the output
     - One DRV pulse of about two stage delays, TOSC two ring periods or more
     - A -10 dB band of 3 GHz or more around 5.5 to 7 GHz needs one pulse of 80 to 120 ps
   * - Tuning header
     - M6 alone, gate at VCTRL
     - M6 tuned, M6f fixed, gate filtered to VDD through an rppd and a cap_cmim
     - VR stays defined over VCTRL from 0 V to VDD, and supply ripple leaves M6's gate-source voltage unchanged
   * - Ring stages
     - Rosc needed to reach the ring frequency with minimum devices
     - Stages sized for drive into the buffer, Rosc sets the tuning range
     - Lower supply, faster devices
   * - Filter inductor
     - On chip
     - Lumped model with a Q of 10, outside the drawn core
     - The kit has no inductor model
   * - Filter response
     - C1 0.20 pF, L 1.6 nH, C2 0.13 pF, selective
     - Selective again, C1 about 0.20 pF, L 1.8 nH, C2 about 0.15 pF, behind about 35 ohm of rppd
     - A broad Butterworth response let each corner's pulse shape move the peak from 5.26 to 7.29 GHz, and the termination keeps the fast corner's line PSD down

The idle node is held without a resistive divider. With TOSC low the footer is open, so no stage has a path to VSS. The PMOS M5 holds n1 at VDD, the Rosc resistors carry that level to n2 and OSC, and two small PMOS devices return n2 and OSC to VDD as soon as TOSC falls. M6f keeps VR at VDD at any VCTRL. EN is low, so stage one's footer is open and its pull-up holds s1 at VDD, both ends of Rf sit at VDD and no current flows in it, and stage two holds DRV at VSS. The bank capacitors follow the delay node to VDD in every cycle. Every burst therefore starts from one state, and the idle supply current is leakage alone.

Known limitations
-----------------

The following rows and design targets are not met. Each missed row stands in signoff/pending with its cause, and the design failures document records what was tried.

* The spectral peak misses its range at both slow corners (5.26 GHz at slow_1p08V_85C and 7.29 GHz at slow_1p08V_m40C, CI run of commit 480fd29). At slow_1p08V_85C the short DRV pulses of low VCTRL peak near the filter's corner, and the longer ones lose amplitude and bandwidth. At slow_1p08V_m40C DRV stays 190 ps or wider at every point of the recorded trim search, so its first spectral null falls near 5.3 GHz and the peak lies above it.
* The core alone (signoff/core.toml) meets core_spectral_peak only at the fast corner. At typical, EN rises 6.1 ps after OSC's first rise when TOSC comes from a kit buffer, which cuts DRV to 58 ps and puts the peak at 7.07 GHz (core_pulse bench, same run).
* EN's edges lie only 3.3 ps inside OSC's low phases at typical and 51 ps outside at slow_1p08V_85C (pulse bench, same run), because the enable's set and clear paths each take about three ring stage delays.
* The first pulse after 2 us of idle misses the 15 ps crossing limit at slow_1p08V_m40C (18.4 ps, same run) and meets it with little room at fast_1p32V_m40C (14.4 ps). The gate node of the tuning header dips in every burst through its gate-drain capacitance and recharges through VCTRL's 10 kohm source, so a steady 200 MHz train runs slightly later than the first burst.
* At the crossing of slow transistors with best-case resistors and capacitors (1.08 V, -40 C), outside the locked corners, the burst peaks at 7.53 GHz with the trim row of slow_1p08V_m40C (make crossings).
* Over the VCTRL range where DRV is under 115 ps the peak moves monotonically, but that range spans about 6.0 to 7.6 GHz at typical, 6.0 to 9.8 GHz at fast_1p32V_m40C and 0.3 GHz or less at the slow corners, for each code (recorded trim searches), against the 5.6 to 6.9 GHz that the trim needs at every corner. Outside that range the peak folds back (see the plot under `Trim`_).
