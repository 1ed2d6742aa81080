# Early lead at skewed corners, attempt 2: narrower p1b and p2b pull-ups, resistor at 25 um

Row: clock_early_lead (clock.clk_early_lead_ns, 1 to 2 ns), at fs transistors with res and cap low,
1.62 V, -40 C (crossings corner fs_1v62_m40c_rclow). Extracted core, clock generator on its schematic.

## Change

At fs_1v62_m40c_rclow p1b rose 0.14 ns before p1 fell, and the earlier half set the lead at 0.939 ns.
Attempt 1 brought p1 forward to meet p1b. Here p1b is held back instead. The pfets of the p1b and p2b
drivers (xm1dp, xm2dp) went from 16 to 12 um, so p1b and p2b rise later, and m1z and m2z carry less
gate load, so p1 and p2 fall slightly sooner. The nfets of these drivers, which pull p1b and p2b down
at the start of the other phase, are unchanged. The lead resistors (xm1r, xm2r) then went from 24 to
25 um to centre the lead in its window. Three pfet widths were tried in copies of the netlist:

| Driver pfet | Resistor | fs_1v62_m40c_rclow, earlier / later half | sf_1v62_85c_rchigh, earlier / later half | ff_1v98_m40c_rclow, non-overlap |
|---|---|---|---|---|
| 16 um (before) | 24 um | 0.939 / 1.126 ns | 1.625 / 1.856 ns | 2.12 ns |
| 12 um | 24 um | 1.033 / 1.085 ns | 1.729 / 1.820 ns | 2.109 ns |
| 8 um | 24 um | 0.986 / 1.289 ns | 1.723 / 1.987 ns | 1.900 ns |
| 12 um | 25 um | 1.064 / 1.115 ns | 1.786 / 1.877 ns | 2.141 ns |

At 8 um p1b falls behind p1 by 0.3 ns and the non-overlap drops under 2 ns. At 12 um the halves are
level within 0.07 ns at fs and within 0.09 ns at sf.

## Run

Each sizing ran the clock bench in a copy of the project (runs `build/sim/p12_CORNER` and
`build/sim/p8_CORNER` at 24 um). The sf and ff_1v98_m40c_rclow figures before the change are those of
the crossings runs. The final sizing ran the clock bench at the three sign-off corners and the six
corners of `benches/crossings.toml` (runs `build/sim/a2_CORNER`), the settle bench at ss_1v62_m40c
(`build/sim/settle_a2`) and the tone bench at tt_1v80_27c (`build/sim/tone_2`, and
`build/sim/tone_base` for the netlist before the change), all in that copy. A copy of the tone bench
cut to 30 us, with a 0 V source in the supply of each block and the output kept at every time point,
ran at tt_1v80_27c for the netlist before the change, for this one and for that of attempt 1
(`build/sim/split_base2`, `split_a2` and `split_a1`). Its currents are averaged from 20 to 30 us. A
copy of the clock bench with a 0 V source in the generator's supply gave the generator's current there
(`build/sim/clockcur_base`).

## Figure

| Corner | clk_nonoverlap_ns | clk_early_lead_ns | clk_early_lead_max_ns |
|---|---|---|---|
| tt_1v80_27c | 2.972 | 1.425 | 1.493 |
| ss_1v62_m40c | 4.264 | 1.533 | 1.586 |
| ff_1v98_85c | 2.337 | 1.356 | 1.407 |
| ff_1v62_85c | 2.705 | 1.331 | 1.382 |
| ss_1v62_m40c_rclow | 3.400 | 1.211 | 1.266 |
| ff_1v98_85c_rchigh | 3.126 | 1.740 | 1.785 |
| fs_1v62_m40c_rclow | 3.165 | 1.064 | 1.115 |
| sf_1v62_85c_rchigh | 3.495 | 1.786 | 1.877 |
| ff_1v98_m40c_rclow | 2.141 | 1.257 | 1.292 |

The lead is met at every corner, 1.064 to 1.877 ns, with a non-overlap of 2.141 to 4.264 ns.
Integrator 1 settles in 47.24 ns at ss_1v62_m40c (47.2 ns before) and integrator 2 in 46.52 ns.

The tone bench read 1.9715 mW at tt_1v80_27c, over the 1.97 mW allowed to this change, against
1.9615 mW before the change (`build/sim/tone_base`), so the attempt was first judged not met.

The cut copy shows that the circuit draws no more current. Averaged over every time point, the clock
generator draws 56.33 uA against 56.41 uA before, and the whole circuit 1080.85 uA against 1080.90 uA.
Before the change the clock bench gives the same generator current (56.89 uA over one cycle at
tt_1v80_27c, with its loads), and the generator's edges in the whole circuit lie within 0.17 ns of
those in the clock bench. In the whole circuit the calibration logic idles with cmp_en low, so pc
stays low, while the clock bench holds cmp_en high. The strobe is a small part of the load, and the
generator moves 7.05 pC a cycle in the circuit against 7.11 pC in the clock bench.

The tone bench takes its power from vectors that `.options interp` puts on its 2.5 ns print step, and
the 125 ns clock period is exactly 50 steps, so the short supply spikes of the generator are sampled
at the same points of every cycle. The reading then depends on where the edges fall against that grid.
Sampled on the grid, the cut copy reproduces the earlier figures:

| Netlist | Generator, every point | Generator, 2.5 ns grid | Core, 2.5 ns grid | Whole circuit, every point | Whole circuit, 2.5 ns grid |
|---|---|---|---|---|---|
| before | 56.41 uA | 81.24 uA | -14.67 uA | 1080.90 uA | 1091.91 uA |
| attempt 1 | 56.94 uA | 120.68 uA | -24.84 uA | 1081.40 uA | 1119.74 uA |
| attempt 2 | 56.33 uA | 92.95 uA | -18.90 uA | 1080.85 uA | 1098.26 uA |

The 81.1 and 120.8 uA that attempt 1 found for the generator, and the 9.9 uA that the core seemed to
return, are this sampling error. The change moves p1b and p2b by 0.13 ns and the other edges by at
most 0.05 ns at tt_1v80_27c, which is enough to move the reading by 0.01 mW. The power that the tone
bench reads for a change of clock timing therefore carries an error of several hundredths of a
milliwatt, and it cannot judge a change of this size.

## Power with the charge reading

The tone bench now integrates the supply current on the simulator's own time steps. With this change
in the project's netlists it reads 1.945 mW at tt_1v80_27c (`build/sim/tone_fix2`, extracted core),
with a gain of 11.571 dB at code 2. The attempt is met and is kept.
