# Early lead at skewed corners, attempt 3: narrower p1b and p2b pull-ups alone

Row: clock_early_lead (clock.clk_early_lead_ns, 1 to 2 ns), at fs transistors with res and cap low,
1.62 V, -40 C (crossings corner fs_1v62_m40c_rclow). Extracted core, clock generator on its schematic.

## Change

The pfets of the p1b and p2b drivers (xm1dp, xm2dp) went from 16 to 12 um, as in attempt 2, and the
lead resistors (xm1r, xm2r) stay at 24 um. The narrower pull-up alone raises the earlier half to
1.033 ns at fs_1v62_m40c_rclow, and the 25 um resistor of attempt 2 only added margin. Without it,
p1, p2, p1e and p2e and the non-overlap edges stay within 0.04 ns of their former times at
tt_1v80_27c, and only the rising edges of p1b and p2b move, by 0.09 ns. Attempt 2 showed that the
narrower pull-ups draw no more current but that the tone bench's power reading moves with the edge
times, so the change is kept as small as the row allows.

## Run

The clock bench ran at the three sign-off corners and the six corners of `benches/crossings.toml`
(runs `build/sim/a3_CORNER`, and `build/sim/p12_CORNER` for fs_1v62_m40c_rclow, sf_1v62_85c_rchigh
and ff_1v98_m40c_rclow), and with 10 fixed-seed mismatch samples (`--samples 10`) at
fs_1v62_m40c_rclow (`build/sim/a3_fs_samples10`). The settle bench ran at ss_1v62_m40c
(`build/sim/settle_a3`) and the tone bench at tt_1v80_27c (`build/sim/tone_3`). All runs were made in
a copy of the project.

## Figure

| Corner | clk_nonoverlap_ns | clk_early_lead_ns | clk_early_lead_max_ns |
|---|---|---|---|
| tt_1v80_27c | 2.935 | 1.380 | 1.449 |
| ss_1v62_m40c | 4.230 | 1.486 | 1.540 |
| ff_1v98_85c | 2.308 | 1.321 | 1.366 |
| ff_1v62_85c | 2.669 | 1.287 | 1.344 |
| ss_1v62_m40c_rclow | 3.375 | 1.176 | 1.230 |
| ff_1v98_85c_rchigh | 3.080 | 1.682 | 1.727 |
| fs_1v62_m40c_rclow | 3.136 | 1.033 | 1.085 |
| sf_1v62_85c_rchigh | 3.455 | 1.729 | 1.820 |
| ff_1v98_m40c_rclow | 2.109 | 1.214 | 1.245 |

The lead spans 1.033 to 1.820 ns and the non-overlap 2.109 to 4.230 ns over these corners. Over the
10 samples at fs_1v62_m40c_rclow the earlier half leads by 1.030 to 1.066 ns, the later half by
1.058 to 1.113 ns, and the non-overlap is 2.948 to 3.250 ns. The margin at fs is 0.03 ns, against
0.06 ns with the 25 um resistor. Integrator 1 settles in 47.20 ns at ss_1v62_m40c (47.2 ns before)
and integrator 2 in 46.48 ns.

The tone bench read 1.9711 mW at tt_1v80_27c, over the 1.97 mW allowed to this change, against
1.9615 mW before the change (`build/sim/tone_base`), so the attempt is not met.

The circuit draws slightly less than before. In the copy of the tone bench cut to 30 us
(`build/sim/split_a3`, as in attempt 2), averaged over every time point, the clock generator draws
56.19 uA against 56.41 uA and the whole circuit 1080.71 uA against 1080.90 uA. Sampled on the 2.5 ns
grid of the tone bench's output, the same run gives 88.65 uA for the generator and 1095.12 uA for the
whole circuit, against 81.24 and 1091.91 uA before. The miss therefore comes from where the later
p1b and p2b edges fall against that grid, and not from the current that the change draws. The row
stays open until the tone bench's power is read without that sampling error.
