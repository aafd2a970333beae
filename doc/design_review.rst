Design review of the pomspike plan
==================================

The plan was reviewed before any design work, by reviewers who saw only the specification and the plan and worked concrete cases through it. A second review of the plan added three cases (S1 to S3). A review of the first cut on transistors, from its netlists, waveforms and mismatch samples, added F1 to F5. The repairs for F1 to F5 changed the Schmitt trigger's input and levels, the bias replica and the shaper, so the changed plan was reviewed again by a reviewer who saw only the specification, the plan, the changes and the subcircuits, and who ran decks of their own. That review added P1 to P4. The plan beyond the specification was reviewed in the same way; its finding on energy and wake is B5 below, and B1 to B4 belong to the biphase step. A review of the signed-off macro, which reran its sign-off on a clean clone and read its netlists, layouts, curves and waveforms, added G1 to G4. Each finding below is kept with its failing case, its severity, the fix that went into the plan or the design, and the test or run that covers it. Benches and rows are named as in the project's sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A shaper Q of 1 to 1.6 with a 52 to 70 ps spike puts the 10-dB band at 2.65 to 10.2 GHz (tt) and its upper edge at 12.3 GHz (fast_hot).
     - high
     - Spike and shaper are sized together from the product of their spectra: ring near 6.25 GHz with Q near 3 (3.8 nH, 170 fF) and a spike of about 60 to 80 ps.
     - pulse bench, rows band_low and band_high at every corner; spike bench (spike_fwhm_ps and its edges through the ideal shaper) at tt, slow_cold and fast_hot.
   * - R2
     - With Q_out idling at vcc, a 5 mA spike at fast_hot lifts VCE to 1.57 V.
     - high
     - The coil hangs from a decoupled tap 0.2 to 0.3 V under vcc, and the spike drive is set by the bias, not vcc.
     - pulse bench, row peak_vce at every corner.
   * - R3
     - A small load drop leaves sq near 0.9 V, so the spike diode never turns off, and bases at 1.0 V leave 0.1 V on the tail at slow_cold.
     - high
     - A bias-defined current is steered into vb and none flows while trig is low; the pair's bases sit on a VBE replica.
     - schmitt bench (tail_min_v, vb_rest_ua) at slow_cold and fast_hot, with its result in the design notes; row function at every corner.
   * - R4
     - An ungated CMOS clock path draws about 1.75 uA at fast_hot in power-down, which d_cosim would hide.
     - high
     - The sequencer is clocked from sq_cmos, which is static in power-down; the interface cells are transistors; the logic's leakage is taken apart and added.
     - sleep bench with the trigger running, row sleep_current at fast_hot.
   * - R5
     - Blank codes 2 and 3 push the first pulse to 100 and 120 ns after en at the latest phase.
     - high
     - Blanking counts trigger edges from the one where the wake release lets go, the synchroniser's own included; the first pulse leaves on edge max(c, 1) + 1.
     - wake bench (code 3 with en where the wake release passes over the first edge at the slow corners, within 1 ns of the latest first pulse found, and code 1 where it takes the first edge at every corner), rows wake_time and wake_pulses; Icarus run of every code at both phases (tests/test_sequencer.py). The release waits for a trigger edge after the hold, so the latest code-3 pulse is about 94 ns, past the plan's 90 ns (pending list).
   * - R6
     - A 1 mV square of trigger feedthrough makes a -54 dBm line at 50 MHz, as strong as the pulse's peak line, and drags the lower 10-dB edge to 0.05 GHz.
     - medium
     - Feedthrough is budgeted per line, and the spectrum is taken over one whole period so that it is seen.
     - pulse bench, rows band_low and gps_margin.
   * - R7
     - A -15 dBm sine never crosses a CMOS buffer's threshold, so the logic never clocks.
     - low
     - The logic is clocked from the Schmitt trigger, behind an AC-coupled input.
     - sine bench, stretch row sine_trigger.
   * - R8
     - With Q 1.3 the GPS lines sit 2 to 3 dB over the mask, and the 300 mV amplitude ceiling ignores VCE.
     - low
     - Q near 3 puts the GPS lines about 3 dB under the mask; the amplitude ceiling is set by VCE (R2).
     - pulse bench, stretch row gps_margin.
   * - S1
     - arm stays set through sleep because the clock stops with it, so a second burst starts with no blanking and its first edge can fire while the bias settles.
     - high
     - en low clears the synchroniser, the counter and arm at once; the wake bench enables, pulses, sleeps and enables again, and judges the second wake.
     - wake bench, rows wake_time and wake_pulses; Icarus run with sleep cases (tests/test_sequencer.py).
   * - S2
     - In sleep and blanking Q_out is off, so a tap fed only by Q_out's own current sits at vcc when the first pulse fires, and its VCE can reach 1.59 V.
     - high
     - The tap's drop comes from a 0.27 mA bleed from the bias mirror, switched with en and settled within a few ns through 750 ohm and 4 pF.
     - wake bench, project row wake_peak_vce.
   * - S3
     - The kit's fast Liberty is characterised at -40 C, so adding its leakage underestimates the logic at 70 C by a large factor.
     - medium
     - The sleep bench simulates the synthesised sequencer on the kit's transistor-level cells at the corner and adds its supply current.
     - sleep bench (logic_leak_ua), row sleep_current at fast_hot.
   * - F1
     - At slow_cold the lower 10-dB edge sat at 3.2 GHz, and the 40 mismatch samples spread it from 2.9 to 3.5 GHz, so 5 of 40 fell under 3.1 GHz. The spike widened from 63 ps (fast_hot) to 110 ps (slow_cold) because the steered source ran out of headroom while vb peaked near 1.1 V.
     - high
     - The shaper's Q went from 2.3 to 2.8 (4.9 nH, 132 fF), so the band edges depend less on the spike, and the spike resistor went from 5.5 to 4.2 kohm, which shortens the clipped part of the spike at slow_cold. A wider steering switch was tried and made the spike wider through vb's capacitance (design notes). Every edge is now at least 0.3 GHz inside 3.1 to 10.6 GHz on the schematic and extracted alike (lowest 3.6 GHz, highest 10.05 GHz).
     - pulse bench, rows band_low and band_high at every corner; project row band_low_spread (mean less three sigma of the lower edge over the 40 samples at slow_cold); spike block row on the drawn spike mirror.
   * - F2
     - The 40 samples at slow_cold had a mean of 86.2 mV and a sigma of 5.3 mV, so the mean less three sigma was 70.4 mV, and 10 fF more at vb would have put about 2 of 40 under 70 mV.
     - high
     - The shorter spike resistor lifts slow_cold to 102 mV on the schematic and 99.8 mV extracted. The extracted samples spread more than the schematic's (sigma 7.2 against 4.9 mV), and their mean less three sigma is 77.1 mV.
     - project row amplitude_spread (mean less three sigma over the 40 samples at slow_cold, on the extracted core), row mismatch_yield.
   * - F3
     - At slow_cold the Schmitt's input device fell to 0.25 V VCE while it conducted and the tail to 0.11 V, because the base sat 0.35 V over a VBE, a trigger edge lifted it 0.25 V more and the collectors swung 0.5 V.
     - medium
     - The pair was re-planned: 0.18 V collector swing, feedback share 0.67, bases at VBE + 0.27 V from a stiffer replica, and a coupling that brings a quarter of an edge to the base with a 5 ns time constant.
     - Schmitt bench, project rows schmitt_vce (at least 0.4 V) and tail_headroom (at least 0.2 V) at every corner.
   * - F4
     - The Schmitt's hysteresis and the bias settling had no bench, so nothing held them.
     - medium
     - A hysteresis bench ramps a current into the input base and reads both trip voltages; a bias bench loads the drawn mirror as in the macro and times each output to 2 %.
     - Schmitt block row hysteresis (30 to 80 mV) and bias block row settling (at most 15 ns), on the drawn blocks at every corner.
   * - F5
     - A -15 dBm sine leaves about 10 mV at the base after the input divider, so the stretch row read about 1 uV.
     - low
     - The new input passes about 25 mV of the sine, but the trip thresholds sit about 70 mV from the base's rest level. Three attempts are in the design notes, and none fires from the sine without a loop gain near one.
     - sine bench, stretch row sine_trigger, listed in the pending list with its best figure.
   * - P1
     - At ss, 70 C and 1.2 V, with en 8 ns before a trigger edge, the Schmitt trigger woke in its high state while its base networks settled, the sequencer took that as its synchronising edge, and code 1 fired 8.4 ns after en at 13.9 % under the settled amplitude.
     - high
     - The comparator's output is held in its low state after en by a pull-up that a kit flop, clocked by the trigger and cleared by en, lets go at the first rising trigger edge after a 25 kohm and 520 fF hold has passed a kit buffer's threshold (an edge 10.4 to 10.9 ns after en at tt, 13.4 ns at ss, 70 C, 1.2 V), so the pair's state before its bases settle never reaches the sequencer and its first clock high is a whole half period. Two earlier holds let go between edges: 200 fF passed a runt first pulse at ss, 70 C, 1.2 V, and 520 fF, after the wake bench's sleep, passed a clock pulse of 0.12 to 1.1 ns that the sequencer counted (design notes, 'The wake hold released before the base networks settled', 'The wake hold can let go just before the trigger falls' and 'The wake release at a trigger edge'). With the release at an edge every single wake of the wake phase sweep with the trigger running fired on clock edge max(c, 1) + 1, at most 0.15 % off, with no high or low of sq_cmos under 9.70 ns; the earliest code-1 pulse left 31.3 ns after en at tt and 33.9 ns at ss, 70 C and 1.2 V, the latest code-3 pulse 93.82 ns there.
     - wake bench with code 3 where the release passes over the first edge at the slow corners and code 1 where it takes it at every corner, rows wake_time and wake_pulses at every corner and the project's row wake_clock on the shortest high or low of sq_cmos; table Wake phases: single wakes at ss, 70 C and 1.2 V at every 0.5 ns phase, finer where the release passes over the first edge, at tt, and with the trigger stopped low or high.
   * - P2
     - At ff, 0 C and 1.35 V, Q_out peaked at 1.467 V, 33 mV under the 1.5 V row, because the spike height and the tap both follow vcc.
     - medium
     - The tap sits 0.22 V under vcc (820 ohm), which lowers every peak VCE by about 19 mV.
     - pulse bench, row peak_vce at every corner; crossings table (fast, cold, high supply).
   * - P3
     - The hysteresis read as the base voltage at each trip depends on where it is read, because the base moves on through the trip while the feedback settles (-10 to +39 mV at tt for the same run); referred to the input it was 81 to 85 mV, over the 80 mV budget.
     - low
     - The bench reads the trip currents and multiplies them by the base network's resistance from the same run, and the feedback resistors went from 30 to 50 kohm, which gives 43.5 to 71.8 mV on the drawn Schmitt trigger.
     - Schmitt block row hysteresis at every corner.
   * - P4
     - The 20 to 80 % rise at vb reached 32 ps at ss, 70 C and 1.2 V.
     - low
     - The rise is taken from 0 V to vb's level 8 ns after the edge, as the Schmitt bench states, and the stages that turn Ma on were made stronger after extraction had added 7 ps.
     - Schmitt bench, row vb_rise at every corner on the extracted core; crossings table (slow, hot, low supply).
   * - G1
     - The clean-clone sign-off took 31 min 11 s on 8 cores, four fifths of it the 43 runs of the pulse bench at 184 ns and a 2 ps maximum step.
     - high
     - The pulse bench reads the two periods after its first pulse, at 42 ns, and stops at 84 ns at a 3 ps step; the wake bench runs at 5 ps, the supply bench at 4 ps and the sine bench to 84 ns. Each bench's step and length were compared with a 2 ps run of the same deck at each corner (design notes, 'Bench steps and lengths').
     - make step-check (table Time steps of the testbenches); .ci/run on a clean clone, timed in the closing record of each landing.
   * - G2
     - The crossings ran only the block benches, so the macro's lowest amplitude and highest VCE had never been measured there.
     - medium
     - The crossings configuration runs the macro's pulse bench and holds amplitude, both edges, the mask margin and the peak VCE (1.40 V) at every crossing.
     - make crossings (table Block benches at the crossings).
   * - G3
     - The amplitude followed vcc, 115 to 157 mV from 1.2 to 1.35 V at tt, and Q_out's peak VCE reached 1.42 V at fast_hot, because most of the spike was the charge that the steered source's own drain had gathered from vcc before the steering switch closed.
     - medium
     - The spike is a kick from a 750 fF capacitor charged to a drive rail at 1.4 VBE, so its charge follows the bipolars and not the supply; the tap sits about 0.43 V under vcc.
     - supply bench, project row supply_pushing (at most 10 % at every corner); project rows vce_margin and wake_vce_margin (at most 1.40 V); crossings table.
   * - G4
     - The macro spent 36 pJ a pulse, nearly all of it standing current: the steered 0.5 mA, the replica, the tap bleed and the Schmitt trigger.
     - medium
     - The steered source is gone: the kick capacitor draws from vcc only the charge that it moves, through a 60 uA rail feed. The tap bleed went from 0.27 to 0.1 mA through a 3.2 kohm tap resistor. The replica keeps its 0.24 mA, since the power row is met without it (design notes).
     - pulse bench, project row energy (at most 1.0 mW at tt) and the figure energy_pj; sleep bench, project row sleep_budget (at most 0.5 uA at fast_hot); the datasheet's power by block.
   * - B5
     - The plan's 90 ns wake budget is out of reach, and 1.0 mW removes its only lever: a smaller replica or bleed slows the wake or lifts the VCE.
     - medium
     - Power and wake are budgeted together. The drive draws only the charge it moves, ten extra feed units charge the rail from en until the wake release and then turn off, the bleed shrinks through a larger tap resistor, and the replica keeps its current. The 90 ns stays on the pending list.
     - pulse bench row energy at tt; bias bench row settling (at most 15 ns, the rail included); wake bench rows wake_time, wake_pulses and wake_vce_margin; crossings table for the VCE; table Wake phases (runs at ed4fe9c: every running-trigger wake met, latest first pulse 93.95 ns at ss, 70 C, 1.2 V).
   * - B1
     - A centre-tapped coupled coil (k 0.7) splits one side's drive between the differential and the common mode, which rings out of band: at slow_cold out falls from 101.7 to 58.7 mV, and no mismatch sample passes.
     - high
     - Two uncoupled coils of the specification's lumped model, lca to tap and lcb to tap, outside the macro. The specification's rows stay judged at out with data held at 1 and outb in 50 ohm.
     - pulse bench, every specification row at out over the periods with data at 1, at every corner and over the 40 mismatch samples (rows amplitude to mismatch_yield, amplitude_spread and band_low_spread; all met in the clean-clone CI run at c213edb, amplitude at out 141.3, 126.4 and 123.4 mV, mean less three sigma 109.3 mV).
   * - B2
     - With uncoupled coils the common mode (out + outb) / 2 is an unmodulated train of half the pulse, whose strongest line sits 6.6 dB under the unmodulated differential one, while the biphase continuous part sits 17 dB under.
     - medium
     - The balanced load must reject the common mode by at least 20 dB from 3.1 to 10.6 GHz (datasheet, Balanced port). The random-data margin adds the common-mode lines 20 dB down, with the differential into 100 ohm and the common mode into 25 ohm.
     - pulse bench, project rows bpsk_gain at every corner and bpsk_gain_spread over the 40 samples at slow_cold; the figure cm_ratio_db at every corner; the model's long biphase record against the formula (make long-records). In the clean-clone CI run at c213edb the gain was 15.3, 15.2 and 15.3 dB, 11.1 dB at mean less three sigma, cm_ratio_db -7.0, -7.2 and -6.8 dB; the record agreed with the formula within 0.06 dB at tt.
   * - B3
     - en falling in a high phase clears the polarity while current still flows into vb, so a part pulse of the wrong polarity can leave.
     - medium
     - One arm a side, arm_a = arm and pol and arm_b = arm and not pol, both cleared by en through arm; a side's kick switch opens only with h, its own arm and the window; a clamp a side. pol itself has no clear, so a clear can only switch a side off.
     - wake bench, project row stray_pulses (en falls 1.1 and 8 ns after a pulse of each polarity); the sequencer's testbench with en falling at four points in the high phase after each side's pulse, row sequencer_bench; planted fault sequencer_polarity_on_rising_edge, caught by sequencer_bench. stray_pulses was 0 at every corner in the clean-clone CI run at c213edb.
   * - B4
     - A data pin toggling once a period in power-down adds 0.45 to 0.9 uA through an input cell and its route at fast_hot.
     - medium
     - data enters through a kit NAND with en, so its output stays high in power-down whatever data does.
     - sleep bench with trig and data toggling, rows sleep_current and sleep_budget at fast_hot; the power-down items of the power bench with data toggling. Power-down current 0.49 uA at fast_hot in the clean-clone CI run at c213edb (project row at 0.5 uA).
   * - G5
     - The spike diode T3 and the output device Q_out, the mirror pair that sets the spike's current and, with two halves, the balance, sat in two cells about 55 um apart, with no shared orientation or surroundings and vb's wiring between them; the amplitude's sigma over the 40 samples at slow_cold was 5.5 %.
     - medium
     - In the assembled macro each spike mirror abuts its output stage, so T3 sits beside Q_out in one orientation, and the two halves mirror each other about one axis, with vba and vbb the same 74 um of the same metals (layout/macro.py).
     - mismatch run of the pulse bench, 40 samples at slow_cold. Before the assembly (clean-clone CI run at c213edb, estimated loads between blocks): amplitude mean 127.2 mV, sigma 5.94 mV (4.7 %); balance mean 4.41 %, sigma 4.21 %. After it (clean-clone CI run at d79194a, loads between blocks from the assembled macro's extraction): amplitude mean 124.6 mV, sigma 6.11 mV (4.9 %); balance mean 4.67 %, sigma 4.46 %. The kit's mismatch model draws each device on its own and has no gradient or distance term, so placement can't move these sigmas in simulation; what moved them is the extracted wiring. The gain of the placement is against gradients across the die, which no bench here models.
   * - G6
     - The tap path, thin Metal2 and Metal3 in the shaper's loop, fails the amplitude at ss, 1.2 V, 70 C and the lower edge at slow_cold.
     - high
     - Open: tap on TopMetal1 beside lca and lcb.
     - pending list, tap_return_path.
