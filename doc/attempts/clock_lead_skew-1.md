# Early lead at skewed corners, attempt 1: p1 level with p1b, resistor re-centred

Row: clock_early_lead (clock.clk_early_lead_ns, 1 to 2 ns), at fs transistors with res and cap low,
1.62 V, -40 C (crossings corner fs_1v62_m40c_rclow). Extracted core, clock generator on its schematic.

## Change

p1 and p2 trailed p1b and p2b by 0.1 to 0.3 ns, because they are driven one stage later. The stage
between them (xm1k, xm2k) went from 1/2 um to 1.5/3 um and the p1 and p2 drivers (xm1e, xm2e) from
3/6 um to 4/8 um, so both halves turn off together. The lead resistors (xm1r, xm2r) went from 24 to
27 um to centre the lead in its window. Three sizings were tried in copies of the netlist:

| Sizing | Resistor | fs_1v62_m40c_rclow, earlier / later half | sf_1v62_85c_rchigh, earlier / later half |
|---|---|---|---|
| before | 24 um | 0.939 / 1.126 ns | 1.625 / 1.856 ns |
| stage 2/4 um, driver 5/10 um | 24 um | 0.901 / 1.000 ns | 1.627 / 1.688 ns |
| stage 1.5/3 um, driver 4/8 um | 25.5 um | 1.009 / 1.062 ns | 1.735 / 1.820 ns |
| stage 1.5/3 um, driver 4/8 um | 27 um | 1.058 / 1.109 ns | 1.821 / 1.908 ns |

The widest sizing put p1 ahead of p1b, and the middle one levels the halves at both ends.

## Run

Each sizing ran the clock bench in a copy of the project. The final sizing ran there at 22 corners,
the corners of `benches/crossings.toml` and 13 further combinations of skew, supply, temperature and
passives from a longer corner file of that copy, and with 10 fixed-seed mismatch samples
(`--samples 10`) at fs_1v62_m40c_rclow and sf_1v62_85c_rchigh. It then ran in the clean-clone
`make test`, whose tone bench gave the power at tt_1v80_27c. A copy of the tone bench cut to 30 us,
with a 0 V source in the supply of each block, split that power between the blocks for the old and
the new netlist.

## Figure

The lead is 1.058 ns at fs_1v62_m40c_rclow, met, and 1.049 to 1.104 ns over its 10 samples. The
later half leads by at most 1.908 ns (sf_1v62_85c_rchigh), and 1.943 ns in the worst of its 10
samples. Over the sign-off corners, the four crossings, the three skewed corners and 13 further
combinations of skew, supply, temperature and passives the lead spans 1.058 to 1.908 ns and the
non-overlap 2.18 to 4.40 ns. Integrator 1 settles in 47.3 ns at ss_1v62_m40c (47.2 ns before).

The power row failed. The whole circuit drew 2.015 mW at tt_1v80_27c against at most 2.0 mW (1.961
mW before). In the split, the clock generator drew 120.8 uA instead of 81.1 uA and the core returned
9.9 uA more to the supply, while the clock bench alone shows only 0.5 uA more. The cause within the
whole circuit was not found, so the change was undone and the row stays in `signoff/pending` with
0.94 ns.
