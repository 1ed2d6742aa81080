Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases
through the plan's charge equations and single-device operating points. A second reading of the plan
added cases 11 to 13. Each case, its severity, the fix and the run or test that covers it are listed
below. Where the covering part is not built yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Standard-threshold switches and input pair do not conduct at 1.62 V, ss, -40 C (thresholds
       0.97 V and 1.14 V at that bias).
     - high
     - pfet_01v8_lvt input pair. Signal-side transmission gates of lvt devices, sized from an
       on-resistance sweep at ss 1.62 V -40 C and ff 1.62 V 85 C. vcm placed where the worst
       on-resistance of the sweep is lowest. Switch capacitance counted in the loads.
     - ``switch`` bench at ss_1v62_m40c and ff_1v98_85c with vdd 1.62 V (stretch rows
       ``switch_ron_*``). ``ota`` bench at ss_1v62_m40c.
   * - 2
     - The four-input comparator's trip point follows the common-mode difference between the
       bandpass output and the threshold (about 2 mV per mV at ss, -40 C).
     - high
     - Every comparator input coupled through a capacitor that sits on vcm in p2 and on its input
       in p1, with the gates reset to one comparator bias. Threshold centred on the vcm pin. Strobe
       in the second half of p1.
     - ``comp`` bench: ``offset_mv`` over 30 mismatch samples, ``offset_cmhi_mv`` and
       ``offset_cmlo_mv`` with the threshold common mode 10 mV off vcm.
   * - 3
     - Calibration at 100 kHz sets the peak too high when f0 is low (0.28 dB at 99.1 kHz).
     - high
     - Cs1 and Cs3 are 10 and C1, C2 127 of one 157.5 fF unit, a ratio 0.25 % above the ideal, so
       that f0 sits at 100.0 kHz at the typical OTA gain. OTA gain aimed at 60 dB.
     - ``ring`` bench: ``f0_khz`` at every corner against 100 kHz +- 0.4 % (row ``f0_centred``).
       ``model`` bench: the extracted ratios, the OTA gain measured at the same corner and 200
       calibrated draws (row ``peak_gain_yield``), the model's f0 held within 0.3 % of the ring's
       at each corner (goals ``f0_model_error_*_pct``). ``tests/test_model.py`` holds the finite-gain
       pull and loss of 50 dB against the plan's figures. A bias slip that costs both OTAs 12 dB
       (46 dB at tt) still calibrates to within 12.0 +- 0.4 dB in every draw at tt, ss and ff (model
       runs in a patched copy).
   * - 4
     - A stale "above" from the wait clears a trim bit.
     - high
     - The comparator latch reads "below" while cmp_en is low. Decisions count from the third cycle
       after cmp_en rises.
     - In the logic and the comparator. ``logic`` bench (row ``logic_bench``): cases
       ``stale_above_keeps_bits`` and ``stale_above_fifth_trial`` hold cmp high through every wait
       and the first two cycles of each window. The fault ``cal_guard_first_cycle`` (decisions
       counted from the first cycle) fails both.
   * - 5
     - 300-cycle tone runs sit on the steep part of the ring-up, so small timing differences move
       the amplitude by more than the agreement limit.
     - high
     - The tone bench runs 904 cycles from a p1 edge. ``tools/tone_read.py`` takes the phasor of
       every tone period from the held samples and extrapolates their geometric approach to the
       steady-state gain. The agree bench will read both runs with one fit from one p1 edge.
     - ``tests/test_tone_read.py``: known gain, offset, a start shifted by +- 1 us, a ringing
       approach read against the settled value, a growing output and too few periods, both of
       which must fail. ``agree`` bench (row ``model_agreement``): transistors and model from the
       p1 edge at 12.01 us, both read at cycle 300 by ``tools/amplitude_read.py``, whose tests
       include a start shifted by +- 1 us. The steady state is compared by the goal
       ``tone_gain_model_error_db`` (tone bench against the model's gain at code 2). The planted
       fault ``core_trim_bit_order`` (trim pins reversed at the top level) reads 0.36 dB at cycle
       300 and fails ``model_agreement``.
   * - 6
     - With four trials the end-code flags cannot tell a correct part at code 0 from one 1.2 dB high.
     - medium
     - A fifth trial at code 0 decides cal_high. cal_low is the code-15 end stop.
     - In the logic. ``logic`` bench: answers at codes 0, 1, 14 and 15 with every trial crossing,
       a gain out of range high (cal_high) and low, and no tone (cal_low).
   * - 7
     - Read literally, the phasing sentence gives each integrator a full delay and the loop grows.
     - medium
     - Each output is sampled while it settles and passed on while it is held (the capacitor table
       of the core).
     - ``ring`` bench: ``q`` from the decay. ``tests/test_model.py``: the capacitor table's phasing
       gives a pole radius below 1 and Q 16.0 with ideal parts, the phasing of this case 1.0006.
   * - 8
     - Settling was budgeted as one pole, and OTA input capacitance was counted as damping.
     - medium
     - OTA sized for the two-pole loop with 1 pF input capacitance at code 15 and 70 degrees at ss.
     - ``settle`` bench at ss_1v62_m40c, code 15, full-scale step. ``ota`` bench phase margin at
       ss_1v62_m40c against 70 degrees (stretch rows ``ota*_pm_design``).
   * - 9
     - The 8 fF trim unit cannot be a 2 x 2 um MIM (9.25 fF at typical, 11.2 fF at cap high).
     - medium
     - Bits 1 to 3 are one, two and four 16 fF units. Bit 0 is the difference of a 17.25 fF MIM on
       its own side and a 9.25 fF MIM cross-coupled from the other side.
     - ``trim`` bench at every corner: each step in fF (stretch rows ``trim_step_*``).
   * - 10
     - The noise estimate was low.
     - low
     - Estimate corrected to about 150 uVrms.
     - ``model`` bench, stretch row ``noise``: 151, 169 and 189 uVrms at ss, tt and ff, an
       estimate from kT/C and each OTA's ``.noise``.
   * - 11
     - The gain-yield row can pass while the real filter is detuned: an f0 of 98.5 kHz passes the
       f0 row, and calibration at 100 kHz then leaves the peak about 12.9 dB.
     - high
     - The model must take the capacitor ratios and trim steps of the core at each corner and
       check its f0 against ``ring.f0_khz`` within 0.3 %. The project's own row ``f0_centred``
       holds the ring to 100 kHz +- 0.4 %.
     - ``ring`` bench (``f0_centred``). ``model`` bench: the extracted core's capacitors by charge
       transfer and the trim steps at each corner, with f0 held against ``ring.f0_khz`` by the goals
       ``f0_model_error_*_pct`` (0.03 to 0.05 %) and rows ``f0_model_*`` within 0.4 % of 100 kHz.
   * - 12
     - Phase margin was budgeted only in the integrating phase, but the hold phase has a higher
       feedback factor and a lighter load, so the loop is about three times faster there.
     - high
     - The ``ota`` bench measures the differential and common-mode loops of each OTA in both
       phases and reports the lower margin.
     - ``ota`` bench (``int1_pm_deg`` and the others are the lower of p1 and p2).
   * - 13
     - A host that holds cal_start high after cal_done restarts the search, which then ends at
       code 15 once the tone is removed.
     - medium
     - One search per synchronised rising edge of cal_start. Trim, cal_done and the flags hold
       until the next rising edge or reset.
     - In the logic. ``logic`` bench: cal_start held high after cal_done with the tone removed keeps
       the code and the flags, and a new rising edge starts a search. Cases of cal_start raised and
       of reset in the middle of a search.
   * - 14
     - A four-input StrongARM behind 100 fF coupling capacitors cannot meet a 2 mV trip-error sigma:
       the input pairs need about 400 fF of gate each, so the coupling passes only about a fifth of
       the signal.
     - high
     - An auto-zeroed four-input preamplifier ahead of a two-input StrongARM latch. In p2 each gate is
       tied to the preamplifier output on its own drain side, so the coupling capacitors store the
       preamplifier offset. This changes the plan's comparator. Its independent review is the
       second round below, and its power-down and wake-up were reviewed in the third round.
     - ``comp`` bench: ``offset_mv`` over 30 mismatch samples at the typical corner.

Second round
------------

The first cut changed the plan in three places (the comparator, three common-mode references and a
load on the lowpass outputs). A reader who had no part in the design checked it against the
specification, the plan and the netlists, and each case was then run on the project's own benches.
Rows 15 to 18 are its findings. Rows 19 to 23 are the other repairs made with them. Figures come from
the runs named, on the extracted core unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - OTA1's hold-phase margin rested on the 0.5 pF load outside the IP: 75.2 degrees with it and
       63.9 degrees without it at ss_1v62_m40c.
     - medium
     - The ``ota`` bench runs every corner unloaded and at 0.5 pF, the largest load of the
       datasheet, and reports the lower margin. With the sinks on the feedback node and the drawn
       core, OTA1 holds 76.7 to 77.7 degrees unloaded and 80.3 to 80.9 degrees loaded.
     - ``ota`` bench, rows ``ota1_pm`` and ``ota2_pm`` (lower of the phases and loads), figures
       ``int1_pm_bare_deg`` and ``int1_pm_loaded_deg``.
   * - 16
     - The tail (195 um) and the input pair (300 um) exceeded the 100 um bins of the kit's default
       ngspice library, so the OTA loaded only with the continuous models.
     - medium
     - Every wide device is a row of repeated instances within 100 um (tail five of 81 or 95 um,
       pair four of 75 um a side), not ``m=``, so each keeps its own mismatch draw. Every size was
       loaded with the binned library in a single-device deck. The README names the model set of
       the figures (the continuous models).
     - Single-device deck with the binned library. Sign-off runs the continuous models.
   * - 17
     - The comparator's preamplifier and reference drew about 63 uA while the filter ran, with the
       whole circuit at 1.90 of 2.0 mW. The divider comments gave the wrong unit.
     - low
     - A pfet switch above the reference resistor and a pull-down on its gate line power both down
       while en is low (0.38 uA against 67.6 uA at tt_1v80_27c). The comment of the 16-unit divider
       of vcms and vcmi now gives 4.69 kOhm a unit and 24 uA at tt_1v80_27c.
     - ``comp`` bench: ``offset_wake_mv``, the trip error at the third strobe after en rises, row
       ``comp_offset_wake`` (30 samples at tt_1v80_27c: sigma 1.00 mV, against 1.05 mV for
       ``offset_mv``). ``idle_ua`` and ``active_ua``.
   * - 18
     - The comparator was tested at a 10 mV common-mode difference while the OTA outputs sat 19 to
       56 mV above vcm.
     - medium
     - The folding sinks sit wholly on the common-mode feedback node, the tail and its bias diode
       share one length, and the sink width centres the output. The output common modes now lie
       within -9.1 to +9.5 mV of vcm over the corners, inside the 10 mV at which the comparator is
       tested.
     - ``ota`` bench, rows ``ota1_cm_error`` and ``ota2_cm_error`` within +- 10 mV at every
       corner. ``comp`` bench, rows ``comp_offset_cm_high`` and ``comp_offset_cm_low``.
   * - 19
     - Measured from p1b and p2b the early lead was 0.87 ns at ff_1v98_85c, under the 1 ns window,
       and the clock bench read it from p1 and p2 only.
     - medium
     - The bench reads the lead from both halves of every left-plate gate. p1 and p2 run one light
       stage behind p1b and p2b with a last stage sized to catch up, and the first stage of each
       main path is lvt.
     - ``clock`` bench, rows ``clock_early_lead`` (earliest half) and ``clock_early_lead_max``
       (latest half), both 1 to 2 ns at every corner.
   * - 20
     - The schematic blocks had junction areas but no wire loads.
     - medium
     - Estimated wire capacitance, with its length and fF/um beside it, on the OTA outputs, inputs,
       folding nodes and tail, the phase lines that leave the clock generator, the comparator
       inputs and the bias lines. The drawn core has none, because its extraction replaces them.
     - Every bench that includes the blocks.
   * - 21
     - Start-up of the self-biased block was shown only on a 1 us supply ramp of the whole circuit.
     - medium
     - A ``bias`` bench ramps the supply in 1 us and in 1 ms with the whole circuit as load and
       reads the last time that the bias current lies outside 5 % of its operating point.
     - ``bias`` bench, rows ``bias_start_fast`` and ``bias_start_slow`` at every corner.
   * - 22
     - ``make plots`` failed on a clean machine, because matplotlib was not installed.
     - low
     - matplotlib is in ``requirements.txt``, which ``.ci/run`` installs.
     - ``.ci/run``.
   * - 23
     - Integrator 1 settled in 48.3 ns on the schematic, and the drawn core's wiring slowed it to
       52.6 ns at ss_1v62_m40c.
     - high
     - OTA1 has its own tail width (5 x 95 um, 17 % more current, 0.09 mW at typical). Integrator 1
       now settles in 48.0 ns and integrator 2 in 47.2 ns, 4 and 6 % inside the row, and the
       whole circuit draws 1.96 mW. The 10 % margin aimed at would need about 0.19 mW more, which
       the power row does not leave. Since the OTA bias change of row 26 they settle in 44.5 and
       43.9 ns, within the 10 % margin, at 1.944 mW.
     - ``settle`` bench, rows ``settle_int1`` and ``settle_int2``, stretch rows
       ``settle_int1_margin`` and ``settle_int2_margin``. ``tone`` bench, row ``power``.

Third round
-----------

The changes of the second round to the OTA (sinks on the feedback node, tail length, OTA1's own tail),
the comparator (power-down) and the clock generator (both halves within the lead) were read by two
further reviewers who had no part in them, from the specification, the plan and the netlists only,
with ngspice runs of their own on the schematic blocks. They confirmed the comparator's wake-up (a
correct decision on the first strobe after one full p2 at every corner), the non-overlap (2.1 to 4.9
ns), the common-mode loop (about 96 degrees) and start-up (output common modes within 10 mV in 4.1
to 5.1 us). Their faults follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - With the comparator enabled the whole circuit draws 2.01 mW at tt_1v80_27c (operating point,
       input at vcm). The OTA top sources carry 67 uA, not 60, since they mirror the 2 um bias
       diode at 1 um.
     - medium
     - None in the circuit. The comparator runs only while calibrating (1.09 ms), and power while
       filtering is 1.944 mW with it powered down. Top sources at 2 um, sized for 60 uA, gained 1 to
       1.2 dB and 0.07 mW but spread the output common mode to -16.1 and +7.7 mV, so they were
       left at 1 um and their comment corrected.
     - ``tone`` bench, row ``power`` (comparator powered down).
   * - 25
     - The early lead falls to 0.92 to 0.96 ns at slow or fs transistors with res and cap low, and
       reaches 1.89 ns at sf with res and cap high. The RC lead spreads 2:1 with the passives,
       the whole window, so no resistor length holds both ends.
     - low
     - The lead capacitors are nfet gates, which follow the transistors and not the cap corner.
       The lead is 1.07 to 1.77 ns at the three sign-off corners and the four crossings. The
       skewed corners are row 28.
     - ``clock`` bench, rows ``clock_early_lead`` and ``clock_early_lead_max``;
       ``doc/crossings.md``.
   * - 26
     - At ff, 1.62 V, 85 C the OTA gain is 51.8 dB at rest and falls to 45.8 dB at 0.25 V a side (the
       code-15 peak) and 41.9 dB at 0.3 V a side, because the pfet cascode leaves saturation above
       about vbpc plus its threshold. The top sources have only 27 mV of spare drain voltage at ss,
       1.62 V, -40 C, so vbpc cannot simply be raised.
     - medium
     - vbpc comes from one lvt diode, whose overdrive grows from ss -40 C to ff 85 C about as the
       top-source vdsat does, both cascodes are five times wider and vbnc is lower. The gain at
       0.3 V a side is 50.6 and 50.3 dB at ff, 1.62 V, 85 C and 59.9 and 59.4 dB at ss, 1.62 V,
       -40 C. Integrator 1's phase margin at ss_1v62_m40c falls to 62.7 deg. The change was read
       by a reviewer (fifth round).
     - ``swing`` bench, rows ``ota1_gain_swing`` and ``ota2_gain_swing``;
       ``doc/attempts/ota_swing-1.md`` to ``-3.md``.
   * - 27
     - The OTA gain sits below the plan's 60 dB design target: 55.1 dB at ff_1v98_85c and 51.8 to
       52.0 dB at ff, 1.62 V, 85 C.
     - low
     - None. The 50 dB row holds at every corner and crossing, and f0 sits within 0.04 % of
       100 kHz on the extracted core at tt_1v80_27c and ss_1v62_m40c. Since the OTA bias change of
       row 26 the gain is 59.2 to 61.1 dB at the sign-off corners and 56.8 dB at ff, 1.62 V, 85 C.
     - ``ota`` bench, rows ``ota1_gain`` and ``ota2_gain``; ``ring`` bench, row ``f0_centred``.

Fourth round
------------

The lead capacitors of the clock generator were changed from MIM to nfet gates (row 25). The change
was read by a reviewer who had no part in it, from the specification, the plan and the netlist only,
with clock bench runs at 21 corners and 10 fixed-seed mismatch samples at three of them. The phases
never overlapped and every edge was found. Its faults follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - At fs transistors with res and cap low, 1.62 V and -40 C, p1b leads by 0.94 ns, under the
       1 ns window (1.00 ns at 1.98 V), and at sf with res and cap high, 1.62 V and 85 C, p2 leads
       by 1.86 ns. The resistor corner still moves the RC by about 13 %, the trip point of the
       first lvt stage moves between about 0.64 and 0.83 V with the skew, and p1 trails p1b by 0.1
       to 0.3 ns. With the MIM the fs case was 0.80 ns.
     - low
     - The pull-ups of the p1b and p2b drivers are 12 um instead of 16 um, so p1b and p2b rise level
       with p1 and p2, and the lead resistors are 25 um: 1.064 to 1.877 ns over the sign-off corners
       and the six crossings. An earlier change with wider p1 and p2 stages was undone because the
       tone bench read 2.015 mW, an error of its 2.5 ns output grid, which is now read by a charge
       integrator.
     - ``clock`` bench at ``fs_1v62_m40c_rclow`` and ``sf_1v62_85c_rchigh`` of
       ``benches/crossings.toml``; ``doc/attempts/clock_lead_skew-1.md`` to ``-3.md``;
       ``doc/crossings.md``; ``tone`` bench, row ``power``.
   * - 29
     - Below about 0.4 V the nfet gate is in depletion (16 to 24 fF against about 56 fF), so the
       rising RC edge is faster than with the MIM and the non-overlap is shorter at fast corners:
       2.12 ns at ff, 1.98 V, -40 C with res and cap low (2.24 ns with the MIM), and 2.04 ns at the
       least of 10 fixed-seed mismatch samples there. The window is 2 to 5 ns.
     - low
     - None. No overlap or miss was shown, and the corner is kept for the clock bench.
     - ``benches/crossings.toml`` corner ``ff_1v98_m40c_rclow``; ``doc/crossings.md``.
   * - 30
     - clk_nonoverlap_ns is the smallest of the gaps between the halves, so the largest gap is not
       judged. At ss_1v62_m40c the gap from p2b to p1 is 5.03 ns (5.73 ns with the MIM).
     - low
     - None. The time that the gaps take from settling is bounded by the shorter-phase row (57.6
       ns at ss_1v62_m40c against at least 55 ns), and the settling rows are met with it.
     - ``clock`` bench, row ``clock_phase``; ``settle`` bench.

Fifth round
-----------

The OTA bias was changed for the gain at full swing (row 26): vbpc from one lvt diode in place of a
diode lifted by a resistor, both cascodes five times wider and vbnc lower. The change was read by a
reviewer who had no part in it, from the specification, the plan and the two changed netlists only.
The reviewer's decks put the OTA in a DC servo and in an AC loop with ideal switch resistances,
without the core, and loaded the kit's binned ngspice library. Sign-off loads the continuous models,
and the project's benches hold the extracted core. Its faults follow, each with the figure of the
project's own bench beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - At fs, 1.62 V, 85 C the gain at 0.3 V a side is 37.8 dB (24.6 dB before the change), with
       the input pair 30 mV and the low-side nfet cascode 18 mV from triode, because vbnc sits at
       1.075 V there. The same deck with the continuous models gives 48.6 dB.
     - medium
     - None in the circuit. The swing bench gives 50.98 and 50.62 dB at fs_1v62_85c_rchigh and
       59.1 and 58.8 dB at fs_1v62_m40c_rclow. The binned and continuous model sets differ by
       about 11 dB in this case, and sign-off uses the continuous set.
     - ``swing`` bench at ``fs_1v62_85c_rchigh`` and ``fs_1v62_m40c_rclow`` of
       ``benches/crossings.toml``; ``doc/crossings.md``.
   * - 32
     - The wider nfet cascode halves the fold pole (about 1.2 to 0.6 GHz at ss, -40 C). In the hold
       phase with only C1 and 100 fF on the output the phase margin is 47.5 deg at fs, 1.62 V,
       -40 C (49.7 deg with the continuous models) and 67.5 to 68.5 deg before, and a step rings
       at about 500 MHz. With 0.5 pF of load it is 63.8 to 66.5 deg.
     - medium
     - None. With the extracted core in place of C1 alone, the lowest margin of p1 and p2,
       unloaded and at 0.5 pF, is 62.7 deg at ss_1v62_m40c, 61.7 deg at ss_1v62_m40c_rclow and
       64.4 deg at fs_1v62_m40c_rclow, above the 60 deg rows and under the 70 deg design target.
       Both integrators settle within 45 ns at ss_1v62_m40c.
     - ``ota`` bench, rows ``ota1_pm`` and ``ota2_pm``, stretch rows ``ota1_pm_design`` and
       ``ota2_pm_design``; ``settle`` bench.
   * - 33
     - At ff, 1.62 V, 85 C the gain at 0.3 V a side is 1.2 dB above 50 dB, and 3 of 40 fixed-seed
       mismatch draws fall to 49.05, 49.46 and 49.75 dB (median 51.3 dB). vbpc spreads by 22 mV
       sigma from its single small diode and vbnc by 12 mV.
     - low
     - None. The gain rows of the specification hold at the nominal corners, and the swing rows
       are read without mismatch. The draws were run with the binned models only.
     - ``swing`` bench, rows ``ota1_gain_swing`` and ``ota2_gain_swing`` (nominal).
   * - 34
     - The comment of the vbpc diode gave 0.77 V below vdd at ff 85 C (0.718 V in the reviewer's
       deck) and said that the top sources keep the same margin at both ends. At 0.3 V of swing
       they keep 43 mV at ss_1v62_m40c and 109 mV at ff, 1.62 V, 85 C.
     - low
     - The comment now says that the top sources stay out of triode at both ends, and names the
       supply of its figures (766 and 887 mV below vdd at 1.62 V in the swing bench).
     - ``spice/pocband_bias.spice``.

The reviewer found no fault in the start-up of the new bias (supply ramps of 10 us and 100 ns at
three corners, and a DC solve from zero current), in the output common mode (within 2 mV of its
value before the change), or in the loop phase margin of the integrating phase with the full load
(107 to 114 deg).

Review of the landed design
---------------------------

The landed design was read by a reviewer who had no part in it, from the specification, the plan,
the results, the six netlists and the benches. Its cases are numbered after the rows above. Figures
come from the runs named in the last column, on the extracted netlists of every block but the OTA.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - Power passes only with the comparator off and the logic left out. The comparator draws
       67.6 uA when enabled, so the whole circuit drew about 2.07 mW through every window of a
       calibration, and the logic's own power was in no figure.
     - high
     - The comparator's reference runs at about 4.5 uA and each preamplifier tail at half of it,
       with longer load resistors (13.4 uA active on the schematic, 16.5 uA drawn). The logic's
       clock tree is built of clkbuf_2 cells in place of clkbuf_16. The flow reports the logic's
       power at the typical library, and two goals add it to the filtering and the calibrating
       power.
     - ``cm`` bench figure ``power_mw`` in row ``power_calibrating``; ``flow`` figure
       ``power_mw`` in row ``logic_power``; goals ``power_filtering_total_mw`` and
       ``power_calibrating_total_mw``.
   * - 36
     - The ota bench loaded each bandpass output with 100 fF for the comparator, which presents 9
       to 15 fF, and so overstated OTA1's hold-phase margin. With the comparator itself the margin
       fell to 59.2 deg at ss_1v98_m40c_rclow (corner sweep).
     - high
     - The ota, swing and settle benches carry the comparator itself. The ota and swing decks
       share one body (``benches/ota_loop.inc``), and ``tools/ota_read.py`` picks the worst of
       loads and phases with unit tests. The core puts 0.4 pF on each bandpass output for OTA1's
       hold phase, as it puts 0.2 pF on each lowpass output for OTA2's.
     - ``ota`` and ``swing`` benches, rows ``ota1_pm`` and ``ota2_pm``; corner sweep
       (``make sweep``) in ``doc/crossings.md``; ``settle`` bench at ss_1v62_m40c.
   * - 37
     - The output common mode of the clocked circuit is set by switch charge, which the ota bench
       cannot see. The sink-side feedback switches near vbn are transmission gates whose pfet
       halves stay off, so their nfet channel charge lands on cmfb against a 27 fF sampling
       capacitor. The whole circuit at tt_1v80_27c read +11.9 to +13.5 mV late in p1.
     - medium
     - The sink-side switches are single nfets on the early phases, so they open before the
       output side, and a dummy on cmfb takes up the half channels of the p2e switches. The rest
       of the offset was the sinks' own, which the ota bench had read four times too large at its
       cold corners. 4 % wider sinks centre it over the corners. The clocked reading at full swing
       is -6.3 to +6.6 mV over the three corners and -8.9 to +9.7 mV with the seven crossings.
     - ``cm`` bench, rows ``ota1_cm_clocked_p1``, ``ota1_cm_clocked_p2``, ``ota2_cm_clocked_p1``
       and ``ota2_cm_clocked_p2``; ``doc/crossings.md``.
   * - 38
     - The comparator's wake-up row could not fail, because it ran without mismatch and a
       symmetric circuit trips exactly at the threshold whatever the wake-up leaves.
     - medium
     - The wake-up row takes 30 fixed-seed mismatch samples, mean +- 3 sigma, at tt_1v80_27c and
       ss_1v62_m40c. The samples run only the centred and the wake-up searches.
     - ``comp`` bench, row ``comp_offset_wake``.
   * - 39
     - The calibration's Monte Carlo left out the OTAs' offset. OTA2's input offset stands at the
       bandpass output as a DC offset that the comparator reads as a trip error.
     - medium
     - The model bench runs 16 fixed-seed mismatch samples of both OTAs in unity gain at each
       corner and adds a draw of OTA2's offset to every draw's trip error.
     - ``model`` bench figures ``ota1_offset_sigma_mv`` and ``ota2_offset_sigma_mv``, row
       ``peak_gain_yield``.
   * - 40
     - The calibration tone's tolerance was stated nowhere.
     - medium
     - ``make tolerance`` reruns the model's 200 draws at each corner with the tone frequency, the
       tone amplitude or the threshold moved in steps of 0.1 %, and the datasheet gives the range
       over which the yield row holds, with the advice to derive the tone from the filter's clock.
     - ``make tolerance`` (``model/tolerance.py``, unit tests in ``tests/test_tolerance.py``);
       datasheet, Calibration.

Sixth round
-----------

The fix of case 37 changed the phasing of the common-mode feedback: the sink-side switches of its
sampling capacitors moved from the main phases to the early phases (two new OTA ports, p1e and
p2e), became single nfets, and gained a dummy on cmfb. The change, with the wider sinks, was read by
a reviewer who had no part in it, from the specification, the plan and the changed netlists. The
reviewer ran the project's cm and ota benches and copies of them with more nodes saved. After the
review the cm bench's charge tolerance was tightened from 0.1 pC to 1 fC, which raised its readings
at the fast corners by up to 7 mV, and the dummy was widened from 1 to 1.2 um (design notes,
output common mode higher when clocked). The reviewer's figures below are from the 1 um dummy at
0.1 pC.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The comment of the cmfb dummy gave about 2 mV for the lift of the output common mode
       without it. At ff_1v98_85c the late-p1 reading of OTA1 is 5.56 mV with the dummy and
       14.83 mV without it (13.15 mV mean), so the row rests on the dummy. A hand estimate of the
       channel and overlap charge (about 1.9 fC against 196 fF of sense capacitance) agrees.
     - low
     - The comment gives the lift at ff and says that the dummy must match the two p2e switches
       in drawing. The design notes say the same for the drawn OTA. With the cm bench at a
       charge tolerance of 1 fC, which it has since used, the lift without the dummy is 11 mV at
       ff_1v98_85c (17.9 against 6.6 mV with the 1.2 um dummy).
     - ``spice/pocband_ota.spice``; ``cm`` bench, row ``ota1_cm_clocked_p1``.

The reviewer found no fault in the conduction of the sink-side nfets at ss_1v62_m40c (vbn at 0.78
to 0.81 V, about 1 ns of time constant against 27 fF), in the timing (p1e and p2e never overlap,
and the sink-side plate floats only in the intended intervals), in the charge on cmfb over a cycle
(the dummy on p2b nets to zero, and its timing against the early phases only moves a glitch of about
1 mV for the length of the lead), in start-up (within 10 mV by 3.6 us at ss_1v62_m40c, and back
within 10 mV 4.4 us after both loops were kicked 0.8 V off), or in the load on the early phases
(about 7 fF more on each). It did not run mismatch, the skewed process corners or an extracted OTA.

Seventh round
-------------

The fix of case 36 added 0.4 pF from each bandpass output to vss in the core, beside the 0.2 pF on
each lowpass output. The change was read by a reviewer who had no part in it, from the
specification, the plan and the netlists of the core, the OTA, the comparator and the top level.
The reviewer ran the ota bench at the 40 corners of the corner sweep and the settle, swing, cm and
ring benches at ss_1v62_m40c in a copy of the project, on the extracted core and bias.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - Integrator 1 settles in 46.21 ns at ss_1v62_m40c with the compensation, against about
       44 ns without it. The 50 ns row holds, but the project's 45 ns margin row (stretch) is
       missed, and this was written down nowhere.
     - low
     - The miss is stated in the README's design checks and in the design notes. The reviewer's
       alternative, the same capacitors switched onto the outputs in p1 only, where the margin
       needs them, gave 38.3 ns against 40.1 ns and 56.9 against 49.1 deg on the schematic core.
       It adds switch charge to the bandpass outputs and is not drawn or run on the extracted
       core.
     - ``settle`` bench, row ``settle_int1_margin`` (stretch).

The reviewer also noted that OTA1's hold-phase margin at ss_1v98_m40c_rclow is 65.3 deg on the
extracted core but 49.1 deg on the schematic core, because the drawn arrays add about 0.5 pF from
the bandpass nets to vss; the comment beside the capacitors says so. It found no fault in the
other margins over the 40 corners (OTA1 in p1 70.6 deg with 0.5 pF outside, both OTAs at least
65.9 deg in every state, the common-mode loops at least 83.7 deg), the gain (at least 54.6 dB), the
output common mode (within +- 9.8 mV at static phases), the clocked common mode at ss_1v62_m40c
(-6.4 and -6.1 mV), the power (the capacitors draw no DC current), or f0, Q and start-up at
ss_1v62_m40c (100.01 kHz, 15.4, 4.94 us).

Eighth round
------------

The bias's beta multiplier was replaced by a threshold reference (the gate-source voltage of an
nfet_01v8_lvt over a poly resistor, with a follower and a pfet_01v8_lvt mirror into the vbn diode),
so that the OTAs keep their current at ss_1v62_m40c (case 44). The change was read by a reviewer who
had no part in it, from the specification, the plan and the changed netlists of the bias and its
start-up bench. The reviewer ran the block alone at tt, ss, ff, sf and fs with res and cap low and
high, at -40, 27 and 85 C and at 1.62, 1.8 and 1.98 V, with 20 pF on vbn and vbp.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The comment on the vbpc diode gave 0.77 and 0.89 V below vdd at ff 85 C and ss -40 C (both
       1.62 V). The reference now gives 0.63 to 0.70 V and 0.96 to 1.01 V, and the comment's
       reason (current rising from slow and cold to fast and hot) no longer holds.
     - low
     - Comment rewritten with the new figures. The top sources and cascodes stay out of triode at
       0.3 V a side over the corner sweep, where the gain at full swing rose at every corner.
     - ``swing`` bench over the 40 corners of ``make sweep``; rows ``ota1_gain_swing``,
       ``ota2_gain_swing``.
   * - 46
     - The block table still called the bias a constant-gm bias and the layout text a 1:4 pair in
       common centroid, though neither exists now; the vbn current runs from 0.72 to 1.40 of its
       typical value over the corners.
     - low
     - README and datasheet describe the threshold reference and its mirror's placement.
     - README, Blocks and Drawn blocks.
   * - 47
     - The bias bench's ``ibias_ua`` now reads the reference's branch current (7.69 uA at tt), half
       of the vbn current, while the bias comment speaks of 16.2 uA into vbn.
     - low
     - The README's bench table names the branch current. The start-up row judges time only.
     - ``bias`` bench, rows ``bias_start``, ``bias_start_fast``, ``bias_start_slow``.

