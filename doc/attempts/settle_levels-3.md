# Settling at the levels of normal use, attempt 3: the sampling capacitor charged before the integrating phase

Rows: settle_int1_levels and settle_int2_levels (at most 50 ns at ss_1v62_m40c with the tested output
at +-0.45 V differential).

## Change

The next integrator's sampling capacitor (Cs1 on the bandpass output, Cs3 on the lowpass output)
takes its charge from the output when both its plates close, at the main phase, about 1.8 ns after the
integrating phase begins and together with the charge of the integrator's own input capacitors.
Two phases were added in the deck, with ideal sources at the clock generator's timing at this
corner: the right plate goes to vcmi as soon as the dumping phase (p1e for Cs1, p2e for Cs3) ends,
and the left plate joins the output as soon as the main phase of the dump ends. The sampling charge
is then drawn in the non-overlap, 3.3 ns before the integrating phase starts. The sample is still
taken when the early phase ends.

## Run

The cut settle deck of attempt 1 (extracted core, OTA schematic, untested virtual grounds held at
vcmi), with the gates of the four Cs1 (or Cs3) switches on the added phases. Settling is counted
against 0.1 % of the step itself (37.1 mV for integrator 1, 39.3 mV for integrator 2), because the
output has already moved by the sampling charge when the integrating phase begins and the bench's
own reading, which takes the step from that moved value, gives a band four times wider (45.9 ns).

## Figure

Integrator 1 from 58.3 to 54.3 ns; integrator 2 from 54.8 to 50.7 ns. With attempt 1 as well,
integrator 1 52.3 ns, and 51.5 ns with a 400 um input pair besides. Not met, not kept: the clock
generator would need two more phase outputs with their own non-overlap, and the row would still be
missed.
