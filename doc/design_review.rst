Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. They worked concrete cases by hand, recomputed the budgets and reported the faults they could show. No simulation was run for the review itself. The table keeps each finding with its failing case, its severity, the fix taken into the design and the test or run that covers it. A later reading of the plan added the cases at the end of the table, which were checked by simulation.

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
     - Stage two's trip point is raised (PMOS three times the NMOS) so that DRV is low for less than half of each ring period.
     - pulse bench, h2_db and h3_db as design figures, which are printed only where DRV shows a full period in the burst (listed as open); spectral_peak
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
     - TOSC is about 150 to 270 ps over the codes at typical, and the trim search rejects settings that miss the bandwidth row.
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
     - In idle n1, n2 and n3 all sit at VDD. When TOSC rises with M5 released at once, the three stages fall together to mid-rail, where at the slow, cold corner neither device conducts, so the ring may never start while the filter still rings and the pulse rows pass.
     - high
     - M5 is released through two inverters after TOSC, so n2 falls and OSC recovers while n1 is held, and the ring starts from one edge. With M5 released at once the ring stalled at slow_1p08V_m40C (OUT 6.2 mV), and with the delayed release it swung rail to rail. The pulse bench counts OSC's full edges while TOSC is high, and the trim search records how far VCTRL moves OSC's first fall. At the typical trim row the count is 0, because the enabling pulse ends before the ring's first edge reaches OSC, so this case is still open (see Design failures).
     - pulse bench, ring_edges at every corner; trim search records (ring_edges, tuning_ps)