The reviewer found no fault in the headroom of the reference at 1.62 V (xpa and xref2 keep 0.103 and
0.078 V above saturation at their worst corners), the loop (phase margin at least 79.9 deg,
crossover 9.5 to 26.9 MHz, DC loop gain 26 to 33 dB), the single operating point (one crossing of
the broken loop in each of 99 cases), the start-up (198 runs from ramps of 100 ns, 1 us and 1 ms,
the worst 1.81 us to 1 % after a 1 us ramp), the supply rejection (-36.3 dB at DC against -26.6 dB
before), or the current at typical (16.14 against 16.17 uA into vbn, the block's supply current 95.2
against 96.8 uA). It did not run the OTAs under the new spread of currents; the ota, swing, cm and
settle benches and the corner sweep cover them.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - Strobed every cycle, the comparator's decision near the threshold depends on its previous
       decisions; the single-strobe trip error and tolerances overstate the part.
     - medium
     - Documents name the single strobe; the host holds tone and threshold nominal.
     - Datasheet, Calibration.
   * - 44
     - At +-0.45 V output, the sampling capacitor's charge and the jump through C1 make both OTAs
       slew: 59.1 and 55.5 ns at ss_1v62_m40c.
     - high
     - Threshold reference in the bias, so the OTAs keep 0.97 of their typical current there:
       41.9 and 39.9 ns.
     - ``settle_int1_levels``, ``settle_int2_levels``.
