Design review
=============

Faults R1 to R8 were found in the plan before design work, by reviewers who had only the
specification and the plan. A second reading of the plan and the specification added S1 to S3,
and R9 was found in this design's own runs. Each fault is given with its failing case, its
severity, the fix and what covers it. Results are from the schematic, in the run
``signoff run signoff/squall.toml`` that ``.ci/run`` made on a clean clone, unless a row names
another run.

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
     - The feed sits at 0.3 V (VBFEED), the switch gate is fed through 56 kohm so it follows its
       channel, and a MIM and the segment's own 5.7 kohm bias resistor sit behind the switch.
     - pa_comp p1db: 10.7 dBm at ss_cold, 9.0 dBm at ss_hot. pa_comp at ff_hot: worst Vgd on the
       RF path 1.76 V (``xdut.xpa.xsw16.xm5``, the series switch), worst Vgd overall 1.98 V
       (``xdut.xbuf_en14.x0``, an enable buffer at the rail). The large-signal ``seg_sw`` run at
       ss, -40 C, 1.62 V is not yet run.
   * - R2
     - high
     - The tap load changed with the code, detuned the driver's tank and made code steps up to
       1.8 dB, so the trim error reached 2.4 dB.
     - ``seg_sw`` switches a dummy MIM onto its tap when off. The budget carries a largest step of
       1.02 dB.
     - whole err_db: 0.79 dB at tt, 0.84 ss_cold, 0.01 ff_hot, 0.71 ff_cold, 2.22 dB at ss_hot
       (missed, pending; see R9). Code sweep 7 to 15 at the nominal drive (``make review-runs``):
       the largest step in the top 6 dB is 1.34 dB at tt, 1.33 ss_hot, 1.43 ss_cold, 1.19 ff_hot
       and 1.20 ff_cold, each between codes 7 and 8 (8 and 9 at ff_hot). That is above the
       1.02 dB budget line, because the nominal drive compresses the top codes, so the top 6 dB
       reaches down to code 7 (pending). The model is not built.
   * - R3
     - high
     - RF coupled onto the enables pushed the thin-oxide buffers above 1.98 V at ff.
     - The enable inverters, pull-down and dummy switch of ``seg_sw`` are g5v0d10v5, with an RC
       filter at the enable input and MIMs on the inner enable nodes.
     - pa_comp at ff_hot and ff_cold: worst device ``xdut.xbuf_en14.x0`` or ``xbuf_en15``, 1.98 V
       printed to 1 mV (1.980008 and 1.980007 V unrounded, 8 uV above the limit), enable ripple
       17 uV at ff_hot and 14 uV at ff_cold, held by the project's own row to at most 0.1 mV.
   * - R4
     - medium
     - The detector's 2.4 GHz ripple was sampled at a fixed RF phase, worth up to 0.48 dB.
     - Two RC sections of about 3 ns in each detector filter.
     - detcmp prints the ripple (ripple_mv) at every corner. ``whole`` at tt with the RF phase
       moved by a quarter period (``make review-runs``): err_db 0.785 dB against 0.794 dB, so
       they agree within 0.01 dB. That run also showed the bench's own fault of sampling TGT
       (see the failure notes).
   * - R5
     - medium
     - The detector outputs had the wrong polarity, so the search ended at code 0.
     - DETP is the replica's load and DETN the detector's, so CMP is high above the target.
     - detcmp (own rows): CMP is 1 after every strobe 1 dB above the trip and 0 after every strobe
       1 dB below, at all five corners. main_tt: 0.79 dB.
   * - R6
     - medium
     - At ss_hot the detector slope is small, and the budget had no line for pair mismatch.
     - The budget carries the worst-corner slope and separate mismatch and offset lines.
     - trim_err_mismatch: 8 samples at tt, 0.44 to 1.22 dB. ``whole`` at ss_hot with a target
       6 dB below the top (``make review-runs``): err_db 1.92 dB, within the limit but with no
       margin, for the settling reason of R9.
   * - R7
     - medium
     - The fmax netlist could carry the switches, and contacting the gates at both ends made the
       feed count more, so the ratio fell to 0.3 to 0.78.
     - Array and unit carry exactly the gate-finger resistance and the segments, the array also
       the feed lines, switches in neither. The gate feed is centre fed on met3.
     - fmax at tt: ratio 0.951 (array 42.9 GHz, unit 45.1 GHz), feed resistance 0.068 R_u/16.
       Sweep of gate-feed width (``make fmax-sweep``): 2 um 0.871 (0.271 R_u/16), 4 um 0.919
       (0.144), 6 um 0.936 (0.102), 10 um 0.951 (0.068).
   * - R8
     - medium
     - A 40 to 60 ohm drain load with the choke's DC drop missed P1dB and efficiency at ss_hot.
     - The drain load is about 38 ohm, and ``ind`` drops DC through its wL/10.
     - pa_comp at ss_hot: P1dB 9.0 dBm, drain efficiency 30.9 %, DC drain voltage 1.54 V at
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
     - ``pa_core_cs`` is the common-source-only variant of the core, and the fmax bench measures
       array and unit on it.
     - fmax at tt on ``pa_core_cs``: 0.951. The layout of the variant is not built, and is
       pending.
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
     - Found in this work: newly enabled segments settle in 50 to 100 ns, while the comparator
       was strobed 40 ns after each trial, so trials read low and the search kept bits (1.8 dB
       at tt).
     - The comparator is strobed 60 ns after each trial, VBPA and the feed level are held by
       lower impedances, and the bias resistor of each segment is 5.7 kohm.
     - whole: 0.79 dB at tt. At ss_hot the first trial is still about 6 dB low at the strobe,
       because the bias pass and the feed's DC level recover slowly there, and the error is
       2.22 dB (open, pending).
