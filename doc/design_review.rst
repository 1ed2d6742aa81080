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
     - ``ring`` bench: ``f0_khz`` at every corner against 100 kHz +- 0.4 % (stretch row
       ``f0_centred``). The model's sweep of OTA gain against ratio error is pending with the model.
   * - 4
     - A stale "above" from the wait clears a trim bit.
     - high
     - The comparator latch reads "below" while cmp_en is low. Decisions count from the third cycle
       after cmp_en rises.
     - In the logic and the comparator. The logic bench case (cmp held high through the wait) is
       pending with the logic bench.
   * - 5
     - 300-cycle tone runs sit on the steep part of the ring-up, so small timing differences move
       the amplitude by more than the agreement limit.
     - high
     - The tone bench runs 904 cycles from a p1 edge. ``tools/tone_read.py`` takes the phasor of
       every tone period from the held samples and extrapolates their geometric approach to the
       steady-state gain. The agree bench will read both runs with one fit from one p1 edge.
     - ``tests/test_tone_read.py``: known gain, offset, a start shifted by +- 1 us, a ringing
       approach read against the settled value, a growing output and too few periods, both of
       which must fail. The agree bench and its planted model fault are pending.
   * - 6
     - With four trials the end-code flags cannot tell a correct part at code 0 from one 1.2 dB high.
     - medium
     - A fifth trial at code 0 decides cal_high. cal_low is the code-15 end stop.
     - In the logic. The logic bench cases are pending.
   * - 7
     - Read literally, the phasing sentence gives each integrator a full delay and the loop grows.
     - medium
     - Each output is sampled while it settles and passed on while it is held (the capacitor table
       of the core).
     - ``ring`` bench: ``q`` from the decay. The model's pole-radius test is pending with the model.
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
     - The model's noise figure (stretch row ``noise``), pending with the model.
   * - 11
     - The gain-yield row can pass while the real filter is detuned: an f0 of 98.5 kHz passes the
       f0 row, and calibration at 100 kHz then leaves the peak about 12.9 dB.
     - high
     - The model must take the capacitor ratios and trim steps of the core at each corner and
       check its f0 against ``ring.f0_khz`` within 0.3 %. The project's own row ``f0_centred``
       holds the ring to 100 kHz +- 0.4 %.
     - ``ring`` bench (``f0_centred``). The model's use of the measured ratios is pending with the
       model.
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
     - In the logic. The logic bench case (cal_start held high, tone removed) is pending with the
       logic bench.
   * - 14
     - A four-input StrongARM behind 100 fF coupling capacitors cannot meet a 2 mV trip-error sigma:
       the input pairs need about 400 fF of gate each, so the coupling passes only about a fifth of
       the signal.
     - high
     - An auto-zeroed four-input preamplifier ahead of a two-input StrongARM latch. In p2 each gate is
       tied to the preamplifier output on its own drain side, so the coupling capacitors store the
       preamplifier offset. This changes the plan's comparator, and the change has not had an
       independent review yet (listed in ``signoff/pending``).
     - ``comp`` bench: ``offset_mv`` over 30 mismatch samples at the typical corner.
