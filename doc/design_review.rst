Design review
=============

Faults R1 to R8 were found in the plan before design work, by reviewers who had only the
specification and the plan. A second reading of the plan and the specification added S1 to S3,
and R9 was found in this design's own runs. F1 to F4 were found by reading the first whole
circuit's netlists and raw files. B1 to B5 were found by one reviewer who was given the
specification, the plan and the change that made the segment gate bias a designed quantity, and
who worked cases through it at the corners. M1 to M4 were found by the envelope model's bench
and the recorded runs of the datasheet (``make model-record``, ``make stress-record``,
``make abs-max``). G1 to G4 were found by a review of the signed-off circuit that ran the
power cell with its drawn return and contacts and the benches with a package, and V1 to V8 by
one reviewer who was given the specification, the plan and the change that drew the switches
into the power cell, modelled its return and contacts and split the die's supplies. W1 to W4
were found by reading the waveforms of the code step and of the stalled whole runs, W5 by
the extraction of the drawn assembly, P1 by a whole-circuit run from a supply ramp, and W6
and W7 by rerunning the whole bench and the code step at half the time step, and W8 by a run
of the code step that saved every node. Each
fault is given with its failing case, its severity, the fix and what covers it. Results come from the run
``signoff run signoff/squall.toml`` on commit d131270, made the way ``.ci/run`` makes it, with
the power cell extracted (capacitance only) and every other block as its schematic, unless a row
names another run. Its transistor figures equal those of the run on commit c908aca, whose
circuits it keeps.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, and result
   * - R1
     - high
     - The series switch in ``seg_sw`` clipped the segment gate at ss_cold (P1dB near 2 dBm) and
       its Vgd reached 2.05 to 2.13 V at ff_hot.
     - The feed sits near 0.3 V (VBFEED), the switch gate is fed through 56 kohm so it follows
       its channel, and a MIM and the segment's own 5.7 kohm bias resistor sit behind the switch.
     - pa_comp P1dB: 12.0 dBm at ss_cold, 9.5 dBm at ss_hot. pa_comp at ff_hot: worst Vgd on the
       RF path 1.78 V (``xdut.xpa.xsw16.xm5``, the series switch), worst Vgd overall 1.98 V (an
       enable buffer at the rail). The large-signal ``seg_sw`` run at ss_cold (``make r1``)
       passes the tap's P1dB swing of 0.62 V with its ratio 0.58 % above small signal, series
       switch Vgd 1.44 V, 3.7 mV on an off gate.
   * - R2
     - high
     - The tap load changed with the code, detuned the driver's tank and made code steps up to
       1.8 dB, so the trim error reached 2.4 dB.
     - ``seg_sw`` switches a dummy MIM onto its tap when off. The budget carries a largest step of
       1.02 dB.
     - whole err_db: 0.01 dB at tt, 0.09 ss_hot, 0.03 ss_cold, 0.86 ff_hot, 1.09 ff_cold. Code
       sweep 7 to 15 at the nominal drive (``make review-runs``): the largest step in the top 6 dB is
       1.12 dB at tt, 1.13 ss_hot, 1.17 ss_cold, 1.02 ff_hot and 0.92 ff_cold (was 1.19 to
       1.43 dB in the first circuit), above the 1.02 dB budget line at three corners (pending).
       The model is not built.
   * - R3
     - high
     - RF coupled onto the enables pushed the thin-oxide buffers above 1.98 V at ff.
     - The enable inverters, pull-down and dummy switch of ``seg_sw`` are g5v0d10v5, with an RC
       filter at the enable input and MIMs on the inner enable nodes.
     - pa_comp at ff_hot and ff_cold: worst device an enable buffer (``xdut.xbuf_en12.x0``),
       1.98 V printed to 1 mV (1.980015 and 1.980010 V unrounded), enable ripple 0.033 mV at
       ff_hot and 0.021 mV at ff_cold, held by the project's own row to at most 0.1 mV.
   * - R4
     - medium
     - The detector's 2.4 GHz ripple was sampled at a fixed RF phase, worth up to 0.48 dB.
     - Two RC sections of about 3 ns in each detector filter.
     - detcmp prints the ripple (0.71 to 1.16 mV over the corners). ``whole`` at tt with the RF
       phase moved by a quarter period (``make review-runs``): err_db 0.021 dB against 0.015 dB,
       so they agree within 0.01 dB.
   * - R5
     - medium
     - The detector outputs had the wrong polarity, so the search ended at code 0.
     - DETP is the replica's load and DETN the detector's, so CMP is high above the target.
     - detcmp (own rows): CMP is 1 after every strobe 1 dB above the trip and 0 after every strobe
       1 dB below, at all five corners. A planted patch that exchanges the detector's outputs
       (``det_outputs_swapped``) is caught by the row cmp_high_above_trip.
   * - R6
     - medium
     - At ss_hot the detector slope is small, and the budget had no line for pair mismatch.
     - The budget carries the worst-corner slope and separate mismatch and offset lines.
     - trim_err_mismatch: 8 samples at tt, 0.12 to 1.62 dB. ``whole`` at ss_hot with a target
       6 dB below the top (``make review-runs``): err_db 0.39 dB.
   * - R7
     - medium
     - The fmax netlist could carry the switches, and contacting the gates at both ends made the
       feed count more, so the ratio fell to 0.3 to 0.78.
     - Array and unit carry exactly the gate-finger resistance and the segments, the array also
       the feed lines, switches in neither. The gate feed is centre fed on met3.
     - fmax at tt on the extracted ``pa_core_cs``: ratio 0.909 (array 41.8 GHz, unit 46.0 GHz),
       feed resistance 0.036 R_u/16. The sweep of gate-feed width (``make fmax-sweep``) was last
       recorded on the schematic: 2 um 0.871, 4 um 0.919, 6 um 0.936, 10 um 0.951.
   * - R8
     - medium
     - A 40 to 60 ohm drain load with the choke's DC drop missed P1dB and efficiency at ss_hot.
     - The drain load is about 38 ohm, and ``ind`` drops DC through its wL/10.
     - pa_comp at ss_hot: P1dB 9.5 dBm, drain efficiency 37.3 %, DC drain voltage 1.55 V at
       1.62 V supply.
   * - S1
     - high
     - A signed trim error (pout - target) lets a search that fails low pass every trim row, and a
       signed Vgd hides the most negative gate-drain voltage.
     - err_db is ``abs(pout - target)``, and Vds and Vgd are peak magnitudes. The model's
       err_max_db must be the largest magnitude over every target.
     - Tests of the trim error and stress peaks with both signs (``tests/test_meas_trim.py``,
       ``tests/test_meas_stress.py``). The model is not built, and the rule stands in its
       pending row.
   * - S2
     - medium
     - The fmax bench measured cascoded segments, whose U hides most of the gate resistance.
     - ``pa_core_cs`` is the common-source-only variant of the core, drawn by the same script,
       and the fmax bench measures array and unit on it.
     - fmax at tt on the extracted ``pa_core_cs``: 0.909.
   * - S3
     - medium
     - A start held high would restart the search after every done, so the code would step
       through its trials while the radio transmits.
     - A rising edge of start, sampled by clk, begins one search. start is ignored during a
       search, and code and done hold until the next rising edge or reset.
     - ``tb_sar_ctrl`` (251 checks) holds start high after a search and at reset release. A
       planted patch that takes start as a level is caught (``tests/test_logic.py``).
   * - R9
     - medium
     - Newly enabled segments settled in 50 to 100 ns, while the comparator was strobed 40 ns
       after each trial, so trials read low and the search kept bits (1.8 dB at tt).
     - Closed by F2: the comparator is strobed 100 ns after each trial code.
     - See F2.
   * - F1
     - high
     - The segment gate bias came through a 0.42 um pass that rectified the RF on its terminal,
       so each gate's DC rose with drive (0.13 V at tt, 0.02 V at ff_hot) and P1dB rested on that
       lift (9.0 to 13.2 dBm over the corners).
     - A 4 um low-vt pass (L 0.35 um) with a 0.2 pF MIM on its terminal, a 128 um replica at
       1 mA (7.8 uA/um, deep class AB) for VBPA, and a 70 um driver at 4.2 mA, so P1dB is set by
       the drain's knee.
     - pa_comp P1dB 9.5 to 13.3 dBm over the corners. The CW check (``make pa-comp-cw``): segment
       8's gate within 0.7 mV of its CW level at P1dB. The R1 run: gate DC 0.809 V against VBPA
       0.808 V at the P1dB swing.
   * - F2
     - high
     - At ss_hot the first trial was still rising about 1 dB every 10 ns when the comparator
       decided, so trim_err was 2.22 dB, and pa_comp's 4.2 ns steps were shorter than the same
       settling.
     - The bias of F1, VBFEED at 1 mA into about 330 ohm, a 1 kohm feed resistor and a 2.5 pF
       driver coupling capacitor for a faster return of the feed's DC level, and a three-clock
       trial with the strobe 100 ns after the code.
     - code_step (own row trial_settling, at most 90 ns): 26.8 to 69.3 ns, worst code 0 to 8 at
       ss_hot, within 0.05 dB at the strobe at every corner and crossing. pa_comp against CW
       (``make pa-comp-cw``): within 0.02 dB, 0.06 points and 0.07 mW at tt, ss_hot and ff_hot.
   * - F3
     - medium
     - S21 peaked at 2.24 GHz at tt and the slow corners, and extraction lowers the tuning.
     - The driver's drain inductor is 4.7 nH and the choke 2.4 nH on the extracted core.
     - rf_sp at tt: S21 peak at 2.375 GHz, 23.4 dB at 2.4 GHz.
   * - F4
     - medium
     - mu's least value lay at 20 GHz, the end of its sweep, at every corner.
     - A recorded sweep from 0.01 to 60 GHz. A choke of 1.8 nH made \|S22\| 1.0022 near 4.5 GHz at
       ss_cold (mu 0.9978), so the choke is 2.4 nH.
     - ``make mu-sweep``: one turn inside the band, 1.0181 at 4.22 GHz at tt and 1.0551 at
       ff_cold, and mu falls toward 1 at both ends of the sweep where the output is almost
       lossless. The row: 1.0011 to 1.0017, least at 20 GHz. The design target of 1.05 is not
       reached.
   * - B1
     - low
     - pa_comp counted only sky130_fd_pr__nfet_01v8, so the 16 low-vt bias passes were in neither
       stress row.
     - pa_comp finds both nfet_01v8 and nfet_01v8_lvt.
     - pa_comp counts 123 devices at every corner. A test holds an lvt device
       (``tests/test_pa_comp.py``).
   * - B2
     - medium
     - With the change and a 1.8 nH choke, P1dB at ss_hot fell to 8.9 dBm, below the plan's
       9 dBm design target.
     - The choke is 2.4 nH (see F4).
     - pa_comp at ss_hot: 9.5 dBm.
   * - B3
     - medium
     - The detector trips early: 0.80 dB at tt, 1.16 dB at ss_hot, 1.07 dB at ss_cold, 0.28 dB at
       ff_hot and 0.20 dB at ff_cold below the square-law target (whole runs during design, from
       DETP - DETN at the strobes), so the floor search ended 2.13 dB low at ss_hot.
     - The target's formula sets the trip 1.4 dB above the target. The spread of about 1 dB over
       the corners is not mended.
     - whole err_db at most 1.09 dB (ff_cold). The spread is on the pending list
       (detector_trip_spread).
   * - B4
     - low
     - The three-clock trial makes the search transient longer (705 ns), and the finger-by-finger
       extraction of the core made each whole run five times slower.
     - The extraction joins each device's fingers (``layout/merge_fingers.py``).
     - pa_comp at tt: 47 s. The whole bench's CPU time is on the pending list (whole_cpu_time).
   * - B5
     - low
     - The datasheet, this table, a testbench message, a bias comment and the pending list still
       described the two-clock trial and the old bias.
     - Rewritten with this change.
     - Read again with this change.
   * - M1
     - medium
     - During the search at ff the comparator and the kit buffers pass 1.98 V at logic edges:
       2.135 V on the comparator's output buffer (unloaded) and 2.077 V on an enable buffer at
       ff_cold, 2.066 V Vgd inside the comparator at the strobe, and up to 6.3 ns above 1.981 V on
       the comparator's latch nodes. pa_comp holds the logic static, so the stress rows do not
       see it.
     - None yet. The edges come from the kit cells at a 1.98 V supply with the bench's 100 ps
       logic edges and no wire load on the comparator's output.
     - ``make stress-record`` (doc/records/whole_stress.md). Listed (stress_search_logic).
   * - M2
     - low
     - During the search the RF path's worst Vgd is 1.830 V (ff_hot) and 1.886 V (ff_cold), on
       segment 3's series switch about 6 ns after a code step, 50 to 116 mV above what pa_comp
       gives at the top code, and the common-source drains of off segments rise to 1.63 V under
       their cascodes.
     - None needed: within 1.98 V with 94 mV of margin.
     - ``make stress-record``.
   * - M3
     - low
     - The model bench's first detector runs read V(DETP) - V(DETN) 30 ns after each step, while
       the detector's slow pole is about 10 ns (12 ns at ss_cold) because its two filter
       sections load each other. The reading moved by up to 5 mV between windows near the trip.
     - 70 ns steps, an unread lead step at each target, and a settling check around each trip.
       The search strobes 100 ns after each code, so it reads a settled detector.
     - model bench at every corner: at most 0.2 mV of drift around the trips.
   * - M4
     - medium
     - The detector with the comparator alone trips within 0.12 dB of the square law at tt, but in
       the whole circuit the trip is 0.53 dB early at tt. RFOUT carries H2 at -8 to -14 dBc at
       tt, and the detector sees the total rms, 0.2 to 0.66 dB above the fundamental. A model
       fitted on the detector alone put the output 0.4 to 1.76 dB above the target with the
       1.4 dB trip offset, while the whole circuit lands 0.01 to 1.09 dB above it.
     - pa_env adds the harmonic power at RFOUT, measured by the model bench at codes 7, 11 and
       15 at the nominal drive, to the detector's square law. The harmonics themselves are not
       mended: the output network needs a second section or a trap at 4.8 GHz, after which the
       trip offset is set again.
     - Detector and comparator alone at the whole circuit's V(TGT) with the measured harmonics
       (doc/failures.md). model bench: err_max_db 0.95 to 1.42 dB, and at the whole bench's
       targets the model ends on the same code as the transistors at four corners, and one code
       higher at tt, where the target lies within 0.13 dB of the model's step. Listed
       (output_harmonics, detector_trip_spread).
   * - G1
     - high
     - The drawn power cell's VSS was a 1.4 um met2 bus with one pin, 4.2 times over the LEF's
       average limit at ff_cold and -9 dBm drive, and neither it nor the gate contacts (about
       84 ohm a segment) were in any bench. With both as resistors P1dB at ss_hot fell to
       8.01 dBm.
     - Each segment's source rises through its own via stack to a 7 um met5 strap pinned at both
       ends; every gate finger is contacted at both ends (19.6 ohm a gate path at tt); the strap,
       the via stacks, the drain pads and the gate paths are modelled in ``design/lines.py`` from
       the drawing, with the kit's corner-dependent cut resistances.
     - current_density row (own, at most 1): 0.65 at ff_cold (worst a segment's drain via1
       array), 0.50 at tt (``signoff sim signoff/squall.toml current_density``). P1dB at ss_hot
       8.53 dBm on the modelled return and contacts.
   * - G2
     - medium
     - The spread row held every gate at 0.55 V with ideal VSS, so it compared equal capacitances.
     - segment_spread now takes each segment's fundamental drain current in the whole circuit at
       the top code and the nominal drive, gates at VBPA, sources on the drawn return
       (``squall.toml``); pa_core.toml keeps a small-signal spread on the drawn return.
     - segment_spread: 0.10 % at tt to 0.41 % at ss_hot (at most 2 %), ``signoff sim
       signoff/squall.toml core_spread``. segment_spread_ac in ``signoff run signoff/pa_core.toml``.
   * - G3
     - high
     - The switches were not drawn and held about 8,300 um^2 of MIM, more than the core, so they
       could not sit where the feed model put them, and their wiring to the gates was an estimate.
     - ``seg_sw`` is drawn as a 7.95 by 49.35 um column under each segment with 192 um^2 of MIM
       (enable filters are thick-oxide MOS capacitors); the power cell's drawing places the 16
       columns between the gate feed and the segments; the fmax bench puts the extracted gate
       wiring ahead of the poly contacts and fingers, where the drawing has it.
     - ``signoff run signoff/seg_sw.toml``: DRC, LVS and tap_cap_balance (0.31 % at tt, at most
       2.41 %) pass. fmax ratio 0.930 (0.845 with the wiring capacitance behind the whole gate
       path). The assembly as one cell, ``pa_feed``, passes DRC, LVS and extraction in
       ``signoff run signoff/pa_core.toml``.
   * - G4
     - high
     - With 1 nH in VDD the amplifier oscillated; every bench had an ideal supply and ground.
     - 80 pF on die from VDD to the power cell's return, separate VSSP and VSSD returns, the
       driver, the bias and the buffers on filtered supplies, VCAS on its own node (5 ohm, 80 pF).
       A package model is written (``benches/package.spice``).
     - Not closed: with the package, P1dB at ss_hot was about 7.1 dBm, mu 0.97 at ff_cold and
       stress 1.994 V at ff_cold, so the benches do not yet use it (pending package_in_benches).
   * - V1
     - high
     - The first enable filter (about 55 kohm and 0.4 pF, 22 ns) held each trial's output past
       its strobe: code_step 117 ns at ss_hot and 111 ns at ss_cold against 90 ns.
     - Two sections of about 2.2 kohm and 0.4 pF, which keep the buffers' ripple under 0.1 mV,
       then W1 and W2.
     - code_step at ss_hot 87.9 ns with W1, W2 and W5 (90.05 ns before them).
   * - V2
     - high
     - The assembly of switches, feeds and return strap is never checked by DRC or LVS, has no
       top-level pins for the enables and supplies, and the switch cell places its output at a
       fixed offset rather than the geometry file's.
     - The power cell's script checks that the switch cell is exactly the pitch by
       switch_height. ``pa_feed`` is a cell of ``signoff/pa_core.toml`` with a hand-written
       schematic, and every port is pinned in its own top cell: the enables below the gate
       feed, the switch rails on straps beyond both ends of the row. Adjacent switch columns'
       MIM bottom plates were 1.15 um apart, under the 1.2 um rule, and now keep 1.25 um. The
       switch cell still places its output at its own offset.
     - ``signoff run signoff/pa_core.toml``: DRC, LVS and extraction of pa_feed pass. LVS
       resolves the 16 equal columns by pin name, so it would not see two enables swapped; the
       script draws enable k on column k. The enable straps' coupling is in pa_cell (W5).
   * - V3
     - high
     - The split returns, decoupling and VCAS node are never judged against bond wires.
     - None yet.
     - pending package_in_benches.
   * - V4
     - low
     - The spread row's description named a packaged circuit that the deck does not have.
     - Description corrected when the row moved to ``squall.toml``.
     - ``signoff/squall.toml``.
   * - V5
     - low
     - Each feed and strap section carries its own partial self-inductance only, so the line's
       inductance from centre to end is 2.4 to 2.8 times below that of one bar of the same length.
     - Not mended; at 2.4 GHz the return's 19 pH is 0.3 ohm against the segments' own impedance.
     - None (noted).
   * - V6
     - low
     - current_density shares a via array's current evenly, while an inner source diffusion's
       cuts carry 1.2 times the average.
     - Not mended; the worst ratio (0.65) stays below 1 with that factor.
     - None (noted).
   * - V7
     - low
     - The source and drain tap models leave out the diffusion contacts, straps and columns,
       about 0.5 ohm on the source side and 1 ohm on the drain side.
     - Not mended.
     - None (noted).
   * - V8
     - low
     - A comment gave VCAS 20 pF where the device is 80 pF.
     - Corrected.
     - ``design/squall_analog.spice``.
   * - W1
     - high
     - The enable buffers' supply came through 10 kohm. A code edge charges up to eight enable
       filters from it at once, so it sagged by 0.2 V and recovered over about 400 ns, and the
       enables rose late and low (read in the waveforms of code_step at ss_hot).
     - VDDE through 110 ohm (4.6 ns with its 40 pF), then 19 ohm (W2).
     - code_step at ss_hot, 88.8 ns with 110 ohm alone.
   * - W2
     - medium
     - The buf_2 that drives each enable filter pulls up through about 2.5 kohm at ss_hot, as
       much as a filter section.
     - buf_4 on each enable (buf_8 settled sooner but made each step of the whole bench about
       80 % dearer), VDDE through 19 ohm.
     - code_step at ss_hot, 87.9 ns with W5's capacitor (``signoff sim signoff/squall.toml
       code_step --corner ss_hot``).
   * - W5
     - high
     - The drawn assembly's enable straps couple about 3.5 fF of the gate feed and 1.2 fF of two
       switch outputs each (extraction of pa_feed). With them in pa_cell the ripple on the
       enable buffers rose from 0.091 to 0.33 mV at tt against the 0.1 mV row.
     - The straps' coupling is in pa_cell; 0.6 pF at each buffer's output; VDDE through 19 ohm.
     - enable_ripple 0.097 mV at ff_hot (``signoff sim signoff/squall.toml pa_comp``), met
       with little margin; code_step 87.9 ns at ss_hot.
   * - W3
     - high
     - The whole bench stalled at clock edges in six of eight mismatch samples and at ss_cold in
       one sign-off run (timestep too small at the logic's output bridge, or a crawl to the
       time-out), so trim_err_mismatch had no figure.
     - The logic's outputs rise and fall in 500 ps rather than 100 ps in the cosimulation
       wrapper.
     - trim_err_mismatch in the sign-off run.
   * - W4
     - medium
     - The whole bench read the output 40 ns after done, while the last bit can change the code
       at done; at ss_cold the last two windows differed by 0.28 dB.
     - The bench waits 100 ns after done and fails when its last two windows differ by more than
       0.1 dB.
     - whole at every corner and sample. The stepping at ss_cold that later failed this check
       was the simulator's (W6).
   * - P1
     - high
     - A search started at power-up decided bit 3 before the driver's bias settled and kept it
       wrongly at tt and ss_hot.
     - Datasheet: start 2 us after VDD.
     - Bias ramp run at five corners; pending whole_power_up.
   * - W6
     - high
     - At ss_cold the whole bench's output stepped by about 0.45 dB after the search: XSPICE
       forced trtol to 1, the step rose and fell with the clock edges, and the tanks' level
       moved with the step (0.13 dB from 20 to 10 ps).
     - The whole bench sets xtrtol 20 and a 10 ps step.
     - Search decks at 20, 10 and 5 ps by hand; whole at every corner and sample.
   * - W7
     - high
     - Code 0 to 8 settled in 93.5 ns at ss_hot (10 ps, pure trapezoidal) against 90 ns: eight
       switches lift the gate feed's dc by 0.19 V, which returned through 1 kohm in 22 ns.
     - Feed resistor about 590 ohm; P1dB at ss_hot 8.15 dBm (8.44 with 1 kohm).
     - code_step at ss_hot with xmu 0.498 by hand (power cell and switches extracted): 76.4 ns
       (88.1 ns with 1 kohm); pa_comp p1db.
   * - W8
     - high
     - A late rise 85 to 125 ns after a code step: pure trapezoidal integration let DS of the
       off switches ring, and the output rose 0.4 dB at code 8 (1 dB at code 0).
     - The whole bench, code_step and the model's transistor runs set xmu 0.498.
     - Decks by hand on the sign-off netlists (trapezoidal, Gear at 20, 10 and 5 ps, xmu);
       code_step in the clean-clone run of 83bd822: 31.3 to 75.9 ns, met at every corner.
