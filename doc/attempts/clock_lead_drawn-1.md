# Early lead of the drawn clock generator, attempt 1: shorter lead resistors

Rows: clock_early_lead and clock_early_lead_max (clock.clk_early_lead_ns and
clock.clk_early_lead_max_ns, 1 to 2 ns), over the corner sweep of `make sweep`. Extracted core, bias
and clock generator.

## Change

The drawn clock generator's wiring added about 15 fF to each lead node (m1r, m2r). With the lead
resistors (xm1r, xm2r) at 25 um the corner sweep read 1.295 to 2.197 ns for the later half (clock
sweep, 40 corners), over the window at seven corners with res and cap high, the highest at
sf_1v98_85c_rchigh. Both resistors went to 21 um in schematic and layout. Lengths of 21.5, 22 and 23
um put the resistor's far pad on a met2 lane that another net uses, and failed LVS.

## Run

The clock bench ran in a copy of the project at the six corners at the ends of the sweep's range
(`signoff sim build/sweep/sweep.toml clock --corner ... --out build/sim/lead`).

## Figure

| Corner | clk_nonoverlap_ns | clk_early_lead_ns | clk_early_lead_max_ns |
|---|---|---|---|
| sf_1v98_85c_rchigh | 3.270 | 1.765 | 1.920 |
| sf_1v62_85c_rchigh | 3.804 | 1.730 | 1.917 |
| sf_1v62_m40c_rchigh | 3.814 | 1.731 | 1.805 |
| ff_1v98_85c_rchigh | 3.369 | 1.709 | 1.806 |
| fs_1v62_m40c_rclow | 3.350 | **0.979** | 1.134 |
| fs_1v98_m40c_rclow | 2.617 | 1.058 | 1.175 |

The lead spreads 0.94 ns over these corners, so the shorter resistor moves the miss to the low end
(0.979 ns at fs_1v62_m40c_rclow). Not met, not kept.
