Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them. Runs marked "block run" were single ngspice runs of the core alone (ring and buffer with an ideal TOSC pulse of 30 ps edges, filter and 50 ohm load), made while designing and not kept as benches.

Ring settled at mid-rail
------------------------

With 3 um NMOS stages, Rosc of about 1.6 kohm and M5 released together with the footer, every ring node fell to about 0.6 V and stayed there for the whole enable pulse (block run, typical corner, TOSC 300 ps). The burst was 6 mV peak-to-peak. At mid-rail both devices of each stage sit near threshold, so a stage's gain with a 1.6 kohm feedback resistor was under one and the balanced state was stable.

Rosc was raised to about 8 kohm and the stages widened to 6 um and 12 um, which gives each stage a gain well above two at mid-rail. M5 is now released through two inverters after TOSC, so n1 is held at VDD while n2 falls and OSC recovers, and the ring starts from one defined edge. At slow_1p08V_m40C with VCTRL at 0 V, the same core with M5 released together with the footer still stalled (OSC stayed between 0.32 V and 1.13 V, n2 never fell below 0.50 V, DRV stayed under 5 mV, and OUT swung 6.2 mV). With the delayed release the ring swung from 0.06 V to 1.09 V and OUT reached 70 mV (block runs).

Enabling pulse far too wide
---------------------------

The first glitch generator gave a TOSC of 187 ps at code 0 but 945 ps at code 1 (block run of glitch and core, typical). Its inverter two had a 0.3 um by 0.5 um NMOS, which discharged the 50 fF bank capacitor at about 2.4 ps per fF. Inverter two's NMOS is now 3.6 um wide, node B carries a fixed 150 fF capacitor for the code 0 width, and the bank capacitors are 65 fF and 130 fF. The steady widths in a 200 MHz train are then 148, 191, 234 and 271 ps (block run, typical).

Runt enabling pulse
-------------------

With the stronger inverter two, TOSC no longer crossed VDD/2 at all. TRIG_B fell in about 100 ps because inverter one (1 um NMOS) drove the NOR's 12 um PMOS gate, so node B fell before TRIG_B did. Inverter one is now 4 um by 8 um, the NOR has 24 um PMOS in its stack, and inverter three is 2 um by 4 um.

Buffer output did not swing
---------------------------

With stage one at 4 um by 8 um and stage two at 24 um by 72 um, DRV rose to only 0.05 V to 0.36 V, because stage one could not move stage two's gate (about 100 fF) within a ring period, and the ring's OSC node was loaded by stage one and a 3.2 kohm Rf. The buffer is now tapered from the ring, with stage one at 12 um by 24 um, stage two at 40 um by 120 um and Rf near 10 kohm. DRV reaches 0.74 V and OUT 238 mV at typical (block run, TOSC 300 ps, VCTRL 0 V).

Filter inductor taken for a kit device
---------------------------------------

The lumped inductor subcircuit is named inductor, which the sign-off tool takes for the kit's inductor device, so the filter's schematic came without it and ngspice stopped on an unknown subcircuit. The model is now given to every simulation through the [spice] include of the configuration.

Bank lost its order in a 200 MHz train
--------------------------------------

At slow_1p08V_85C the enabling pulse at code 3 was shorter than at code 2 inside a 200 MHz train (341 ps against 366 ps) while it was 487 ps after 2 us of idle (bank bench, slow_1p08V_85C). Inverter two's 2 um PMOS could not return node B and the 345 fF on it to VDD within the 2.5 ns low phase of TRIG, so each train pulse started from a lower B. The PMOS is now 8 um wide. The steps at that corner were then 70 ps or more in the train and after idle alike (bank bench, slow_1p08V_85C, before the NOR and code 0 width changes below), and the smallest is 58.5 ps in the CI run.

Bursts too small at the slow corners
------------------------------------

With the ring at 6 um by 12 um and the buffer at 12 um by 24 um and 40 um by 120 um, OUT reached 64 mV at slow_1p08V_85C and 68 mV at slow_1p08V_m40C with VCTRL at 0 V (pulse bench). Every edge from TOSC to DRV was about twice as slow as at typical, while the filter, which sets the spectral peak, stays fixed. Power at typical was 0.28 mW against the 1.2 mW limit (power bench), so the ring, the buffer and the glitch generator's NOR were doubled in width. OUT then reached 143 mV and 154 mV at the two slow corners with the first-guess trim (pulse bench).

Stability bench found no loop gain
----------------------------------

With OSC driven by a replica of ring stage three whose Rosc ran from its own output to its own input, the loop gain of stage one stayed at -6.1 dB at every frequency at typical (stability bench), so the measure found no unity-gain crossing and voided the run. That replica is a diode-connected stage of about 330 ohm, against the 10 kohm Rf. In the ring, stage three's input n2 is driven by stage two, not shorted to OSC. The replica now has stage two self-biased through Rosc2 driving stage three, which gives OSC the ring's own source impedance. The loop then has 8.9 dB of gain at low frequency and a phase margin of 118 degrees at typical (stability bench, before the widths were doubled), and 105 degrees in the CI run.

Trim picked a burst at the edge of the amplitude row
-----------------------------------------------------

The first trim search ranked points by the spectral peak alone once the rows were met, and chose a setting with 127 mV at typical (trim search, typical). The search now also holds the amplitude budget of 150 mV.

Operating point failed with an unused bank capacitor
----------------------------------------------------

At slow_1p08V_m40C with code 0 and VCTRL at 0.27 V, ngspice found no operating point, and its transient fallback stopped on a step too small (trim search, slow_1p08V_m40C). With its transmission gate off, a bank capacitor's top plate had no DC path at all. A 0.5 um PMOS on each bank node, gated by its bank bit, now holds an unused capacitor at VDD, which also keeps it free of history.

First burst after idle shifted by the NOR's inner node
------------------------------------------------------

The first burst after 2 us of idle had zero crossings 34.6 ps away from those of a steady 200 MHz burst (wakeup bench, typical). Its enabling pulse was 6 ps shorter and rose 3.6 ps later than in the train. In idle the PMOS gated by TRIG_D sat between the NOR's inner node and TOSC, so that node leaked down towards VSS over microseconds (0.38 V in the train, 0.20 V after idle), and the next TOSC edge had to charge it first. The PMOS gated by TRIG_D now sits at VDD, which holds the inner node at VDD in idle. The NOR's TRIG_D NMOS was doubled to 16 um, with inverter three at 6 um by 12 um, because the inner node's charge now flows into TOSC at its falling edge, and the fixed capacitor on B was cut to 80 fF to keep the widths near 150 to 300 ps. Widths in the train and after idle now agree within 0.3 ps at typical and slow_1p08V_85C, and the crossing error is 3.4 ps at typical (bank and wakeup benches).

Footer nodes carried the last burst
-----------------------------------

With the NOR mended, the first burst after idle still had crossings 9.5 ps away from a steady one (wakeup bench, typical). The footer nodes of the ring and of buffer stage one are pulled up only through NMOS whose gates sit at VDD, so they crept upwards for microseconds after each burst (0.86 V and 0.83 V at the next trigger of a 200 MHz train, 1.02 V and 1.00 V after 2 us of idle). A 2 um PMOS gated by TOSC now precharges each footer node to VDD between bursts, which holds both at one level at every trigger. The crossing error at typical fell to 0.8 ps (wakeup bench, typical, trim row of the earlier search), and the trim table was searched again at every corner, since the ring now starts from a higher footer node.

