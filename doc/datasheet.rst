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
                                                      |       | n1         |         ^             Rs, C1, L, C2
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
     - Three skewed stages on a virtual supply VR. Stages one and three (ring_stage_fall, 72 um NMOS and 72 um PMOS) pull down strongly and stage two (ring_stage_rise, 32 um and 144 um) pulls up strongly, so OSC's high phase is made of the three fast edges. rppd Rosc lie across stages two and three. Stage two's footer closes with TOSC, and that of stages one and three with the release of n1, which a PMOS holds at VDD until then. A header M6 of 184 um tuned by VCTRL lies beside a fixed header M6f of 96 um, which alone feeds VR at VCTRL = VDD and keeps the ring fast enough there to finish its burst inside TOSC
   * - enable
     - Sets EN one gate after OSC's first fall through a PMOS stack on OSC, and clears it one gate after n1's rise that follows OSC's second fall through an NMOS stack, once OSC's second high phase has armed it. Holds EN low while TOSC is low
   * - buffer
     - Stage one is an inverter with rppd feedback Rf, switched on by EN through a footer and an output pull-up. Stage two is an inverter of 80 um and 144 um that drives the filter
   * - filter
     - An rppd source termination of about 35 ohm and a selective third-order high-pass (series C1 of about 0.20 pF, shunt L of 1.95 nH, series C2 of about 0.15 pF). The model bench prints its response peak from DRV at each corner (filter_peak_ghz). L is a lumped model with a Q of 10, outside the drawn core
   * - decap
     - On-chip cap_cmim decoupling, part of it behind an rppd that damps the supply resonance
   * - ook_sequencer
     - Shifts a loaded byte out MSB first as trigger pulses

Operation
---------

With TOSC low every ring node sits at VDD, EN is low and DRV is held at VSS. A rising TRIG edge raises TOSC for a time that the bank code sets, 527 to 1096 ps over the four codes at typical (bank bench, CI run of commit 15d6eba). Stage two's footer closes and n2 falls, while OSC stays at VDD because stages one and three have no footer yet. Two inverters later n1 is released and the footer of stages one and three closes, so the ring runs from one fixed starting state. The stages are skewed, so OSC's high phase, made of the three fast edges, lasts about a third of the period, and its low phase, made of the three slow edges, about two thirds. VCTRL starves the pull-ups and lengthens both. EN rises one gate after OSC's first fall, inside OSC's first low phase, so stage one turns on without an edge at DRV. OSC's next rise pulls stage one's output s1 low and DRV rises, and OSC's next fall returns s1 high and DRV falls, so DRV follows OSC's second high phase. That high phase arms the enable, which clears EN one gate after n1's next rise, inside OSC's second low phase. DRV therefore makes one pulse per burst, both of whose edges come from ring transitions, and the filter shapes it into the burst at OUT. The ring runs until TOSC falls, and then every node returns to its idle level.

.. include:: burst_figures.rst

OSC's phases are taken at mid-supply. The high phase is the one that DRV follows, and the low phase the shorter of the two that hold EN's edges. The set and clear margins are the distances of EN's rise and fall from the nearer end of the low phase that holds each, negative outside it. The TOSC margin is the time from EN's fall to TOSC's fall, and OSC before release is OSC's lowest level from TOSC's rise to n1's first fall. At the trim rows DRV is 73, 98, 104 and 47 ps wide at typ_1p20V_27C, slow_1p08V_85C, slow_1p08V_m40C and fast_1p32V_m40C, with edges of 44 ps or less, EN's margins are 37 ps or more, and the selective filter holds the peak between 5.78 and 6.79 GHz (pulse bench, CI run of commit 15d6eba). A code whose TOSC ends before EN's clear plus one stage delay cuts the ring short. The bank bench counts DRV's pulses and TOSC's margin over EN's clear at every code after idle (second table above): codes 1 to 3 clear that bound at typ_1p20V_27C and fast_1p32V_m40C and every code at the two slow corners. Code 0 ends TOSC 54 and 52 ps before EN clears at typ_1p20V_27C and fast_1p32V_m40C, where DRV still makes one pulse (same run).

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
     - Trigger, one burst for each rising edge, up to 200 MHz. TRIG must stay high for at least 1.0 ns and low for at least 2.0 ns, and its edges may take up to 2 ns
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

