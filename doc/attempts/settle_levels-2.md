# Settling at the levels of normal use, attempt 2: the OTA's current

Rows: settle_int1_levels and settle_int2_levels (at most 50 ns at ss_1v62_m40c with the tested output
at +-0.45 V differential).

## Change

With the output at 0.45 V, the next integrator's sampling capacitor and the jump through C1 drive the
virtual ground 211 mV off (integrator 1). The fold node on the side whose output must rise climbs
from 0.21 to 0.90 V, its cascode turns off, and that output rises on its top source alone. The OTA's
current was moved and added, with the sinks rescaled to keep the fold currents balanced:

| OTA1 tail, top sources | Supply current | Integrator 1 |
|---|---|---|
| 5 x 95 um, 40 um (as built) | as built | 58.3 ns |
| 5 x 80 um, 58 um | equal | 58.7 ns |
| 5 x 70 um, 70 um | equal | 63.7 ns |
| 5 x 95 um, 60 um | +67 uA at typical | 53.0 ns |
| all widths x 1.3 | x 1.3 | 48.5 ns |
| all widths x 1.5 | x 1.5 | 44.3 ns |

OTA2 with top sources of 60 um (+67 uA at typical): integrator 2 from 54.8 to 49.5 ns.

## Run

The cut settle deck of attempt 1 (extracted core, OTA schematic, untested virtual grounds held at
vcmi), with the OTA instance of the integrator under test changed.

## Figure

Moving current from the tail to the top sources does not help, because the small-signal time
constant grows as fast as the slewing shortens. About 30 % more OTA current at this corner meets the
row (48.5 ns), but the calibrating power at typical leaves 0.014 mW against the 2.0 mW row, and 30 %
more is about 0.4 mW for both OTAs. Not kept. The bias current at ss_1v62_m40c is 0.58 of its
typical value; a reference whose current falls less at cold would give this corner the current
without raising the power at typical. The beta multiplier's current goes as the inverse square of its
degeneration resistor. From the temperature coefficients of the kit's models as simulated, an
n-diffusion resistor (tc1 1.42e-3) in place of the high-resistance poly (body tc1 0.51e-3), equal at
27 C, would give only about 1.15 times today's current at -40 C (and 0.91 times at 85 C); the 30 %
needs a reference of another kind, such as a threshold over a resistor, and the gain at full swing
and the phase margins at both ends would have to be run again.