Ring gives no full edge inside the enabling pulse
-------------------------------------------------

The pulse bench counts the full-swing edges of OSC while TOSC is high (ring_edges, a fall under 15 % of VDD or a rise over 85 %). At the typical trim row (VCTRL 0.6 V, code 0) it reads 0. The ring starts from its defined edge, but TOSC ends before that edge has travelled round to OSC, so the burst is shaped by the enabling of the buffer and by the ring's first transitions on n1 and n2 rather than by a ring cycle. This is still open.

This was closed by the rebuild described under "Burst timed by the enable, not by the ring" below, in which the buffer is enabled only between the ring's first and second falls.

What was tried before, each as a trim search at typical: requiring at least one full edge at OSC (every point that has one peaks between 8.0 and 10.2 GHz, because DRV then runs from the buffer's enable to OSC's first fall, some 150 ps); a fixed capacitor of 150 fF and of 200 fF on node B for longer enabling pulses (peaks of 7.6 GHz and above); and a 2 um M6f for a slower ring at high VCTRL (peaks of 8.1 GHz and above, and no full edge above 0.6 V). The ring's first fall at OSC comes 300 to 360 ps after the trigger over the whole VCTRL range, which the M5 release, three stage delays and the loading of OSC by buffer stage one set. A ring fast enough to place one or more cycles inside a 150 to 300 ps enabling pulse, or a burst built on the ring's fundamental, is a change of the architecture and is left for the work that closes the corners.

Trim searched at the wrong supply
---------------------------------

The first trim rows for the slow and fast corners came from runs at 1.2 V. The search reused the pulse bench, whose own default of vdd came after the corner's value and so replaced it. At slow_1p08V_85C the chosen row gave 150.6 mV in the search but 56.0 mV in the pulse bench at 1.08 V (CI run). The search now drops the deck's own vdd, and every row was searched again. The search also holds a margin of 1 dB between the spectrum's highest point inside 5.5 to 7.0 GHz and its highest point outside, because at a flat-topped setting one mismatch sample at typical moved the peak to 8.19 GHz (CI run, spectral_peak_mismatch).

Crossing counts differed on a lobe grazing zero
-----------------------------------------------

At fast_1p32V_m40C the first pulse after idle and the steady pulse were alike to the eye, but the measure counted 7 zero crossings in one and 5 in the other and refused to pair them (CI run, wakeup bench). A lobe in the middle of the burst came down to within a few mV of zero, crossing it in one pulse and stopping short in the other. A zero crossing now counts only when the output swings beyond 5 % of the pulse's own peak on both sides, and it is timed at the last zero before the output leaves that band. A unit test holds a lobe that grazes zero in either pulse. The fast corner then reads 0.02 % and 0.11 ps (wakeup bench, fast_1p32V_m40C).

Spectral peak moves with mismatch at typical
--------------------------------------------

At the typical trim row the burst's spectrum is flat within 0.92 dB from about 5.5 to 8.5 GHz (trim search, typical), so one of eight mismatch samples put the peak at 8.19 GHz, outside the row (CI run, spectral_peak_mismatch, sample 8). No setting of VCTRL and code at typical holds its highest point inside 5.5 to 7.0 GHz by 1 dB or more over the rest of the band (trim search, typical), and lowering the filter corner to 5.5 or 5.0 GHz gave no more than 0.82 dB (trim searches on a copy of the circuit). The flat top came from a burst that was shaped by the buffer's enable rather than by the ring, as in the case above. After the rebuild the eight samples at typical peak between 6.12 and 6.43 GHz (pulse bench with eight mismatch samples, schematic core, typical trim row of the first search on the rebuilt circuit).

Burst timed by the enable, not by the ring
------------------------------------------

With the buffer's stage one enabled by TOSC, s1 fell as soon as TOSC rose, because OSC idles at VDD, so DRV made one pulse of 150 to 230 ps from TOSC's rise to OSC's first fall, whose first spectral null lay in band. The enable block now sets EN at OSC's first fall and clears it one ring stage ahead of OSC's second fall, and stage one is gated by EN on a port of its own. A trigger input stage squares TRIG before the glitch generator, and the enabling pulse was lengthened so that it outlasts EN at every corner (see "Power over the limit with long enabling pulses" for its final widths).

Enable set too late
-------------------

The first enable block set EN through an inverter, a latch, a second inverter, a NAND and a driver. EN reached mid-supply 190 ps after OSC's first fall at typical, by which time OSC had risen again, and s1 dipped only to 0.72 V (pulse bench, typical). The inverter in this kit has an FO4 delay of 55 ps at typical (a four-stage chain of 1 um to 64 um inverters, 55 ps falling and 56 ps rising), so five gates take longer than the three ring stage delays that OSC stays low. EN is now driven by one inverter from the latch node a_n, which OSC pulls down through a single inverter and a three-device stack. On the extracted core at the typical trim row EN still reaches mid-supply 102 ps after OSC's first fall, only 7 ps before OSC rises again, and it falls 143 ps after n2's second rise, 3 ps before OSC's third rise (trim search, typical, VCTRL 0.5 V, code 1). One DRV pulse results, from 3.797 to 3.884 ns, but the enable's timing margin on the drawn core is a few ps and stays open.

Enable cleared too late
-----------------------

Clearing EN at OSC's second fall left it high into OSC's next rise: at typical EN fell 80 to 100 ps after the fall while OSC rose again 80 ps after it, and s1 made a second dip that put a second pulse on DRV (pulse bench, typical). The latches that end EN now take the ring's node n2, which moves one stage ahead of OSC, so EN clears near OSC's second fall. At slow_1p08V_85C with VCTRL at 0 V the first version of that latch, with 4 um devices in its set stack, brought its output only to 0.8 V and b_n only down to 0.5 V, and EN stayed high until the next rise of n2 (pulse bench, VCTRL overridden). The set stacks are now 12 um and 8 um wide.

Buffer could not follow the ring
--------------------------------

With stage one at 24 um by 48 um and stage two at 160 um by 100 um, s1 dipped only to 0.62 V inside OSC's high time and DRV reached 30 mV (pulse bench, typical). Stage two's gates present about 2 fF per um, so stage one worked into a fanout near five while OSC stayed high for about 130 ps. The ring stages were raised to 36 um by 72 um, later 48 um by 96 um, and stage one to 48 um by 48 um, so each stage drives a fanout near two.

DRV too narrow at the fast corner
---------------------------------

At fast_1p32V_m40C the ring must be starved hard to slow it, and its virtual supply VR then sags, so OSC's high level stayed near 0.8 V while stage one's PMOS sits on VDD. With stage one's PMOS twice its NMOS, that PMOS stayed half on and DRV was 54 ps wide at a ring stage delay of 41 ps, against 88 ps at typical for the same delay (pulse bench, VCTRL overridden). Stage one's NMOS is now as wide as its PMOS, which lowers its trip point below OSC's starved high level.

Amplitude spread over the corners
---------------------------------