TRIG must stay high for at least 1.0 ns and low for at least 2.0 ns. TOSC falls as soon as TRIG does, so a TRIG high time shorter than the code's TOSC ends the ring early, once the burst is made. At TRIG's minimum high time, with code 3, TOSC still outlasts EN's clear by 208 ps or more at the four corners, over three stage delays. The trigger bench, which no row reads and CI does not run, was run at every corner with code 3 (results/trigger/results.txt, trigger bench by results/trigger/run.sh on commit e861f63). Two bursts at TRIG's minimum high and low times, 3.0 ns apart, stay within 0.012 GHz and 0.3 % of the reference burst at the four corners. With edges of 2 ns the burst moves by 0.008 GHz or less.

.. list-table:: ook_sequencer
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - Pulse-rate clock, 100 or 200 MHz, duty cycle 45 to 55 %, edge-to-edge jitter under 0.15 ns
   * - rst_n
     - input
     - Reset, low-active, asynchronous to clk. busy falls at once. The bits stop at the first rising clk edge that sees the reset, and a trig pulse under way, or one started by that edge, keeps its full width. Released two rising clk edges after rst_n rises. After it every register, trig and busy are low
   * - load
     - input
     - Asynchronous to clk. A rising edge while busy is low sends data once, however long load stays high. An edge that is seen while busy is high is ignored
   * - data[7:0]
     - input
     - Byte to send, MSB first, one bit per clk period. Sampled at the clk edge that raises busy
   * - trig
     - output
     - High for the first half of each period that carries a 1, so consecutive ones give separate pulses
   * - busy
     - output
     - High over the eight bit periods

.. list-table:: ook_sequencer input timing
   :header-rows: 1

   * - Quantity
     - Value
   * - load high, and low before its next rising edge
     - at least 2 clk periods
   * - load's rising edge to busy's rise and the first bit
     - 2 to 3 clk periods
   * - data stable
     - from load's rising edge until busy rises
   * - rst_n low
     - at least 3 clk periods, with clk running
   * - Next byte
     - load may rise once busy is low, and its byte starts 2 to 3 clk periods later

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

Each corner has one VCTRL and one bank code, found by the trim search (`make trim`) outside CI. The search sweeps VCTRL in 50 mV steps over the four codes at the corner and rejects every point with other than one DRV pulse, a TOSC margin under one stage delay, a set or clear margin under 30 ps there or at either VCTRL neighbour, a DRV width outside 50 to 110 ps, a spectral peak outside 5.9 to 6.6 GHz, a -10 dB bandwidth under 4 GHz, a peak-to-peak under 150 mV or a line-formula PSD above -43.3 dBm/MHz. It takes the point nearest 6.25 GHz, with the smallest code among peaks within 50 MHz. Where no point passes, the row is the best rejected point: one inside the specification's own limits, then one whose TOSC outlasts EN's clear by a stage delay, then one with the fewest reasons to reject it, chosen the same way. The rows are in benches/trim.spice, written by model/trim_table.py from the records under results/trim/. Mismatch samples use the typical row. Every search was run on the skewed ring's drawn core (trim searches in results/trim, recorded with their commands).

.. list-table::
   :header-rows: 1

   * - Corner
     - VCTRL (V)
     - Code
     - TOSC width (ps)
     - Trim rules
   * - typ_1p20V_27C
     - 0.85
     - 1
     - 719
     - met (peak 6.33 GHz)
   * - slow_1p08V_85C
     - 0
     - 0
     - 927
     - missed, peak 5.82 GHz under 5.9 GHz
   * - slow_1p08V_m40C
     - 0
     - 0
     - 952
     - missed, peak 5.78 GHz under 5.9 GHz
   * - fast_1p32V_m40C
     - 0.90
     - 1
     - 455
     - missed, peak 6.79 GHz over 6.6 GHz and DRV 47 ps under 50 ps

Away from these rows the burst holds the function over VCTRL's whole range. Every point of the five searches, VCTRL from 0 V to VDD in 50 mV steps with every code, gives one DRV pulse and a burst of 179 mV or more peaking between 5.37 and 6.82 GHz, except one point that ngspice could not start (results/trim and results/crossings/trim, see `Known limitations`_). The range rows of the electrical characteristics hold the function's limits at every corner with VCTRL at half and all of VDD and codes 0 and 3.

.. image:: peak_over_vctrl.png
   :alt: spectral peak over VCTRL at each code and corner, from the recorded trim searches

.. image:: tosc_codes.png
   :alt: TOSC width over the bank codes at each corner, bank bench

Electrical characteristics
--------------------------

The tables are written by model/datasheet_tables.py from the values tables of the CI run of commit 15d6eba, and so are the tables of DRV and of the model's parameters below. Rows marked unmet miss the specification's limit and stand in signoff/pending with their cause. The source column says how each figure was made. Rows of the whole circuit simulate the drawn core's extraction (capacitance only) inside the whole circuit, with the other blocks as schematics with estimated wire loads. signoff's own values table labels these figures 'schematic', although the netlists of those runs hold the extracted core.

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

