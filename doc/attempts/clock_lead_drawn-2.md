# Early lead of the drawn clock generator, attempt 2: smaller lead capacitors

Rows: clock_early_lead and clock_early_lead_max (1 to 2 ns), over the corner sweep of `make sweep`.
Extracted core, bias and clock generator.

## Change

The lead resistors stay at 25 um, and the nfet gates that form the lead capacitors (xm1c, xm2c) go
from 3.5 to 3 um wide (about 48 fF in inversion against 56 fF). A capacitor cut moves the part of the
lead that the gate sets, which follows the transistors, while a resistor cut moves all of it; so
the spread over the corners shrinks a little, where attempt 1 only shifted it.

## Run

The clock bench ran in a copy of the project at the sign-off corners and the six corners at the ends
of the sweep's range (`build/sim/lead` in the copy), then at all 40 corners of `make sweep` in the
project (`build/sweep/clock`).

## Figure

| Corner | clk_nonoverlap_ns | clk_early_lead_ns | clk_early_lead_max_ns |
|---|---|---|---|
| tt_1v80_27c | 3.212 | 1.413 | 1.568 |
| ss_1v62_m40c | 4.390 | 1.493 | 1.665 |
| ff_1v98_85c | 2.608 | 1.389 | 1.488 |
| sf_1v98_85c_rchigh | 3.314 | 1.826 | 1.981 |
| sf_1v62_85c_rchigh | 3.841 | 1.789 | 1.976 |
| sf_1v62_m40c_rchigh | 3.834 | 1.793 | 1.868 |
| ff_1v98_85c_rchigh | 3.425 | 1.770 | 1.867 |
| fs_1v62_m40c_rclow | 3.377 | 1.019 | 1.172 |
| fs_1v98_m40c_rclow | 2.652 | 1.093 | 1.213 |

Met at these corners with 0.02 ns of margin at each end. The whole sweep is in `doc/crossings.md`.
Kept.