With stage two driving the filter directly, OUT reached 800 mV at fast_1p32V_m40C with a line-formula PSD of -39.8 dBm/MHz, while at slow_1p08V_m40C DRV did not reach mid-supply (pulse bench, VCTRL overridden at both corners). The filter is a Butterworth section for a 50 ohm source, and stage two alone is about 15 to 45 ohm over the corners. A 26 ohm rppd in series at the filter's input completes the source resistance, which halves the spread, keeps the filter's own shape and lets a stronger stage two drive DRV past mid-supply. At fast_1p32V_m40C the peak-to-peak output then fell to about 260 mV at 6.3 GHz with -48 dBm/MHz (pulse bench, VCTRL 0.9 V, code 3).

OSC above VDD after the burst
-----------------------------

When TOSC falls, M5 pulls n1 to VDD within about 40 ps, and that edge couples through the ring stages' gate-drain capacitance onto OSC and n2, which were held only through the 8 kohm Rosc or a half-on PMOS. n2 reached 1.375 V at typical with code 2 and stayed more than 20 mV above VDD for 790 ps, and OSC and n2 took 3 to 7 ns to return within 20 mV of VDD after a burst that ended with OSC low, so OSC was still 73 to 89 mV low at the next 200 MHz trigger (pulse and trigger benches run for 20 to 30 ns at each corner). The overshoot itself is harmless, but the slow recovery is not. A 12 um PMOS on each of n2 and OSC, gated by TOSC, now returns them to VDD within 0.33 ns of TOSC's fall at every trim row, the worst overshoot is 97 mV for 88 ps, and nothing is left at the next trigger (same runs on a copy of the ring). A 4 um pair also returned the nodes, but left 133 mV of overshoot on n2 at slow_1p08V_85C.

Enable block carried the last burst
-----------------------------------

The inner nodes of the enable's set stack floated between bursts, at 0.06 V after the operating point and 0.45 V after a burst, so the first EN after idle set later than the next one. At slow_1p08V_85C two bursts 6 ns apart peaked at 6.60 and 7.52 GHz (trigger bench). A 0.5 um NMOS now holds the stack's lowest node at VSS while TOSC is low, and a 0.5 um PMOS holds latch c's stack node at VDD.

Stage one's loop nearly lost its gain at the fast corner
--------------------------------------------------------

With Rf of about 10 kohm, the loop gain of stage one at fast_1p32V_m40C was 0.24 dB at low frequency, so the unity-gain crossing nearly vanished (stability bench). OSC is driven by a ring stage of a few hundred ohm, so only a small share of s1 returns through Rf. Rf was halved to about 5 kohm, which gives 5.1 dB of low-frequency loop gain and a phase margin of 117 degrees there (stability bench, fast_1p32V_m40C).

Trip point of stage two against the corners
-------------------------------------------

Stage two's trip point moves DRV's width the same way at every corner, while the corners need opposite moves. With the PMOS ten times the NMOS (trip high), DRV's fall at slow_1p08V_85C was slow and DRV was 160 to 200 ps wide at the fastest ring, so the peak lay near 4.7 GHz or jumped to 9 GHz (pulse bench, schematic core, VCTRL overridden). With the NMOS at 100 um against a 160 um PMOS (trip low), DRV was too narrow at fast_1p32V_m40C, whose lowest peak was 7.24 GHz, and the slow corners peaked at 5.5 GHz at best (same runs). The plan's mechanism resolved it: DRV now ends two stage delays after it begins, because EN clears at n2's second rise and a 32 um pull-up on s1 ends the pulse there, and stage two's trip sits near a third of VDD (50 um NMOS, 180 um PMOS). The spectral peak then reaches 5.8 to 6.0 GHz at the slow corners with VCTRL at 0 V and 6.57 GHz at the fast corner with VCTRL at 0.95 V and code 3 (same runs). The ring stages were widened to 48 um by 96 um, which made the slow corners' fastest ring about 6 % faster.

Enable latches lost to their keepers
------------------------------------

On the extracted core at slow_1p08V_85C, latch c rose to 1.0 V and then sagged to 0.5 V when b_n began to fall, because b_n's edge coupled back through the gate of its 8 um stack device onto c, which only a 0.5 um keeper held. b_n then stalled at 0.5 V, EN stayed high until the next rise of n2, and DRV made a runt and then a second, full pulse (trim search on the extracted core, VCTRL 0 V, code 1). The keepers were raised to 1 um and the set stacks to 12 um and 24 um. The first try then lost the burst entirely at two codes, because a 1 um reset device could no longer win against a 1 um NMOS keeper after the operating point (pulse bench, slow_1p08V_85C, code 1, and fast_1p32V_m40C, code 2). The reset devices are now 2 um to 4 um and the NMOS keepers 0.5 um.

Power over the limit with long enabling pulses
----------------------------------------------

With the wider ring the ring runs for the whole enabling pulse, and the typical trim row of the time (code 3, 1070 ps) drew 1.38 mW at 100 MHz against the 1.2 mW limit (power bench, typical, schematic core). Code 0 was cut to about 540 ps at typical, which draws 0.89 mW (same bench at code 0). The fast corner's slowest usable ring needs a longer pulse than that, so the bank steps were raised to about 190 ps at typical and 120 ps at the fast corner, where code 3 then lasts 715 ps (bank bench, typical and fast_1p32V_m40C, schematic core). The plan's widths of 650 to 950 ps at typical became 540 to 1100 ps, and TRIG's minimum high time grew to 2.2 ns, because code 3 lasts 1.87 ns at slow_1p08V_85C (bank and trigger benches).

Slow corners out of reach on the extracted core
-----------------------------------------------

On the schematic with the last circuit the slow corners reached a spectral peak of 5.8 to 6.0 GHz with VCTRL at 0 V (pulse bench, schematic core, VCTRL overridden). The drawn core puts 56 to 66 fF of wiring on each of the ring's loop nodes, most of it inside the kit's own device drawings of the 48 um by 96 um stages (a stage alone extracts to about 21 fF on its drain and 14 fF on its gate), and this slows the ring by about 10 %. At slow_1p08V_85C the ring's stage delay then cannot fall below 46 ps, DRV stays 80 ps wide or more, and the peak in the region where DRV makes one clean pulse reaches 5.23 GHz at most (trim search on the extracted core, before the amplitude rule was added). Below VCTRL 0.2 V the ring is fast enough, but EN then clears after OSC's next rise, and DRV makes a merged pulse of 150 to 180 ps whose peak lies near 8 GHz. Three designs were tried for these corners, each described above: stage two's trip point high, low, and the two-stage-delay pulse with the wider ring. The spectral peak at the slow corners stays open in the pending list with its best figure.

Operating point failed in the trim search
-----------------------------------------

At slow_1p08V_m40C with code 3 and VCTRL at 0.05 V, ngspice found no operating point on the extracted core and its transient fallback stopped on a step too small at the bond wire's node (trim search). The search used to end at the first such point. It now records the point as rejected, with ngspice's message, and goes on, and it fails only when every point of the grid stops this way.

Enable edges a few picoseconds from OSC's
-----------------------------------------