ook_sequencer turns a byte into triggers on the pulse-rate clock. load passes two synchronising registers, and a rising edge while busy is low takes data at the next rising clk edge and raises busy. That edge and the seven after it each carry one bit, MSB first. A pulse is started by a rising-edge register and ended half a period later by a falling-edge register that copies it. Two such pairs take turns, a pair for every other 1, so consecutive ones give separate pulses and every pair is back at zero between pulses. The kit has no falling-edge register, so the flow puts an inverter on clk for the two falling-edge registers. A new byte can start two to three periods after busy falls, so a stream of bytes takes about eleven clk periods a byte.

rst_n clears the reset synchroniser at once, so busy falls with it, and the synchroniser releases the logic two rising edges after rst_n rises. The other registers take the reset at a rising clk edge, and the four pulse registers take none of their own, so that a reset never cuts a trig pulse short. With no clk running, trig keeps its state until clk has run for two periods.

trig's edges follow clk's edges, so the clock's jitter passes to trig and from there to the bursts' timing unchanged. trig's high time at 200 MHz is clk's high phase plus the difference between the clock-to-trig delays of the two edges. flow/run.sh takes both delays from the routed design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with the extracted parasitics and a 5 % derate, and prints trig's shortest high and low times between consecutive ones for a clock of 45 to 55 % duty cycle:

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Shortest trig high
     - Shortest trig low
   * - slow
     - 2.0148 ns
     - 2.1508 ns
   * - fast
     - 2.1543 ns
     - 2.2035 ns

Both clear TRIG's minimum times of 1.0 ns and 2.0 ns, the low time by 0.15 ns at the slow corner, which is the most that clk's edges may move against each other. The figures come from the flow bench run on commit 1e55c98, outside CI, and flow/run.sh prints them again on every run and fails when either falls under TRIG's minimum times, which it reads from the trigger bench.

The testbench tb/ook_sequencer_tb.sv checks trig and busy four times in every period at 100 and 200 MHz against trains written out for each case: single ones, runs of ones (0xC0, 0x03, 0xFF), 0x00, 0xB2, back-to-back loads, a load while busy, a load on the last bit's edge, a load held for 18 and for 100 periods while data changes, load edges 50 and 100 ps before and after a rising clk edge, and 150 ps load pulses around and after an edge. For the near-edge cases the byte may be taken at either edge or, for the short pulses, not at all, and once busy rises the byte must follow it exactly. The reset test tb/ook_sequencer_reset_tb.sv starts with every input unknown, asserts rst_n with no clk edge, with an idle clk, in both halves of a one, 50 ps before and after a rising edge, in a zero and before the last one, counts the trig pulses that follow each reset and counts outputs that are unknown or floating. It drives load unknown while idle and rst_n unknown while idle and in a train, and checks that busy turns unknown where the logic cannot know its state and that a reset clears it. Both benches hold every trig pulse against TRIG's minimum high time. In the pulse generator's benches the sequencer runs in Icarus inside ngspice through d_cosim, and the function rows send the byte 10110010 through the whole circuit.

flow/run.sh takes the sequencer through the stock OpenROAD flow of the ihp-sg13g2 platform at 200 MHz and times the routed design at each Liberty corner alone. Outputs are given 1.0 ns before the next edge. rst_n, load and data are not timed against clk, since rst_n and load pass synchronisers and data is held until busy rises. The script prints the setup and hold slack at each corner and the antenna violations of the final design. It also runs both testbenches on the routed netlist with the kit's standard-cell models in Icarus, with the slow corner's delays written by OpenSTA as SDF, and fails when either bench fails there, when an antenna rule is broken, when the delays did not take, or when trig's shortest high or low time falls under TRIG's minimum time.

Layout
------

