# Whole-circuit calibration, attempt 1: time-step breakpoints through the comparator strobe

Item: `calibrate_transistors`. The whole circuit on transistors, with the extracted core and the
logic in d_cosim, runs its own calibration at tt_1v80_27c (`make calibrate`), and its peak gain must
end within 12.0 +- 0.4 dB, as the model predicts for the same corner.

## Before

The first run ended at code 1 with neither flag, cal_done at 1,104.3 us after four windows, and
11.49 dB at 100 kHz. Its windows at codes 8, 4, 2 and 1 held "above" after strobes with the output at
370 to 388 mV, and gave one-sample pulses on cmp at other strobes with the output as low as -356 mV.
The trial at code 2, output at most 384 mV, was decided above.

## Diagnosis

- Replay: the recorded output of the window at code 2 (cycles 6520 to 6660) was played into the
  comparator, with the clock generator and the bias, from ideal sources (schematic, tt_1v80_27c). It
  decided every strobe of that window as the output stood against 400 mV.
- Whole circuit: a copy of the calibration deck at a fixed code 2, cmp_en high from 2 us and a
  200 mV tone whose response grows through the threshold, ran 70 us (543 strobes). It decided 39
  strobes wrong, in both directions and as far as 150 mV from the threshold (a strobe at 550 mV
  decided below, one at 231 mV decided above).
- The raw time points of that run lie 2.5 ns apart through the strobe: the latch goes from
  precharge to a full decision inside one step (at cycle 523, oa at 12 mV one point and back at
  1.8 V the next, with the preamplifier outputs 565 mV apart). Over cycles 519 to 528 of that run,
  Gear integration still decided one of the ten strobes wrong, and trtol = 1 decided all ten right
  but stepped 1.2 ns across the strobe edge. The comparator's own bench and the model's comparator samples step at most 25 ps.

## Change

The calibration deck gains two pulse sources whose corners are time-step breakpoints every 0.5 ns
from 27.5 to 31 ns after each rising clock edge; the strobe rises at 28.7 ns at tt. After a
breakpoint the solver starts again from a tenth of the interval, so the latch regenerates over
several points. The circuit is unchanged.

| Run of the 70 us copy | Strobes decided wrong | Time |
|---|---|---|
| 2.5 ns steps | 39 of 543 | 5.5 min |
| breakpoints every 1 ns from 27.5 to 30.5 ns | 0 of 543 | 5.0 min |
| breakpoints every 0.5 ns from 27.5 to 31 ns | 0 of 543 | 5.4 min |
| every step at most 0.25 ns | 1 of 543, the first strobe after cmp_en rises | 13.0 min |

With the breakpoints the lowest sampled output decided above was 407.1 mV and the highest decided
below 397.1 mV.

## Run

`make calibrate` on a clean clone of the commit that adds the breakpoints, on one core (218 minutes,
with a CI run beside it for part of the time; extracted core, tt_1v80_27c):

| Figure | Before | Attempt |
|---|---|---|
| Final code | 1 | 3 |
| cal_low, cal_high | 0, 0 | 0, 0 |
| cal_done | 1,104.3 us | 1,104.3 us |
| Windows | 4 (codes 8, 4, 2, 1) | 4 (codes 8, 4, 2, 3) |
| Gain at 100 kHz at the final code | 11.49 dB | 11.86 dB |

The model predicts code 3 for the nominal part at this corner, with a calibrated peak of 11.86 to
12.07 dB. Over the four windows no strobe with the sampled output under 398.9 mV was decided above,
and none over 400.6 mV below. Result: met, kept.
