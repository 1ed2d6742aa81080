# Design notes

Failures met while building the first cut, each with its symptom, cause and fix.

## Clock generator

**Phases stuck at power-up.** p1 sat high and no phase toggled. One inverter too many in the main path
inverted p1 at the NOR output. The delay resistor is now driven straight from the NOR output.

**Strobe of the wrong polarity.** pc rose 0.2 ns after p1 and ended 18 ns early, because the delayed copy
of p1 was inverted. One inverter was removed.

**Strobe missing at ss_1v62_m40c.** The delay RC was about 80 ns, longer than p1. The delay is now one
13 x 13 um MIM with a 120 um high-resistance poly resistor.

**Timing spread over corners.** With plain gate delays the non-overlap and the early lead spread by a
factor of about 2.3 from ss to ff. Poly-resistor and MIM delay stages replaced them, and p1 is driven
from p1b so that the non-overlap is timed from the last main edge.

## Benches

**Trim capacitance read 1.4 % low.** Integrating the spiky switch current with `meas integ` over the
coarse output points gave Cin = 370.7 fF. A current-controlled current source now copies the current
into a 1 pF capacitor, and the bench reads its voltage (375.87 fF).

**Results lost in control loops.** Every `op`, `ac` or `tran` makes a new plot, so vectors kept in a
loop disappeared, and `.param` values cannot be read from a control block. Results are kept in a plot
made by `setplot new`, and parameters are read through dummy sources.