The core (ring, enable and buffer) is drawn by layout/core.py with klayout.db and the kit's PCells. Stages one and three are one cell placed twice and stage two a second cell of the same outline, in a row, with the loop tracks of OSC, n1 and n2 drawn over one length. Each device is folded into rows of at most 20 fingers. The split footer lies under the stages, the header in two rows above them with its gate cap over it, and the two Rosc resistors stand side by side past stage three. The enable and the buffer sit at the ring's OSC end, and DRV leaves at the right edge. The core measures 59.6 um by 37.7 um (2246 um2). It is DRC clean and matches its schematic in the CI run of commit 15d6eba, and its extraction (capacitance only) returns to every simulation of the whole circuit. The filter, its inductor and the decap lie outside the core.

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
     - M5 holds n1 at VDD and the Rosc resistors carry that level to n2 and OSC, with both footers open
     - Only leakage may flow between bursts, and a divider draws static current
   * - Buffer
     - Rf always connected, stage one always biased
     - Stage one switched by EN through a footer and an output pull-up, EN set one gate after OSC's first fall and cleared one gate after n1's rise that follows its second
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
     - One DRV pulse as wide as OSC's second high phase, TOSC two ring periods or more
     - A -10 dB band of 3 GHz or more around 5.5 to 7 GHz needs one pulse of 80 to 120 ps
   * - Tuning header
     - M6 alone, gate at VCTRL
     - M6 tuned and M6f fixed, about two to one, gate filtered to VDD through an rppd and a cap_cmim
     - With M6 off at VCTRL = VDD, M6f alone must run the ring fast enough to finish the burst inside TOSC, and supply ripple leaves M6's gate-source voltage unchanged
   * - Ring stages
     - Rosc needed to reach the ring frequency with minimum devices
     - Skewed stages, so that OSC's high phase is about a third of the period, with Rosc setting the tuning range
     - A symmetric ring's half period is about 140 ps at the slow corners, where a pulse that follows it has its first spectral null in band, and a gate that cuts it takes about one stage delay there
   * - Filter inductor
     - On chip
     - Lumped model with a Q of 10, outside the drawn core
     - The kit has no inductor model
   * - Filter response
     - C1 0.20 pF, L 1.6 nH, C2 0.13 pF, selective
     - Selective again, C1 about 0.20 pF, L 1.95 nH, C2 about 0.15 pF, behind about 35 ohm of rppd
     - A broad Butterworth response let each corner's pulse shape move the peak from 5.26 to 7.29 GHz, and the termination keeps the fast corner's line PSD down

The idle node is held without a resistive divider. With TOSC low both footers are open, so no stage has a path to VSS. The PMOS M5 holds n1 at VDD, the Rosc resistors carry that level to n2 and OSC, and two small PMOS devices return n2 and OSC to VDD as soon as TOSC falls. M6f keeps VR at VDD at any VCTRL. EN is low, so stage one's footer is open and its pull-up holds s1 at VDD, both ends of Rf sit at VDD and no current flows in it, and stage two holds DRV at VSS. The bank capacitors follow the delay node to VDD in every cycle. Every burst therefore starts from one state, and the idle supply current is leakage alone.

Known limitations
-----------------

The following design targets are not met. Each stands in signoff/pending with its cause, and the design failures document records what was tried. Every row of the specification is met on the whole circuit and on the core alone at every corner, and so are the range rows (CI run of commit 15d6eba).

* The slow corners' peak stays under the trim window of 5.9 to 6.6 GHz at every VCTRL and code, 5.82 GHz at slow_1p08V_85C and 5.78 GHz at slow_1p08V_m40C at VCTRL 0 V, and the fast corner's over it, 6.78 to 6.82 GHz over the whole search, where DRV is 41 to 48 ps wide (results/trim). Both lie inside the specification's 5.5 to 7.0 GHz.
* OSC's high phase at VCTRL 0 V is 133 ps at slow_1p08V_85C and 140 ps at slow_1p08V_m40C on the drawn core, against a target of 115 ps, because stage one's fall waits for OSC's slow rise. DRV follows only the part above stage one's trip and stays inside 50 to 110 ps.
* The peak moves monotonically over VCTRL, but the fixed header M6f bounds how far VCTRL slows the ring, so it spans only 6.33 to 6.44 GHz at typical with code 1 and 5.58 to 5.83, 5.60 to 5.78 and 6.78 to 6.82 GHz at the slow and fast corners over the codes (results/trim).
* With each process corner's own trim row every supply and temperature extreme gives one DRV pulse and 206 mV or more, and the peak stays inside 5.7 to 6.8 GHz except at ff, 1.32 V and 85 C (6.82 GHz), where DRV is 43 ps wide. At slow transistors with best-case passives TOSC outlasts EN's clear by only 6.5 ps (make crossings on commit e861f63, results/crossings/).
* The ring runs for the whole of TOSC, and the typical corner draws 1.017 mW at 100 MHz, inside the 1.2 mW row but over the design target of 0.9 mW (power bench, same run).
* ngspice finds no operating point at slow_1p08V_m40C with VCTRL at exactly 0.250 V, so that point of the trim search has no figures. At 0.249 and 0.251 V the burst is 208 mV and peaks at 5.68 GHz (pulse bench at that corner on commit b60f440, VCTRL overridden).
* No planted fault covers the skewed ring or the new enable yet. The slips tried are listed in the design failures document.
