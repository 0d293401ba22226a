Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. They worked concrete cases by hand, recomputed the budgets and reported the faults they could show. No simulation was run for the review itself. The table keeps each finding with its failing case, its severity, the fix taken into the design and the test or run that covers it. Findings 1 to 9 come from the first review. Findings 10 to 12 come from the waveforms and trim records of the first circuit, and 13 to 17 from a second review of the revised plan, which was worked by hand and with ideal-waveform spectra. Case S1 was found while building the first circuit, and cases S2 and S3 on the drawn core. Findings 18 to 21 come from the landed circuit's waveforms at the four corners with the ring, enable and buffer nodes saved, and 22 to 26 from a third review of the revised plan, worked by hand and with ideal trapezoid pulses through the filter. Finding 27 comes from a reading of the measures and their tests, 28 from the sequencer's routed timing, 29 to 31 from a reading of the sequencer's RTL and benches and a probe of its routed netlist in Icarus, and 32 from a reading of the benches. Findings 33 to 41 come from a fourth review of the plan revised for a skewed ring, worked by hand and on a copy of the landed circuit with skewed stages on the schematic core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Inverters one to three in series make NOR(TRIG_B, TRIG_B delayed) equal to TRIG AND delayed TRIG, a 5 ns level. NMOS-only bank switches charge their capacitors to VDD minus Vtn only, so after 2 us of idle the first code 3 pulse is about 110 ps longer than in a 200 MHz train.
     - high
     - Inverters two and three are fed from TRIG beside inverter one. The bank capacitors sit behind transmission gates, so node B returns them to VDD every cycle.
     - bank bench, widths inside a 200 MHz train and after 2 us of idle for every code; wakeup rows
   * - 2
     - A 50 % waveform at 3.2 GHz has no line at twice the ring frequency. After the high-pass filter the peak lands near 4 GHz or 9.6 GHz.
     - high
     - Withdrawn by finding 10. The burst is one DRV pulse, and the filter's rise against that pulse's roll-off sets the peak.
     - spectral_peak and its mismatch row
   * - 3
     - At slow_1p08V_m40C a switch in series with Rf sits at mid-rail and cannot conduct, so stage one runs open loop.
     - high
     - Stage one is gated by a footer and an output pull-up like the ring, and Rf has no switch. In idle both ends of Rf sit at VDD and DRV idles at VSS.
     - stability bench at every corner; idle_current
   * - 4
     - TOSC is low at every DC point of the whole circuit, so the stability row had no operating point, and a ring held enabled has only its unstable equilibrium.
     - high
     - The stability bench runs on the buffer schematic alone with TOSC held high and OSC from a self-biased replica of ring stage three. A Tian probe between fb and OSC gives the loop gain, and the measure fails with no unity-gain crossing.
     - buffer_stability
   * - 5
     - With 1 nH and 0.5 ohm of bond wire a 100 pF decap leaves 16 to 22 mV of ringing at the next 200 MHz trigger, which moves late crossings by about 19 ps.
     - high
     - The decap holds 40 pF direct and 160 pF behind an rppd of about 3 ohm, so the supply resonance sits near 500 MHz with a Q near 1 at both cap corners (peak impedance 3.4 to 3.7 ohm, computed for the lumped network of bond wire and ideal capacitors, not simulated with the kit devices). VCTRL is filtered to VDD at the gate of M6.
     - wakeup bench with vdd_residue_mv at each trigger; idle_current
   * - 6
     - A burst of 0.4 to 0.7 ns has a -10 dB bandwidth of only 2.1 to 3.7 GHz, so with TOSC of 300 to 600 ps no trim meets the bandwidth row.
     - high
     - Withdrawn by finding 13. The burst is one DRV pulse whatever TOSC's width, and the trim search rejects settings with a -10 dB bandwidth under 4 GHz.
     - bandwidth_10db and burst_duration at every corner; trim search records
   * - 7
     - A 0.6 ns burst of 200 mV reads -40.4 dBm/MHz by the line formula, over the limit.
     - medium
     - The trim search keeps the line-formula PSD of the single pulse at -43.3 dBm/MHz or less, and the line formula is stated as one-sided.
     - pulse bench, psd_line_dbm_mhz as a design figure; psd_in_band
   * - 8
     - A rising-edge register cleared by a falling-edge one drops the second of two ones, so 10110010 gives one bit error.
     - high
     - A rising-edge register toggles on each one, a falling-edge register copies it, and trig is their XOR.
     - function rows with the byte 10110010
   * - 9
     - A first pulse 5 % smaller can lose one lobe under a fixed threshold, and pairing by order then compares crossings 77 ps apart. A missing burst reads 0 of 0.
     - medium
     - Crossings are counted only inside each pulse's own 10 % window, timed from its own TRIG edge and paired by nearest time. The measure fails when counts differ or a pulse is missing or under 120 mV.
     - unit tests of the crossing measure (extra tail lobe in both orders, missing burst, truncated file)
   * - 10
     - Stage one enabled with TOSC drives s1 low at once, since OSC idles at VDD, so DRV made one pulse of 150 to 230 ps from TOSC's rise to OSC's first fall. Its first spectral null lay in band, the spectrum was flat within 1 dB from 5.5 to 8.5 GHz, and one of eight mismatch samples peaked at 8.19 GHz.
     - high
     - The enable block sets EN inside OSC's first low phase and clears it inside the second, so stage one passes exactly one of OSC's high phases and both of DRV's edges come from ring transitions. The ring's stages are skewed so that this high phase, made of the three fast edges, is the pulse (findings 33 to 39). The trim rejects points with other than one DRV pulse or a peak within 0.4 GHz of a limit.
     - pulse bench, drv_pulses and peak_margin_ghz at every corner and mismatch sample; spectral_peak_mismatch; trim records of the peak over VCTRL
   * - 11
     - Inverters one and two of the glitch generator have different trip points, so a TRIG edge of a nanosecond or more moved the first circuit's spectral peak by more than 1 GHz.
     - high
     - The block trigger_input squares TRIG before the glitch generator.
     - trigger bench, peak_shift_ghz and vpp_change_pct of a 2 ns TRIG edge against a 100 ps one
   * - 12
     - TOSC ends as soon as TRIG falls, so a trigger shorter than TOSC cuts the burst, and no minimum trigger width was stated.
     - medium
     - TRIG's minimum high time is 1.0 ns and its minimum low time 2.0 ns, stated in the ports table. A trigger shorter than TOSC ends TOSC, and at 1.0 ns with code 3 TOSC still outlasts EN's clear by 177 ps or more at the four corners (trigger bench by results/trigger/run.sh on commit bcec0e6), so the burst is complete.
     - trigger bench at the minimum high and low times
   * - 13
     - VCTRL holds the ring stage delay while the glitch's inverters are not tuned, so at ss and 85 C every code ended TOSC after OSC's second rise (a second pulse) and at ff only code 3 reached the stop window.
     - high
     - EN ends the pulse whatever TOSC's width. TOSC needs only a lower bound of one stage delay after EN clears, the codes span 540 to 1100 ps at typical (bank bench), and the trim rejects a smaller margin.
     - pulse bench, tosc_margin_ps against stage_delay_ps; trim records
   * - 14
     - A 5.6 GHz peak needs a 117 ps pulse, which at typical the same VCTRL makes 154 to 172 ps, so the peak cannot be monotonic over the whole VCTRL range.
     - medium
     - The trim records the peak over VCTRL at each code and the span over which it moves monotonically while DRV is under 115 ps, and searches the whole range by its rejection rules.
     - trim records at four corners (monotonic_span_code0_ghz to monotonic_span_code3_ghz)
   * - 15
     - The late enable was no port of the buffer, so the stability bench could not enable stage one and found no loop gain.
     - medium
     - EN reaches the buffer on its port en, which the stability bench holds high through 1 kohm. OSC comes from ring_stage instances on a replica header.
     - buffer_stability at every corner
   * - 16
     - A trapezoid fitted to DRV's edges gives 381 mV at OUT against 491 mV for the true waveform, 22 % low, because the filter loads DRV into overshoot.
     - medium
     - The pulse model takes DRV's sampled waveform from the filter-loaded buffer at the corner.
     - model_agreement, with the pulse model (not built yet, listed as pending)
   * - 17
     - trim.spice held only VCTRL and a code, so core_pulse could apply only one TOSC width, which gives a second pulse at ff or cuts the pulse at ss.
     - medium
     - The trim search records each row's TOSC width as measured on the glitch at that corner, and core_pulse uses it. EN makes the core's single pulse independent of that width above its lower bound.
     - core_spectral_peak at every corner
   * - S1
     - In idle n1, n2 and n3 all sit at VDD. When TOSC rises with M5 released at once, the three stages fall together to mid-rail, where at the slow, cold corner neither device conducts, so the ring may never start while the filter still rings and the pulse rows pass.
     - high
     - M5 is released through two inverters after TOSC, so n2 falls and OSC recovers while n1 is held, and the ring starts from one edge. With M5 released at once the ring stalled at slow_1p08V_m40C (OUT 6.2 mV), and with the delayed release it swung rail to rail. Since the rebuild of finding 10 the ring makes at least two full periods inside TOSC at every trim row, because the enable block needs OSC's second fall.
     - pulse bench, stage_delay_ps (from OSC's first two falls) and drv_pulses at every corner and mismatch sample
   * - S2
     - On the extracted core the enable's set and clear paths each take about three stage delays, against the plan's budgets of under 3 td and under 2 td. At typical EN rises 3 ps before OSC's rise; in the core_pulse bench it rises 6 ps after it and the core alone peaks at 7.08 GHz; at slow_1p08V_85C it rises 50 ps after it (pulse and core_pulse benches at each trim row, extracted core, outside CI).
     - high
     - Replaced by the enable of findings 33 and 39, whose edges lie inside OSC's low phases, which the skew lengthens. Stage one on n2 had given a stage delay of margin at typical but no usable point at the fast corner (Design failures, Enable edges a few picoseconds from OSC's).
     - pulse and core_pulse benches, set_margin_ps and clear_margin_ps at every corner and mismatch sample
   * - S3
     - The VCTRL gate node of the header M6 dips by about 60 mV in each burst through M6's gate-drain capacitance and takes charge from VCTRL's 10 kohm source meanwhile, so a 200 MHz train lifts it by 15 mV over eight bursts at slow_1p08V_m40C so the header conducts less and the train's zero crossings come 17 to 22 ps later than those of the first burst after idle (wakeup bench at slow_1p08V_m40C, extracted core, rerun with the ring's inner nodes saved).
     - high
     - Open (Design failures, VCTRL's gate node drifts in a train).
     - wakeup_timing at every corner
   * - 18
     - The enable's delays were budgeted in gate delays while its windows are in stage delays. On the landed circuit the set delay after OSC's first fall read 2.84, 3.21, 2.49 and 1.56 td and the clear delay after n2's second rise 3.93, 5.01, 3.47 and 2.53 td at typ, slow 85 C, slow -40 C and fast, against windows of 0 to 3 and 1 to 4 td. At slow_1p08V_85C EN rose 51 ps after OSC's rise and DRV reached 0.65 V.
     - high
     - The windows are now OSC's low phases, which the skewed ring makes about 1.5 times its high phase, and EN's edges are one gate from OSC's first fall and from n1's rise after the second (findings 33 and 39). The pulse, core_pulse and trim benches print set_margin_ps and clear_margin_ps, and the trim rejects a margin under 30 ps at a point or its VCTRL neighbours. The n2-gated buffer built to the earlier plan did not hold both windows at the slow corners, because a loaded gate in this kit takes about one stage delay there (Design failures, An n2-gated buffer and a ring that stops).
     - set_margin_ps and clear_margin_ps in the pulse and core_pulse benches; trim search records
   * - 19
     - A broad filter let the pulse's shape set the peak: the Butterworth section at 6.5 GHz read 5.26 GHz at slow_1p08V_85C and 7.29 GHz at slow_1p08V_m40C.
     - high
     - A selective third-order high-pass behind about 35 ohm of rppd, C1 of about 0.20 pF, 1.95 nH and C2 of about 0.15 pF. The pulse model prints its response peak from DRV at each corner. The pulse model prints that peak at each corner (filter_peak_ghz).
     - spectral_peak at every corner; model bench filter_peak_ghz; trim search records
   * - 20
     - A stage two skewed to a low trip point let DRV fall in 78 ps at typical and about 100 ps at the slow corners.
     - medium
     - Stage two is 80 um by 144 um and stage one's PMOS 96 um, so s1 rises fast and DRV falls in under 50 ps at every corner (Design failures, Stage one's trip set the pulse width). The n2-gated buffer of the earlier plan was not kept.
     - drv_rise_ps and drv_fall_ps in the pulse bench; pending drv_edges
   * - 21
     - make pulse with a new virtual environment stopped in layout/core.py, because the kit's PCell library imports psutil.
     - medium
     - psutil is in requirements.txt, and .ci/run installs the requirements into a new virtual environment before it runs anything.
     - .ci/run on a clean clone
   * - 22
     - Behind a stage two of 25 to 30 ohm at the fast corner, the selective filter puts the line-formula PSD at -40.2 to -41.5 dBm/MHz, and no point meets both the trim's PSD and bandwidth rules.
     - high
     - About 35 ohm of rppd as the source termination.
     - psd_in_band and psd_line_dbm_mhz at the fast corner; trim search records
   * - 23
     - The capacitor corners move the peak the same way as the pulse's drift at the slow corners, where a 2 td pulse of 110 to 130 ps peaks under the trim's 5.9 GHz floor.
     - high
     - The filter is selective, and the trim rows put DRV at about 100 ps at both slow corners. The ring's stage delay with VCTRL at 0 V is 46.5 ps at slow_1p08V_85C and 47.5 ps at slow_1p08V_m40C on the drawn core, under 50 ps but above the aim of 45 ps.
     - spectral_peak at every corner; stage_delay_ps at VCTRL 0 V in the trim search records
   * - 24
     - TOSC's lower bound of about 14 td, 700 to 770 ps where td is 50 to 55 ps, lies above the fast corner's codes of 455 to 665 ps.
     - medium
     - Open. The bank codes were not lengthened, because with the landed ring running for the whole TOSC a longer TOSC costs energy the power row cannot spare.
     - tosc_margin_ps in the pulse bench; bank bench; pending bank_codes
   * - 25
     - A clear window of 1.5 to 3.5 td after n2's rise tolerates a spread of delay over td of 2.33 to 1, while the landed enable spread 1.98 to 1 over four corners alone; starting a VDD path earlier does not help.
     - high
     - Closed as finding 18: the clear now follows n1's rise, one gate, inside a low phase that scales with the ring.
     - clear_margin_ps in the pulse and core_pulse benches
   * - 26
     - With the ring running on for the whole TOSC, M6's gate climbs about 15 mV over a 200 MHz train, 18.4 ps of crossing error at slow_1p08V_m40C.
     - high
     - The ring runs for the whole TOSC, so the trim takes the shortest code that clears TOSC's bound. A ring that stops once the enable is done was built and drawn, and drew more energy at typical than it saved (Design failures, A ring that stops, on the landed enable), so the plan no longer asks for it. M6's gate resistor of about 1 kohm recharges the gate between bursts. The wakeup bench names the supply residue and the gate level at each trigger.
     - wakeup_timing; wakeup bench gate_level and vdd_residue figures
   * - 27
     - measure_pulse printed drv_pulses = 0 and exited 0, so a record with no DRV pulse and 14 mV of filter ringing at 6.25 GHz passed core_spectral_peak at 6.25 GHz.
     - high
     - The pulse measure fails on other than one DRV pulse.
     - unit test with no DRV pulse and a little ringing at 6.25 GHz, and with two pulses; core_spectral_peak
   * - 28
     - Between consecutive ones at 200 MHz the routed sequencer's trig is low for 2.43 ns at the slow Liberty corner against TRIG's 2.5 ns minimum low time.
     - high
     - TRIG's minimum times are 1.0 ns high and 2.0 ns low, 3.0 ns in all. A short TRIG ends TOSC, and so the ring, once the burst is made, which leaves the header closer to rest for the next burst. The trigger bench with code 3 keeps two bursts at these times within 0.019 GHz and 1.7 % of the reference at every corner on the skewed ring (trigger bench by results/trigger/run.sh on commit bcec0e6), against 0.1 GHz and 5 %. flow/run.sh prints trig's shortest high and low times for a 45 to 55 % clock from the routed timing, 2.0148 and 2.1508 ns at the slow Liberty corner (flow bench run on commit 1e55c98), and fails when they fall under TRIG's minimum times.
     - results/trigger/results.txt; flow bench figures trig_high_min_ns_slow, trig_low_min_ns_slow, trig_high_min_ns_fast and trig_low_min_ns_fast
   * - 29
     - load was taken as a level and no input had a synchroniser. A load held high for more than nine periods (45 ns at 200 MHz) sent the byte again, and the testbench's load-held case expected that. A load edge near clk could set busy without sending the first bit.
     - medium
     - load passes two synchronising registers, and a rising edge while busy is low takes data once, however long load stays high. data is sampled at the edge that takes the byte and must be held until busy rises. The constraints mark load, data and rst_n as asynchronous.
     - sequencer testbench: load held for 18 and for 100 periods, load edges 50 and 100 ps before and after the rising clk edge, and 150 ps load pulses around and after it, on the RTL and on the routed netlist; planted fault load_taken_as_level
   * - 30
     - In the routed netlist the two toggle registers left reset one buffer apart, so a reset with both at 1 gave a trig pulse of about one buffer delay, and a reset in the first half of a one cut trig to any width. The reset test's case for this could not fail in RTL, where both registers cleared in one step.
     - medium
     - rst_n is asserted at once and released through a two-register synchroniser. trig is made by two pairs of a rising-edge and a falling-edge register that take turns and are back at zero between pulses, and they take no reset of their own. A reset stops the bits at the next rising edge, a pulse under way keeps its full width, and busy falls at once.
     - reset test on the RTL and on the routed netlist, with rst_n falling in both halves of a one, 50 ps before and after a rising edge, in a zero and before the last one, trig's rising edges counted and every pulse held against TRIG's minimum high time
   * - 31
     - An unknown in if (!rst_n), if (accept) or if (bit_now) took the else branch, so an unknown load after release left every output clean in RTL, and the reset test never drove it.
     - low
     - The RTL writes its conditions with ?: and gives an unknown rst_n an unknown result, so an unknown input stays unknown, as in the gates.
     - reset test on the RTL and on the routed netlist: unknown load while idle and unknown rst_n in a train must make busy unknown, an unknown rst_n while idle must leave both outputs low, and a reset must clear each
   * - 32
     - The stability bench held a hand copy of the ring's header, which stayed at the old rg when ring.spice changed, with every test passing.
     - low
     - The header (M6, M6f, rg and its cap) is the subcircuit ring_header in netlist/ring.spice, which the ring and the stability bench both instantiate, and the pulse model's noise deck takes it too.
     - stability bench; unit test of the noise deck
   * - 33
     - EN's set one gate after OSC's fall misses a 30 ps margin at the fast corner, where a gate takes about 25 ps, so every fast point would fail the trim's rule.
     - high
     - EN is set by a PMOS stack on OSC and the armed state that drives EN's load directly, one gate from the fall, and that load (stage one's 80 um footer) sets the delay. EN rises 33 to 41 ps after OSC's first fall at the fast corner and 67 to 79 ps after it at the slow corners (pulse bench on the schematic core, VCTRL overridden).
     - set_margin_ps at four corners and eight mismatch samples in the pulse bench; trim rule on set_margin_ps at the point and its VCTRL neighbours; trim search at fast_1p08V_85C
   * - 34
     - With the strongest skew tried, OSC's high phase at the slow corners on the drawn core would be 118 to 129 ps, where a pulse that follows it puts its first null near 8 GHz.
     - high
     - Open. Eight skews gave 109 to 127 ps on the schematic core with VCTRL at 0 V, because stage one waits for OSC's slow rise (Design failures, Stronger skew did not shorten the high phase). DRV follows only the part of the high phase above stage one's trip, 87 to 92 ps at the slow corners on the schematic, so the pulse stays inside its budget while the high phase does not.
     - high_phase_ps and drv_width_ps in the pulse bench; pending osc_phases
   * - 35
     - M6's gate sits at VCTRL from VSS at DC, so a fixed VCTRL starves the header by VDD minus VCTRL and the peak at a fixed trim row moves with the supply.
     - high
     - Stated as a reduction, not a hold. A header gate that follows VDD at DC is the next step for the fixed-trim target.
     - make crossings at each process corner's own trim row; pending corner_crossings
   * - 36
     - A starved OSC rises slowly towards VR at the fast corner, so DRV is much narrower than OSC's high phase, which a rule on the high phase would accept.
     - medium
     - The trim rejects a DRV width outside 50 to 110 ps at its half swing. Stage one's NMOS, footer and PMOS are 80, 80 and 96 um, whose trip lets DRV reach about 50 ps at the fast corner while it stays under 100 ps at the slow ones, and the filter's inductor is 2.0 nH, which centres the fast and slow peaks (Design failures, Stage one's trip set the pulse width, and Fast and slow peaks 0.7 GHz apart).
     - drv_width_ps at four corners; trim rule on drv_width_ps; trim search records
   * - 37
     - A ring stage one footed from TOSC pulls n1 at full drive against M5 until the release.
     - medium
     - The footer of stages one and three closes with the release, so M5 holds n1 only against Rosc2 and is 8 um wide. At typical with VCTRL at 0.5 V and code 1 the circuit drew 0.897 mW with the split footer and 0.938 mW with both footers closed by TOSC (power bench on the schematic core, outside CI).
     - power bench at typical; high_phase_ps
   * - 38
     - One footer under all three stages lets stage three pull OSC down while stage two is still lowering n2, which half-opens a PMOS set stack on OSC.
     - high
     - The footer is split. Stage two's closes with TOSC, and that of stages one and three with the release, driven by inverters of 4/8 um and 16/32 um so that the release comes after n2 has fallen (Design failures, Release held back by a small inverter). With both footers closed by TOSC, OSC dipped to 71 to 72 % of VDD before the release at typ_1p20V_27C, slow_1p08V_85C and fast_1p32V_m40C, and with the split footer it stayed at 80 % or more on the drawn core (pulse bench, VCTRL overridden, outside CI).
     - osc_start_dip_v in the pulse bench at four corners
   * - 39
     - EN's clear at 0.6 td after OSC's second fall, about 29 ps at the fast corner, sits at the 30 ps floor, and a delay timed from mid-supply shortens with the skew's sharper fall.
     - medium
     - EN is cleared by an NMOS stack on n1 and the armed state, one gate after n1's rise, which lands a third of the low phase in and so scales with the ring. The armed state is set while OSC is high with EN set, which only the second high phase gives, and it also ends the set stack.
     - clear_margin_ps at four corners and eight mismatch samples; trim rule on clear_margin_ps
   * - 40
     - Short codes end TOSC inside or just after the burst at the fast corner, so DRV makes a runt or its fall follows TOSC.
     - medium
     - The one-pulse claim holds for TOSC above its bound. The bank bench counts DRV's pulses at every code, and the datasheet lists the codes that clear the bound at each corner.
     - bank bench at four corners
   * - 41
     - The CI time table allotted 4 CPU minutes to five benches while the bank bench alone took 300 to 490 s a corner.
     - low
     - The plan states the landed CI's wall time.
     - .ci/run on a clean clone
   * - 42
     - With VCTRL near VDD only a 6 um M6f fed VR, so the ring outlasted TOSC and the burst failed.
     - high
     - M6f is 96 um beside a 184 um M6.
     - range rows at four corners