With stage one on OSC, EN has to rise inside OSC's first low phase and fall inside its second, each a window of three stage delays that opens at the OSC fall which triggers it. The enable's set path (OSC's inverter, the three-device stack on a_n, the EN driver) takes 104 ps and its clear path from n2's rise 144 ps, both about three stage delays of 34 ps, so on the extracted core at typical EN rises 7 ps before OSC's rise and falls 3 ps before OSC's next rise (pulse bench, typ_1p20V_27C). In the core_pulse bench, whose TOSC comes from a kit buffer, OSC's first low phase lasts 97 ps instead of 109 ps, EN rises 7 ps after OSC's rise, DRV is cut to 58 ps and the core alone peaks at 7.08 GHz against 6.36 GHz in the whole circuit with the same trim row (core_pulse and pulse benches, typical, extracted core). The plan's budgets of a set delay under 3 td and a clear delay under 2 td are not met on the extracted core. The pulse bench now prints en_margin_ps, the distance of EN's edges from OSC's: 3.0 ps at typ_1p20V_27C, -50.5 ps at slow_1p08V_85C, 28.9 ps at slow_1p08V_m40C and 70.1 ps at fast_1p32V_m40C (pulse bench at each trim row, extracted core).

Stage one on n2 was tried, since n2 leads OSC by one stage delay: the DRV pulse became n2's second high phase of the burst, and the same enable then set and cleared about a stage delay inside n2's low phases. Rf had to drop to about 1.6 kohm, because n2 also drives stage three, whose Rosc3 appears at n2 divided by that stage's gain; with about 5 kohm the stability bench found -2.5 dB of loop gain and no unity-gain crossing at typical, and with 1.6 kohm 1.4 to 11.9 dB over the corners. The trim search on the extracted core then chose VCTRL 0.3 V and code 1 at typical, 6.00 GHz with EN's edges 11 ps or more inside n2's low phases. At fast_1p32V_m40C, though, DRV was only 58 to 74 ps wide wherever EN's edges lay inside n2's low phases, and a ring slow enough to widen it put EN's set inside n2's first high phase, so no point met the trim rules and the best peaked at 7.50 GHz, above the spectral_peak row (trim searches at typ_1p20V_27C and fast_1p32V_m40C, extracted core). A slower inverter on OSC (3 um and 6 um) made latch c miss n2's low phase at typical, so EN cleared one ring period late and DRV made two pulses (core_pulse bench, typical, extracted core). Putting that inverter on the ring's virtual supply moved EN's set later where the ring is starved, 4 ps inside n2's low phases at the fast corner with VCTRL 0.9 V against -20 ps before, but left only 2.6 ps at typical with VCTRL 0.3 V (core_pulse bench, schematic core). Stage one stays on OSC, and the enable's margin stays open in the pending list.

A two-stage-delay gate for the slow corners
-------------------------------------------

A fourth design for the slow corners gated stage one with the ring's n1, which is low for the first two of n2's three high stage delays: an inverter on n1 drove a PMOS pull-up on s1, so DRV ended as n1 rose. On the schematic core at slow_1p08V_85C, with an inverter of 20 um and 40 um and a 128 um pull-up, DRV was 42 to 88 ps wide over VCTRL from 0 to 0.4 V and the peak reached 5.90 GHz at most; at slow_1p08V_m40C it reached 5.47 GHz. DRV's edges at those corners are slow enough that a narrower pulse raises the peak very little. At the fast corner the same gate made DRV so short that the peak stayed above 7.49 GHz unless the ring was starved, and a starved ring put EN's edges inside n2's high phases (core_pulse bench, schematic core, VCTRL set by hand). The same gate on the plan's arrangement, stage one on OSC with an inverter on n2, lost the slow corners at the enable: at slow_1p08V_85C EN rose 146 ps after OSC's first fall, 7 ps after OSC's rise, so DRV stayed under mid-supply (same bench). Neither was kept, and the spectral peak at the slow corners stays open in the pending list.

VCTRL's gate node drifts in a train
-----------------------------------

The first burst after 2 us of idle crossed zero 22.2 ps away from a steady 200 MHz burst at slow_1p08V_m40C and 18.1 ps at fast_1p32V_m40C, against the 15 ps of wakeup_timing (CI run). In the wakeup bench at slow_1p08V_m40C, rerun with the ring's inner nodes saved, VR returned to 1.080 V before every trigger, but vgate, the gate of the header M6 behind its 10 kohm rppd and 100 fF cap to VDD, dipped from 0.400 V to about 0.341 V in each burst, as VR fell to 0.92 V through M6's gate-drain capacitance, and drew charge from VCTRL's 10 kohm source meanwhile. It climbed to 0.4148 V over the eight bursts of the train, while VCTRL's pin rose to 0.4070 V; after the idle gap both were back at 0.400 V. The train's bursts, on a header that conducts less, crossed zero 16.6 to 22.2 ps later than the first burst after idle, and their peak-to-peak fell from 135.0 to 129.6 mV. Two sizes of the gate cap were tried on a copy of the extracted netlist. With 300 fF the error fell only to 19.6 ps. With 1 pF the drift fell to 4.3 mV, but vgate no longer dipped during the burst, the ring ran weaker, and the steady burst's peak-to-peak fell to 116.9 mV, under the amplitude row, so the measure refused it (wakeup bench, slow_1p08V_m40C, extracted core with the cap edited). A third try went at the length of the dip instead: the ring ran on until TOSC fell, 1.8 ns at slow_1p08V_m40C with code 3, so the footer was put in series with two parallel 192 um NMOS on the enable's b_n and on EN, to stop the ring once EN clears. The ring then slowed as b_n fell before EN did, EN's fall moved into OSC's high phase (en_margin_ps -88 ps at typical, -128 ps at slow_1p08V_m40C) and DRV made two pulses at the slow and fast corners (pulse bench at each trim row, extracted netlist edited by hand), so the wakeup bench was not run on it. The cap stays at 100 fF, the ring runs for the whole of TOSC, and the row stays open in the pending list.

A fourth try cut the gate resistor rg from about 10 kohm to about 1 kohm, since the charge that the gate gains in each burst leaves through rg and VCTRL's 10 kohm source together, so its offset in a train scales with their sum. The crossing error fell to 14.4 ps at fast_1p32V_m40C, which meets the row, and to 18.4 ps at slow_1p08V_m40C, which still misses it (wakeup bench, extracted core, before the CI run). The pulse bench moved the spectral peak by 0.05 GHz or less at the four trim rows. rg stays at about 1 kohm, and wakeup_timing stays pending at slow_1p08V_m40C. The trim searches were not run again after this change, so their records predate it.

Stage one's loop at fast transistors with worst-case resistors
--------------------------------------------------------------

With Rf of about 5 kohm, stage one's loop gain at fast transistors with wcs resistors and capacitors (1.32 V, -40 C) stayed at -0.67 dB, so the stability bench found no unity-gain crossing (make crossings). At that crossing the wcs rppd raises Rf while the fast ring stage that drives OSC has its lowest output resistance, so the share of s1 that returns through Rf is smallest there. Rf was shortened to 8 um, about 4 kohm. The loop then has 3.97 dB of low-frequency gain and a phase margin of 125 degrees at that crossing, and 92 to 112 degrees at the four corners (stability bench, schematic buffer). The pulse bench at each corner's trim row moved the spectral peak by 0.015 GHz or less and EN's margin by 2.6 ps or less (extracted core), and the trim searches at the four corners and at fast transistors, 1.08 V and 85 C, run again with the new Rf, chose the same rows.

No operating point at slow transistors with best-case passives
--------------------------------------------------------------

With Rf of about 4 kohm, ngspice found no operating point for code 0 in the bank bench at slow transistors with bcs resistors and capacitors (1.08 V, -40 C). Newton, gmin stepping and source stepping all failed, and the transient start-up stopped on a step too small at the bond wire's node, while codes 1 to 3 converged through gmin stepping (make crossings). The same deck with rshunt of 1 Tohm on every node converged at once. The crossing configuration now sets rshunt=1e12, which adds about 1 pA a node. The locked corners did not need it, and their configuration is unchanged.

Broad filter passed the pulse's shape into the peak
---------------------------------------------------

With the Butterworth section at 6.5 GHz behind 26 ohm, every corner's pulse width and edge rate reached the spectral peak: 5.26 GHz at slow_1p08V_85C and 7.29 GHz at slow_1p08V_m40C at their trim rows (CI run of commit 480fd29). The filter is now a selective section behind about 35 ohm of rppd: C1 of about 0.20 pF, a 1.8 nH shunt inductor and C2 of about 0.15 pF, whose response from DRV peaks near 6.9 GHz at typical (6.74 to 7.18 GHz over the corners, model bench in the CI run of commit fe36c0e) and puts the burst's peak near 6.3 GHz for a 100 ps pulse. On the extracted core, with the landed ring, enable and buffer, it gave 5.77 GHz and 133 mV at slow_1p08V_85C (VCTRL 0.25 V, code 2), 6.26 GHz and 144 mV at slow_1p08V_m40C (VCTRL 0.2 V, code 3), 6.39 GHz at typ_1p20V_27C (VCTRL 0.5 V, code 1) and 6.60 GHz with a line-formula PSD of -45.2 dBm/MHz at fast_1p32V_m40C (VCTRL 0.9 V, code 3) (pulse bench with VCTRL and code set by hand). The 1.9 nH of the plan's table put the slow corners 0.1 to 0.2 GHz lower on the schematic core. The trim rows were searched again with this filter.

Trim searches in parallel raced in the kit's PCell library
----------------------------------------------------------

Four `make trim` runs started together each ran layout/core.py, and one stopped with FileNotFoundError on a temporary file that the kit's PCell library writes under /tmp and removes again. A second start, alone, drew the core. Parallel trim searches are started one after the other, each once the core is drawn.

An n2-gated buffer and a ring that stops, tried on the schematic
----------------------------------------------------------------

The plan's fix for the slow corners, a buffer whose DRV runs from OSC's rise to n2's second rise through a gate on n2, an enable timed in stage delays and a ring that stops once the pulse is made, was built on a copy of the schematic core and run in the pulse bench at the four corners with VCTRL set by hand (0.5 V at typical, 0 V at both slow corners, 0.9 V at the fast corner), outside CI. Its energy per burst came from the same circuit at typical with each block on a supply of its own. None of its versions met every target, and none was kept.

The limit is the gate delay against the stage delay. An inverter with a fanout of three takes 43 ps at typical in this kit (a five-stage chain, 44 ps falling and 42 ps rising), and a gate presents about 1.7 fF per um of width, while the ring's stage delay at the trim points is 36 to 50 ps. Every gate between a ring edge and the node it must move therefore costs about one stage delay, and at the slow corners, where the ring runs unstarved, slightly more. The set path of the landed enable (an inverter on OSC, a stack on a_n and the EN driver) took 32, 28 and 31 ps at typical, 2.7 stage delays in all.

- Stage one as a three-device stack on OSC, on an inverted n2 and on EN, with EN set through three gates: EN rose 2.45 to 4.15 stage delays after OSC's first fall, inside OSC's first high phase, and DRV was a runt or came a ring period late.
- The same stack with EN set by a PMOS stack from OSC in one gate: EN's set delay was 1.27, 1.44, 1.39 and 0.77 stage delays at typical, slow_1p08V_85C, slow_1p08V_m40C and the fast corner, but its clear delay after n2's second rise was 3.39, 3.84, 3.87 and 1.69, over the window's 3 at three corners. DRV was 102, 121 and 123 ps wide at a stage delay of 38.9, 49.7 and 50.9 ps, about 21 ps more than two stage delays, because the inverter on n2 adds its own delay to the falling edge only. The slow corners peaked at 5.76 and 5.75 GHz, and DRV rose in 63 and 77 ps there. The energy per burst at typical was 13.1 pJ (ring 6.6, buffer 3.3, enable 1.7, glitch 1.3, trigger input 0.1), 1.31 mW at 100 MHz against the 1.2 mW row. With EN driven lighter, EN reached only 0.73 V at slow_1p08V_85C and s1 fell 100 ps after OSC's rise.
- The gate on n2 as a NOR with EN's inverse, so that it switches once a burst and stage one needs two devices only: EN and its inverse must both settle within the two stage delays from OSC's first fall to n2's fall, and at both slow corners the inverse came after n2 had fallen, so DRV made no pulse at all. Feeding the gate's PMOS from EN itself left EN to charge the gate's 400 fF through the set stack, and the gate reached 0.3 V.
- An enable armed by n2's first rise meets that deadline with three stage delays to spare, but its set then comes 0.3 to 0.7 stage delays before OSC's first fall, outside the plan's window of -0.5 to 2.5 less the half-stage margin.
- A transmission gate of 4 um in front of stage one, to delay OSC by about the inverter on n2, delayed it by more than a stage delay, and DRV made no pulse.

Stopping the ring once the enable is done worked in each version and ended the ring about 13 stage delays after TOSC's rise, but the ring alone still drew 6.3 to 6.6 pJ a burst at typical, because OSC and n2 carry the buffer's and the enable's gates on top of the next ring stage. None of these versions was kept.

An n2-gated core, drawn
-----------------------

A second attempt drew the n2-gated core and simulated its extraction, because the schematic had run without the 56 to 66 fF of wiring that each loop node carries on the drawn core. Stage one was a stack of three NMOS on OSC, on g (an inverter on n2) and on EN, with PMOS pull-ups on each. EN was set by a PMOS stack on OSC and on an armed state, in one gate after OSC's first fall. It was cleared by an NMOS stack on oscb, an inverter on OSC, and on that state, one gate after OSC's second fall. The state was armed once OSC rose with EN high, so it could only follow oscb's fall. The ring stopped once EN had cleared. The runs were the pulse, power and core_pulse benches, outside CI.

On the schematic at the landed trim rows (VCTRL 0.55, 0.25, 0.2 and 0.9 V) every corner made one DRV pulse, and the set and clear delays lay half a stage delay inside their windows: 0.69 to 1.42 td for the set and 1.19 to 2.81 td for the clear. With VCTRL set by hand to 0.5 V at typical, 0 V at both slow corners and 0.82 V at the fast corner, eight mismatch samples at typical gave 1.19 to 1.26 td and 2.42 to 2.48 td, the core alone peaked at 6.10 to 6.37 GHz at the four corners, and the circuit drew 1.12 mW at typical. The drawn core was run with those hand-set values too.

The drawn core failed at both slow corners. With VCTRL at 0 V the ring's stage delay rose from 48 ps to 53 ps. A pulse two stage delays long then passes through two gates of about one stage delay each, so its shape at DRV depends on how far s1 falls before g ends it, and that depended on EN's drive. EN was charged by the set stack only during OSC's first low phase. With a 32 um set stack, DRV was a runt of 0.58 V at slow_1p08V_85C, and with the stack's NMOS widened to 128 um EN reached only 0.82 V there. With a 48 um set stack, DRV was 144 to 151 ps wide and the slow corners peaked at 5.19 and 5.04 GHz. A stronger stack or a stage two with its trip point above mid-supply moved the typical corner to 1.16 to 1.23 mW, against the 1.2 mW row.

Three other versions failed as well:

- The gate on n2 as a NOR with EN's inverse, so that stage one needs only two devices, made no DRV pulse at either slow corner. EN rose 79 ps after OSC's first fall, and n2 fell 21 ps later, before EN's inverse could turn the gate on.
- OSC restored to VDD through two inverters before stage one, with n2 through three, gave DRV no pulse at typical. Every added gate cost about one stage delay.
- PMOS devices gated by OSC conduct in the fast corner's starved run, where OSC's high level is VR, 0.85 to 0.9 V against 1.32 V, and a done node behind such a stack crept to 0.27 V. An armed state set from g rose before oscb had fallen, and EN then cleared 1.71 stage delays before n2's second rise, so DRV made no pulse.

The drawn n2-gated core was not kept, and the rows stay in the pending list with this second attempt's figures.

An enable one gate from OSC's falls, on the landed buffer
---------------------------------------------------------

A third attempt kept the landed ring and buffer and gave them the second attempt's enable without the gate on n2 and without the ring's stop: EN set by a PMOS stack on OSC and the armed state, one gate after OSC's first fall, and cleared by an NMOS stack on oscb and that state, two gates after OSC's second fall. The runs were the pulse bench with the ring's inner nodes saved, on the schematic core at the landed trim rows, outside CI. Every corner made one DRV pulse. The set delay read 0.75 to 1.47 td and the clear delay 1.59 to 3.04 td, so both lay inside their windows at every corner, though the clear only 0.47 and 0.46 td inside at the two slow corners.

DRV then followed OSC's whole high phase at the slow corners: 140 ps and 144 ps wide at slow_1p08V_85C and slow_1p08V_m40C, with peaks at 5.25 and 5.20 GHz, under spectral_peak's 5.5 GHz. The landed circuit in the same bench gives 111 ps and 117 ps and 5.79 and 5.73 GHz there, because its EN rises as OSC rises (2 ps before it at slow_1p08V_85C) and so cuts DRV's start; the slow corners' peak rests on the landed enable's lateness. With VCTRL at 0 V, the fastest ring, the new enable gave DRV 123 ps and 129 ps wide, 5.57 and 5.49 GHz and 133 mV and 146 mV at the two slow corners (same bench and core). The drawn core slows the ring by about 10 %.

Two ends of DRV taken from the ring with no gate between were tried on the same bench:

- A 64 um PMOS on n1 pulling s1 up. n1 falls one stage delay after OSC rises, so the pull-up met stage one's fall, and DRV stayed under 0.08 V at every corner.
- An NMOS source follower from VDD on n2 pulling s1 up as n2 rises, two stage delays after OSC. With 48 um, DRV was 132 ps and 137 ps wide at the slow corners (5.33 and 5.25 GHz). With 144 um the load on n2 slowed the ring to 53 and 54 ps a stage there, DRV was 133 ps and 141 ps (5.13 and 4.97 GHz), and the typical corner's peak-to-peak fell from 236 mV to 201 mV. DRV fell in 61 to 75 ps at the slow corners.

None was kept. This is the third recorded attempt at a DRV pulse two stage delays wide with an enable timed in stage delays. Each way of ending the pulse at n2's second rise passes through a gate, or fights stage one, and either takes about one stage delay at the slow corners, where two stage delays are the whole pulse. The rows stay in the pending list with the landed circuit's figures as their best.

Minimum TRIG times of 2.0 ns and 2.0 ns
---------------------------------------

With TRIG's minimum high and low times cut from 2.2 ns and 2.5 ns to 2.0 ns each, the sum that a 200 MHz trigger with an uneven duty cycle needs, the trigger bench with code 3 kept the second of two closely spaced bursts within 0.02 GHz and 1.6 % of the reference at typ_1p20V_27C, slow_1p08V_85C and fast_1p32V_m40C, but at slow_1p08V_m40C its peak moved by 0.145 GHz, over the bench's 0.1 GHz (trigger bench by results/trigger/run.sh, with the trim rows of the time, before the searches with the selective filter had finished). Both bursts had the same DRV timing within 2 ps; the second one follows a burst in which the ring ran for the whole of TOSC, 1.83 ns at that corner, and the header's gate and the supply had not recovered in 2.0 ns. With the times left at 2.2 ns and 2.5 ns and the final trim rows, the same case still moved by 0.130 GHz at slow_1p08V_m40C, where the spectrum's top is flat enough that a 2 ps wider DRV moves its highest point, and kept within 0.02 GHz and 1.4 % at the other three corners (results/trigger/results.txt as committed in 71b7249). The times stay at 2.2 ns and 2.5 ns, and both the 4.0 ns sum and the trigger bench at slow_1p08V_m40C stay open until the ring stops once the pulse is made.

A TRIG high time that ends TOSC after the pulse
-----------------------------------------------

Since TOSC falls as soon as TRIG does, a TRIG high time shorter than code 3's TOSC cuts TOSC short. If TOSC still outlasts EN's clear, the burst is unchanged and the ring runs for less time. The trigger bench was run with TRIG's minimum times at 1.5 ns high and 2.0 ns low, 3.5 ns in all, on a copy of the landed circuit outside CI. The second of the two closely spaced bursts stayed within 0.027 GHz and 1.3 % of the reference at typ_1p20V_27C, 0.053 GHz and 0.83 % at slow_1p08V_85C and 0.023 GHz and 1.6 % at fast_1p32V_m40C. At slow_1p08V_m40C it moved by 0.141 GHz, over the bench's 0.1 GHz, with its peak-to-peak within 0.04 %. Its DRV was 1.5 ps wider than the reference's and its stage delay 0.15 ps longer, so the header had still not recovered from the first burst. The first burst there, with DRV's width equal to the reference's within 0.01 ps, moved by 0.023 GHz because the shorter TOSC stopped the ring earlier. The top of the spectrum at that corner is flat enough that a picosecond of DRV moves its highest point by about 0.1 GHz. A longer low time did not help, since the header recovers over several nanoseconds: at slow_1p08V_m40C with a 1.0 ns high time, low times of 2.0, 2.1 and 2.2 ns moved the second burst by 0.099, 0.099 and 0.103 GHz. A high time of 1.0 ns, which still leaves TOSC 107 ps past EN's clear at fast_1p32V_m40C, shortened the ring's run enough: with 1.0 ns and 2.0 ns the second burst moved by 0.099 GHz at slow_1p08V_m40C and by 0.027 GHz or less at the other corners (results/trigger/results.txt, trigger bench by results/trigger/run.sh on commit c2a4cf5). TRIG's minimum times are now 1.0 ns and 2.0 ns. The margin at slow_1p08V_m40C is 0.001 GHz.

Trim searches cut off by the bench's time limit
-----------------------------------------------

Five trim searches started together, each with eight ngspice runs at a time on an eight-core machine, took about 50 seconds a point on the extracted core, and the searches at typ_1p20V_27C, slow_1p08V_85C and fast_1p32V_m40C reached the trim bench's 60 minute limit with 84 to 89 of their 88 to 108 points done, so they wrote no grid. `make trim` then copied nothing and emptied the corner's record, which the trim table refused. The target now stops with a message and leaves results/trim alone when a search leaves no grid, and the three searches were run again one after another, about 10 to 15 minutes each.

Best rejected trim row outside the specification
------------------------------------------------

With the enable's windows added to the trim rules, no point at slow_1p08V_m40C met every rule, and the search took the rejected point with the fewest reasons: VCTRL 0.55 V and code 3, whose peak of 5.30 GHz and peak-to-peak of 101 mV miss the specification's own limits, over VCTRL 0.2 V, which peaks at 6.26 GHz with 144 mV and misses three trim rules (trim search, slow_1p08V_m40C). A rejected row must first meet the specification's limits, then have the fewest trim-rule misses, and among those the smallest code within 50 MHz of the nearest peak wins, as for an accepted row; at typical the code 2 point that was 8 MHz nearer 6.25 GHz then gives way to code 1, whose shorter TOSC draws less power. The rows were chosen again from the recorded grids with `make rechoose`.

A ring that stops, on the landed enable
---------------------------------------

The ring's stop was also built on its own, with the landed enable and buffer, and the core drawn for it. The ring's footer, precharge and pull-ups took a net run, which the enable made as TOSC and not (b and EN low) through two nands and an inverter of 48 um and 96 um that drives the footer. M6's gate cap was doubled to about 200 fF, and TRIG's minimum times were set to 2.1 ns and 1.9 ns. The runs were the pulse, power and trigger benches, outside CI.

The first version of the stop took EN's state from a_n, the node that drives EN. The extra 24 fF on a_n delayed EN's set by about 20 ps, to 3.33 stage delays after OSC's first fall at slow_1p08V_m40C, inside OSC's first high phase. DRV then made two pulses there, and at slow_1p08V_85C it was a runt that peaked at 7.15 GHz. An inverter on EN in its place restored the landed timing. At the landed trim rows the drawn core then gave 6.15 GHz and 215 mV at typical, 5.81 GHz and 131 mV at slow_1p08V_85C, 5.83 GHz and 140 mV at slow_1p08V_m40C and 6.52 GHz and 250 mV at the fast corner, with one DRV pulse at each.

The stop did not pay for itself. At the typical row the ring ran only about 100 ps less, while the run driver and its nands switch the footer's 330 fF and their own gates in every burst. The circuit drew 1.156 mW against the landed 1.050 mW (power bench, drawn core, typical row). A driver a third that size, with an inverter of 16 um and 32 um and nands of 8 um and 6 um, drew 1.12 mW. With M6's gate cap back at 100 fF it drew 1.127 mW, so the cap was not the cause (same bench, core redrawn for each). With the smaller driver the ring started later against TOSC, and TOSC's margin over EN's clear at typical fell from 100 ps to 38 ps. The longer TOSC codes that the stop was meant to allow, 843 to 1135 ps at typical with a 400 fF base cap, raised that to 1.19 mW. The glitch's delay node then ramps for longer, and inverter three conducts through the ramp. On the schematic core with those codes and the first version of the stop, TRIG at 2.1 ns and 1.9 ns moved the second burst by 0.008 GHz or less and its peak-to-peak by 0.93 % or less at the four corners (trigger bench with code 3). A planted slip that gave the stop's nand EN in place of its inverse left the ring running for the whole of TOSC, and no row of the core alone caught it (core_pulse bench with the patch). The stop was not kept, because it costs more energy at typical than it saves, and its rows stay in the pending list.

Best rejected trim row cut short by TOSC
----------------------------------------

A trim search on the stopping ring with the longer codes, at typ_1p20V_27C, ranked first a point at VCTRL 0.85 V and code 3 over the points near 0.55 V. The 0.85 V point had three reasons against it. The points near 0.55 V missed only the enable's two windows, but they also missed them at their two VCTRL neighbours, which made four reasons. At 0.85 V the stage delay is 111.5 ps and TOSC falls 216.5 ps before EN clears. DRV is 201 ps wide and peaks at 6.84 GHz, so the glitch rather than the enable ends the pulse. A rejected row now comes from the points whose TOSC outlasts EN's clear by a stage delay, ahead of the count of reasons. On the recorded grids of the landed circuit the rule picks the same four rows (`make rechoose` at each corner).

Release held back by a small inverter
-------------------------------------

With the ring's footer split, the footer of stages one and three (144 um) hangs on tosc_late, the net that also releases M5. Driven by the old 1 um by 2 um and 12 um by 24 um inverters, tosc_late rose 300 ps after TOSC, and OSC's first fall came 446 ps after TOSC's rise at slow_1p08V_85C with VCTRL at 0 V (pulse bench on the schematic core, VCTRL overridden, outside CI). The inverters are now 4 um by 8 um and 16 um by 32 um, which bring the first fall to 289 ps. M5 was cut to 8 um, since it now holds n1 only against Rosc2, and at 4 um n1 sagged to 0.83 V before the release.

Enable too weak for a wide footer
---------------------------------

A stage-one footer of 96 um, tried for a stronger pull-down of s1, loaded EN so that the set stack of two 24 um PMOS raised it only to 0.75 V inside OSC's first low phase at slow_1p08V_85C. The armed latch, whose stack takes EN, then set too late in the high phase, the clear missed its low phase and DRV made two pulses (same bench). The set stack is 32 um, the clear stack 16 um and the footer 80 um, as wide as stage one's input device, and EN then sets 67 to 79 ps after OSC's first fall at the slow corners and 33 to 41 ps after it at the fast one.

Stronger skew did not shorten the high phase
--------------------------------------------

On the schematic core with VCTRL at 0 V, OSC's high phase stayed between 109 and 127 ps at the slow corners over eight skews, 64 um to 120 um NMOS with 48 um to 72 um PMOS for stages one and three and 24 um to 40 um NMOS with 112 um to 200 um PMOS for stage two (same bench, VCTRL overridden). OSC's rise is a slow edge of the low phase, and stage one's fall, the first edge of the high phase, waits for it, so a stronger pull-down gains little. A stronger skew lowered OSC's top instead: with 96/48 um and 24/144 um OSC peaked at 0.96 V at slow_1p08V_85C, DRV was 54 ps wide and reached only 0.84 V, and at the fast corner with VCTRL at 0.8 V DRV was 18 ps wide. Lighter loads and a wider header did no better at slow_1p08V_85C, against 115 ps for the same stages and buffer: M6 at 400 um in place of 288 um gave 112 ps, M8 and M9 at 6 um 115 ps, M5 at 4 um 115 ps, and a buffer stage one of 32 um by 32 um, a third of its load on OSC, 109 ps (same bench). The stages are 72/72 um and 32/144 um, which give 119 and 125 ps at slow_1p08V_85C and slow_1p08V_m40C on the schematic, and 132 and 139 ps on the drawn core, over the design targets of 105 and 115 ps (pulse bench, drawn core, VCTRL 0 V, outside CI).

Stage one's trip set the pulse width
------------------------------------

With stage one's NMOS and footer twice its PMOS (96, 96 and 48 um), s1 fell early on OSC's slow rise and DRV was 142 ps wide at slow_1p08V_85C (5.29 GHz), while with a PMOS stronger than the pull-down (64 um NMOS and footer, 96 um PMOS) DRV followed the slow corners' high phase at 70 to 76 ps but only 38 ps at the fast corner, where a starved OSC reaches 0.96 V of 1.32 V (same bench). Stage one at 80, 80 and 96 um with stage two at 80 um and 144 um gives 87 and 92 ps at the slow corners with 37 ps falls, and 50 ps at the fast corner with VCTRL at 0.8 V.

Fast and slow peaks 0.7 GHz apart
---------------------------------

With that buffer, DRV is about 50 ps at the fast corner and about 90 ps at the slow ones, so the burst peaked 0.7 to 0.8 GHz higher at fast_1p32V_m40C with VCTRL at 0.8 V than at slow_1p08V_m40C with VCTRL at 0 V for every filter tried: inductors of 2.0 to 2.4 nH, C1 of 0.15 to 0.20 pF and C2 of 0.12 to 0.15 pF (same bench). A more selective filter lowered both corners together. An inductor of 2.0 nH centred the two at 6.66 and 5.89 GHz on the schematic core. The drawn core slows the ring at the slow corners by about 10 %, and there 2.0 nH gave 5.73 GHz at slow_1p08V_m40C and 6.62 GHz at the fast corner with VCTRL at 0.8 V, and 1.9 nH gave 5.84 and 6.80 GHz (pulse bench, drawn core, VCTRL overridden). The inductor is 1.95 nH, which leaves both about 0.3 GHz inside the specification's 5.5 to 7.0 GHz, and each outside the trim window of 5.9 to 6.6 GHz.

Stability replica biased off its switching point
------------------------------------------------

The stability bench biased OSC through stage three from a self-biased stage two. With the skewed stages, stage two's switching point lies high and stage three's trip low, so OSC sat at 0.096 V, stage one was off and the loop had -70 dB of gain (stability bench, typical). n2 is now held by a diode-connected replica of stage three, so stage three drives OSC at its own switching point through Rosc3, and the loop has 7.2 dB of gain and 111 degrees of phase margin at typical on the schematic.

Stage one's loop gain at the fast corner, again
-----------------------------------------------

With Rf at about 4 kohm, the stability bench read 1.7 dB of low-frequency loop gain at fast_1p32V_m40C with VCTRL at 0.75 V and 0.6 dB at 0.85 V, where a fast trim row is likely, because the starved header biases OSC low against stage one's trip and s1 sits near VDD (stability bench on the schematic buffer, VCTRL overridden). Rf is now about 3.5 kohm (0.6 um by 8 um, which the drawing takes without moving its ends), which gives 5.0 and 5.7 dB with 122 and 119 degrees of phase margin at 0.85 and 0.9 V. The burst moved by 0.01 GHz or less with the change at fast_1p32V_m40C and slow_1p08V_85C (pulse bench on the schematic core). The typical trim search had already started with the 4 kohm Rf, and the other searches ran with 3.5 kohm.

Planted faults in the new parts
-------------------------------

Three slips in the new parts were tried as planted faults, and none was kept. The enable's clear stack on OSC in place of n1, patched into the schematic alone, made the drawn core's layout and schematic disagree, so its extraction came without the schematic's net names and the pulse bench stopped on a missing vector (CI run of commit 9592e2d). The same slip in the schematic and the drawing together passes DRC and LVS and clears EN in OSC's third high phase, so DRV makes two pulses at typ_1p20V_27C and fast_1p32V_m40C (core_pulse bench on a copy), which the pulse measure refuses. signoff counts a row without a value as an error rather than a fail, so that fault is not caught by a row. Stages one and three entered with stage two's widths, in the schematic and the drawing, give one DRV pulse of 149 to 166 ps, which peaks at 9.30, 8.16 and 8.07 GHz at typical and the slow corners (pulse bench on the schematic core), but the drawn cell with those widths breaks rule M3.b, and one core_pulse run stopped on a timestep too small at the end of its transient. The row stays in the pending list.

Repeated stop time in a record
------------------------------

In one CI run the core_pulse bench at typ_1p20V_27C wrote its stop time of 8 ns three times, and the waveform reader refused the file as spliced (CI run of commit 9592e2d). ngspice repeats the last point when a step lands within rounding of the stop time. The reader now drops repeats of the stop time at the end of a record, and still refuses any time that does not increase inside it.

Burst lost over the upper half of VCTRL
---------------------------------------

With M6 at 288 um and M6f at 6 um, the burst failed once VCTRL came within a threshold of VDD. At slow_1p08V_85C with code 0 it was 143.9 mV peak-to-peak at VCTRL 0.54 V but 3.7 mV at 1.08 V, and with code 3 at 1.08 V it was 68.1 mV and 1.012 ns long (range bench at that corner on commit fc03225). M6's gate drive is VDD minus VCTRL, so near VDD only M6f fed VR. On the schematic core at that corner with VCTRL at 1.08 V, n2's rise and OSC's fall took 343 ps, OSC first fell 565 ps after TOSC rose, and at code 0 TOSC ended before OSC's second high phase, so DRV made no pulse. At code 3 OSC fell only once inside TOSC, and DRV's one pulse began when TOSC's end pulled OSC up (pulse bench on commit ef282bb, VCTRL and code overridden). The trim searches had logged these points only as rejected.

M6f was widened at a fixed total header width, so that it alone keeps the ring inside its sequence at VCTRL = VDD. On the schematic core at the four corners with VCTRL at 0, VDD/2 and VDD and codes 0 and 3, M6f at 48 um still let TOSC fall up to 81 ps before EN's clear at typ_1p20V_27C and gave DRV 140 ps at slow_1p08V_m40C. M6f at 96 um kept DRV to one pulse of 39 to 115 ps at every point, with EN set and cleared inside OSC's first and second low phases, and moved the peak at typical by 0.10 GHz over VCTRL. M6f at 144 um and 192 um moved it by 0.05 and 0.02 GHz (pulse bench on the schematic core of commit 3e6a3c5, header widths, VCTRL and code overridden). M6f is 96 um beside a 184 um M6, drawn as the left 24 fingers of both header rows, and the drawn core keeps its outline.

On the drawn core the range rows then held at the four corners, with 179 mV or more (range bench at each corner on the tree of commit b60f440), and every point of the five trim searches gave one DRV pulse, except one at slow_1p08V_m40C with VCTRL at exactly 0.250 V, where ngspice found no operating point while 0.249 and 0.251 V each gave 208 mV (results/trim, and the pulse bench on commit b60f440 with VCTRL overridden). The fixed header costs tuning range. The peak now moves by only 0.11 GHz over VCTRL at typical with code 1, and the fast corner's DRV is 41 to 48 ps wide at every VCTRL, against 56 ps at its former row (results/trim).
