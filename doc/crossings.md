# Crossings

The limits hold at the three sign-off corners. The crossing corners below are where the ranges of the
specification meet in other combinations: fast transistors hot at the low supply, and the passives
against the transistors (slow transistors with res and cap low, fast with res and cap high). Slow and
cold at 1.62 V is the ss_1v62_m40c corner of sign-off itself, so it is run here too. The corners are
defined in `benches/crossings.toml`, which includes `signoff/pocband.toml` and which CI does not run.
Each bench ran once at each corner, without mismatch, on the extracted core with the other blocks on
their schematics:

    signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 --out build/sim/crossings/BENCH_CORNER

The ota and cm tables were run after the common-mode feedback's sink-side switches moved to the
early phases and the folding sinks were widened by 4 %, with the ota bench reading its common-mode
error correctly (design notes, Common-mode error read four times too large). The clock, settle and
bias tables were run after the same change, whose switches load the phases and whose OTAs load the
bias. The switch, trim and comp tables come from an earlier state, after the clock generator was
mended (below), because their benches hold none of the devices changed since.

| Corner | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| ss_1v62_m40c | ss | 1.62 V | -40 C | high |
| ff_1v62_85c | ff | 1.62 V | 85 C | low |
| ss_1v62_m40c_rclow | ss | 1.62 V | -40 C | low |
| ff_1v98_85c_rchigh | ff | 1.98 V | 85 C | high |
| fs_1v62_m40c_rclow | fs | 1.62 V | -40 C | low (clock, ota and cm) |
| sf_1v62_85c_rchigh | sf | 1.62 V | 85 C | high (clock, ota and cm) |
| ff_1v98_m40c_rclow | ff | 1.98 V | -40 C | low (clock, ota and cm) |
| fs_1v62_85c_rchigh | fs | 1.62 V | 85 C | high (ota, swing and cm) |

## Corner sweep

`make sweep` runs the ota, swing, clock and switch benches at all 40 combinations of the
specification's ranges: process tt, ss, ff, sf and fs, 1.62 and 1.98 V, -40 and 85 C, and res and cap
both low or both high. The configuration is written to `build/sweep/sweep.toml` (it includes
`signoff/pocband.toml`, so CI does not run it), each bench runs with its own `--out` folder, and the
target prints signoff's table of each bench. Rows with a supply in their `at` key (swing, switch) run
at that supply at every corner, so their 1.98 V corners repeat the 1.62 V ones. The runs below were
made on the extracted core, bias, clock generator and comparator, with the OTA on its schematic
(`build/sweep/BENCH`). The ota and swing runs were made with the bias's threshold reference and the
fingered sinks. The clock and switch runs predate the threshold reference, which feeds
neither bench, and the move of the comparator's vcm track, which changes only its coupling to the
phase edges.

| Row | Limit | Worst | Where | Range over the 40 corners |
|---|---|---|---|---|
| ota1_gain | at least 50 dB | 55.8 | fs_1v62_85c_rclow | 55.8 to 63.0 |
| ota2_gain | at least 50 dB | 55.4 | fs_1v62_85c_rclow | 55.4 to 62.6 |
| ota1_pm, lowest of p1, p2, unloaded and 0.5 pF | at least 60 deg | 66.0 | ss_1v98_m40c_rclow | 66.0 to 73.4 |
| ota2_pm | at least 60 deg | 65.6 | ss_1v98_m40c_rclow | 65.6 to 72.9 |
| ota1_cm_pm | at least 60 deg | 91.3 | fs_1v98_85c_rchigh | 91.3 to 97.3 |
| ota2_cm_pm | at least 60 deg | 84.7 | ss_1v62_m40c_rchigh | 84.7 to 92.3 |
| ota1_cm_error, static | within +- 10 mV | -6.90 | ss_1v62_m40c_rclow | -6.90 to 4.30 |
| ota2_cm_error, static | within +- 10 mV | -7.33 | ss_1v62_m40c_rclow | -7.33 to 4.09 |
| ota1_gain_swing, at 1.62 V | at least 50 dB | **49.2** | fs_1v62_85c_rclow | 49.2 to 59.9 |
| ota2_gain_swing, at 1.62 V | at least 50 dB | **48.8** | fs_1v62_85c_rclow | 48.8 to 59.4 |
| clock_nonoverlap | 2 to 5 ns | 2.38 | ff_1v98_m40c_rclow | 2.38 to 4.47 |
| clock_early_lead | 1 to 2 ns | 1.019 | fs_1v62_m40c_rclow | 1.019 to 1.826 |
| clock_early_lead_max | 1 to 2 ns | 1.981 | sf_1v98_85c_rchigh | 1.172 to 1.981 |
| clock_phase (stretch) | at least 55 ns | 57.4 | ss_1v62_m40c_rchigh | 57.4 to 59.7 |
| switch_ron_cs (stretch), at 1.62 V | at most 2 kOhm | 0.71 | ss_1v62_m40c_rchigh | 0.26 to 0.71 |
| switch_ron_cin (stretch), at 1.62 V | at most 5 kOhm | 3.52 | ss_1v62_m40c_rchigh | 1.00 to 3.52 |
| switch_ron_cs2 (stretch), at 1.62 V | at most 5 kOhm | 2.13 | ss_1v62_m40c_rchigh | 0.40 to 2.13 |
| ota1_pm_design, ota2_pm_design (stretch) | at least 70 deg | 66.0, 65.6 | ss_1v98_m40c_rclow | missed at 22 and 29 corners |

Every row holds over the sweep but the gain at full swing, which falls to 49.2 and 48.8 dB with fs
transistors at 85 C and res and cap low; the same corner with res and cap high gives 52.9 and 52.4
dB. The miss is listed in `signoff/pending`. Before the 0.4 pF on each bandpass output OTA1's margin
fell to 59.2 deg at ss_1v98_m40c_rclow and 59.3 deg at sf_1v98_m40c_rclow with the comparator as its
load, and before the clock generator's lead capacitors went to 3 um the drawn generator led by up to
2.20 ns (`doc/attempts/clock_lead_drawn-1.md` and `-2.md`). The static common-mode error leaves 2.67
mV at ss_1v62_m40c_rclow.

## Results

The tables of this section, but the cm table, predate the drawn bias, clock generator and comparator,
the comparator's lower current, the 0.4 pF bandpass compensation, the 15 uA divider and the bias's
threshold reference; the corner
sweep above covers the ota, clock and switch benches in their place. They have not been rerun, and
they stand as the record of the design at that state.

Each value comes from `build/sim/crossings/BENCH_CORNER`. Misses are in bold. The switch bench runs at
1.62 V at every corner, as its rows ask.

### ota

| Figure | Limit | ss_1v62_m40c | ff_1v62_85c | ss_1v62_m40c_rclow | ff_1v98_85c_rchigh | ff_1v98_m40c_rclow |
|---|---|---|---|---|---|---|
| int1_gain_db | at least 50 dB | 61.2 | 57.1 | 61.5 | 59.9 | 62.4 |
| int2_gain_db | at least 50 dB | 60.7 | 56.9 | 61.0 | 59.6 | 62.0 |
| int1_pm_deg | at least 60 deg | 62.6 | 67.5 | 61.6 | 66.7 | 63.6 |
| int2_pm_deg | at least 60 deg | 68.6 | 71.1 | 66.9 | 71.2 | 68.2 |
| int1_cm_pm_deg | at least 60 deg | 90.0 | 93.2 | 92.9 | 90.3 | 94.0 |
| int2_cm_pm_deg | at least 60 deg | 84.8 | 90.3 | 87.0 | 88.2 | 91.2 |
| int1_cm_err_mv | within +- 10 mV | -5.01 | -2.22 | -6.14 | 4.39 | 5.85 |
| int2_cm_err_mv | within +- 10 mV | -4.66 | -1.96 | -5.83 | 4.66 | 6.20 |

At the skewed corners the common-mode error is -4.73 and -4.25 mV (fs_1v62_m40c_rclow), 0.10 and
-1.06 mV (sf_1v62_85c_rchigh) and -6.06 and -5.68 mV (fs_1v62_85c_rchigh), and the lowest phase
margin there is 64.3 deg. At tt_1v80_27c and ff_1v98_85c the error is -0.40 and -0.10 mV and 3.94
and 4.84 mV (`build/sim/final/ota_CORNER`).

The OTA gain with each output 0.3 V from vcm is in the `swing` bench, whose rows run at ss_1v62_m40c
and at ff_1v98_85c with the supply at 1.62 V: 60.0 and 59.5 dB, and 50.5 and 50.2 dB
(`build/sim/final/swing_ss_1v62_m40c`, `build/sim/final/swing_ff_1v98_85c`).

### cm

The whole circuit at code 15 with the comparator strobing and a settled tone of 510 to 515 mV peak
differential at the bandpass output. Each figure is the reading farthest from vcm over the last 64
cycles, at a charge tolerance of 1 fC. This table was rerun with the bias's threshold reference and
the fingered sinks (extracted core, bias, clock generator and comparator; run
`build/sim/crossings_cm4`).

| Figure | Limit | ss_1v62_m40c | ff_1v62_85c | ss_1v62_m40c_rclow | ff_1v98_85c_rchigh | ff_1v98_m40c_rclow |
|---|---|---|---|---|---|---|
| bp_cm_p1_mv | within +- 10 mV | -5.12 | -1.23 | -8.06 | 8.61 | 6.14 |
| bp_cm_p2_mv | within +- 10 mV | -3.86 | 0.92 | -6.56 | 7.22 | 5.71 |
| lp_cm_p1_mv | within +- 10 mV | -5.17 | -1.96 | -8.55 | 7.16 | 4.45 |
| lp_cm_p2_mv | within +- 10 mV | -4.07 | -0.90 | -7.11 | 7.04 | 4.30 |

| Figure | fs_1v62_m40c_rclow | sf_1v62_85c_rchigh | fs_1v62_85c_rchigh |
|---|---|---|---|
| bp_cm_p1_mv | -5.77 | 1.52 | -1.37 |
| bp_cm_p2_mv | -3.53 | -1.23 | 0.98 |
| lp_cm_p1_mv | -6.02 | -2.07 | -1.53 |
| lp_cm_p2_mv | -4.19 | -1.54 | 1.24 |

At tt_1v80_27c and ff_1v98_85c the late-p1 readings are 1.96 and 1.16 mV, and 7.75 and 6.25 mV
(same run). The readings lie within -8.55 mV (ss_1v62_m40c_rclow) and +8.61 mV (ff_1v98_85c_rchigh),
so every corner keeps 1.39 mV of the row. The spread follows the supply more than the process: the
clocked switch charge adds about 2 mV more at 1.98 V than at 1.62 V (design notes, sink width
centred over the corners). The power figure that this bench also prints is judged at tt_1v80_27c
only.

### settle

| Figure | Limit | ss_1v62_m40c | ff_1v62_85c | ss_1v62_m40c_rclow | ff_1v98_85c_rchigh |
|---|---|---|---|---|---|
| int1_ns | at most 50 ns | 44.4 | 27.1 | 29.7 | 33.0 |
| int2_ns | at most 50 ns | 43.7 | 25.3 | 28.9 | 31.2 |

The settling row is set at ss_1v62_m40c only, and the other corners are shown for comparison. This
table predates the 0.4 pF on each bandpass output and the settle bench's held virtual grounds and
output levels, and was not rerun: at ss_1v62_m40c the present bench gives 35.6 and 33.8 ns from an
output at 0 and 41.9 and 39.9 ns at +-0.45 V differential (README, Results).

### switch

| Figure | Limit | ss_1v62_m40c | ff_1v62_85c | ss_1v62_m40c_rclow | ff_1v98_85c_rchigh |
|---|---|---|---|---|---|
| cs_ron_kohm | at most 2 kOhm | 0.71 | 0.30 | 0.70 | 0.32 |
| cin_ron_kohm | at most 5 kOhm | 3.52 | 1.01 | 3.47 | 1.08 |
| cs2_ron_kohm | at most 5 kOhm | 2.13 | 0.40 | 1.88 | 0.48 |
| vg_ron_kohm | | 0.18 | 0.21 | 0.18 | 0.21 |

### trim

| Figure | Limit | ss_1v62_m40c | ff_1v62_85c | ss_1v62_m40c_rclow | ff_1v98_85c_rchigh |
|---|---|---|---|---|---|
| cin_code0_ff | | 443.4 | 348.5 | 348.3 | 443.5 |
| cin_code15_ff | | 599.6 | 461.8 | 461.7 | 599.7 |
| trim_step_min_ff | at least 6 fF (stretch) | 9.95 | 7.42 | 7.44 | 9.89 |
| trim_step_max_ff | at most 10 fF (stretch) | **11.29** | 8.06 | 8.03 | **11.36** |

### clock

| Figure | Limit | ss_1v62_m40c | ff_1v62_85c | ss_1v62_m40c_rclow | ff_1v98_85c_rchigh |
|---|---|---|---|---|---|
| clk_nonoverlap_ns | 2 to 5 ns | 4.26 | 2.70 | 3.40 | 3.13 |
| clk_early_lead_ns | 1 to 2 ns | 1.53 | 1.32 | 1.20 | 1.73 |
| clk_early_lead_max_ns | 1 to 2 ns | 1.58 | 1.38 | 1.26 | 1.78 |
| clk_phase_ns | at least 55 ns | 57.5 | 59.4 | 58.4 | 59.1 |
| clk_strobe_rise_ns | | 29.8 | 19.1 | 22.2 | 26.0 |

At the other sign-off corners the same clock generator gives a non-overlap of 2.97 and 2.34 ns, a
lead of 1.42 to 1.49 and 1.36 to 1.40 ns and a shorter phase of 59.2 and 59.9 ns (tt_1v80_27c and
ff_1v98_85c, `build/sim/final/clock_tt_1v80_27c` and `build/sim/final/clock_ff_1v98_85c`). These runs
load the phases with the common-mode feedback's switches as they now stand, two nfet gates on each
early phase and a dummy on p2b for each OTA (ss_1v62_m40c in `build/sim/final/clock_ss_1v62_m40c`).

### clock at skewed corners

Three further corners in `benches/crossings.toml` run the clock bench alone: fs and sf transistors
against the passives, and fast transistors cold at 1.98 V, where the non-overlap is least.

| Figure | Limit | fs_1v62_m40c_rclow | sf_1v62_85c_rchigh | ff_1v98_m40c_rclow |
|---|---|---|---|---|
| clk_nonoverlap_ns | 2 to 5 ns | 3.16 | 3.49 | 2.14 |
| clk_early_lead_ns | 1 to 2 ns | 1.06 | 1.78 | 1.25 |
| clk_early_lead_max_ns | 1 to 2 ns | 1.11 | 1.87 | 1.29 |

The p1b and p2b pull-ups are 12 um and the lead resistors 25 um (`doc/attempts/clock_lead_skew-2.md`).
With the former 16 um pull-ups and 24 um resistors the earlier half led by only 0.94 ns at
fs_1v62_m40c_rclow.

### comp

| Figure | Limit | ss_1v62_m40c | ff_1v62_85c | ss_1v62_m40c_rclow | ff_1v98_85c_rchigh |
|---|---|---|---|---|---|
| offset_mv | | 0.016 | 0.016 | 0.016 | 0.016 |
| offset_cmhi_mv | within +- 9 mV | 0.69 | -0.13 | 0.66 | -0.88 |
| offset_cmlo_mv | within +- 9 mV | -0.72 | 0.03 | -0.72 | 0.78 |
| offset_wake_mv | within +- 9 mV | 0.00 | 0.00 | 0.00 | 0.00 |
| idle_ua | | 0.27 | 0.53 | 0.27 | 0.86 |
| active_ua | | 51.3 | 63.8 | 65.9 | 68.1 |
| decision_ns | | 1.73 | 1.22 | 1.58 | 0.95 |
| input_load_ff | | 9.0 | 14.2 | 8.9 | 15.2 |

Without mismatch the trip point is zero within the 31 uV step of the search.

### bias

| Figure | Limit | ss_1v62_m40c | ff_1v62_85c | ss_1v62_m40c_rclow | ff_1v98_85c_rchigh |
|---|---|---|---|---|---|
| start_1us_us | at most 10 us | 0.95 | 0.94 | 0.96 | 0.93 |
| start_1ms_us | at most 1010 us | 953.1 | 935.0 | 954.2 | 921.1 |
| ibias_ua | | 9.59 | 21.93 | 12.88 | 18.59 |

The start times are measured from the start of the supply ramp, so the bias follows the supply and
settles before the ramp ends. With the start-up device removed (a temporary copy, not the product)
the bias stays dead at ss_1v62_m40c and the bench reports 30 us, 1200 us (the ends of its runs) and
about 1 pA.

## Comparator trip error over mismatch

The trip error at the 400 mV threshold was run with 30 fixed-seed samples at each sign-off corner
(`comp` bench, `--samples 30`, schematic). The model of the calibration takes its spread from the
sigma column.

| Corner | Figure | Mean | Sigma | Least | Greatest | Run |
|---|---|---|---|---|---|---|
| tt_1v80_27c | offset_mv | -0.08 mV | 1.05 mV | -2.52 mV | 1.98 mV | build/sim/comp/comp_tt_1v80_27c_samples30 |
| tt_1v80_27c | offset_wake_mv | -0.08 mV | 1.00 mV | -2.44 mV | 2.00 mV | |
| tt_1v80_27c | offset_cmhi_mv, offset_cmlo_mv | 0.10, -0.30 mV | 1.08, 1.05 mV | -2.47, -2.59 mV | 2.13, 1.84 mV | |
| ss_1v62_m40c | offset_mv | -0.14 mV | 0.96 mV | -2.33 mV | 1.83 mV | build/sim/crossings/comp_ss_1v62_m40c_samples30 |
| ss_1v62_m40c | offset_wake_mv | -0.14 mV | 0.93 mV | -2.28 mV | 1.81 mV | |
| ss_1v62_m40c | offset_cmhi_mv, offset_cmlo_mv | 0.61, -0.93 mV | 1.01, 0.97 mV | -1.78, -2.94 mV | 2.50, 1.16 mV | |
| ff_1v98_85c | offset_mv | -0.14 mV | 1.44 mV | -3.64 mV | 3.11 mV | build/sim/crossings/comp_ff_1v98_85c_samples30 |
| ff_1v98_85c | offset_wake_mv | -0.14 mV | 1.34 mV | -3.50 mV | 2.59 mV | |
| ff_1v98_85c | offset_cmhi_mv, offset_cmlo_mv | -1.02, 0.63 mV | 1.48, 1.42 mV | -4.69, -2.72 mV | 2.38, 3.75 mV | |

Mean plus and minus three sigma of offset_mv is -3.23 to 3.07 mV at tt_1v80_27c, -3.01 to 2.73 mV at
ss_1v62_m40c and -4.46 to 4.18 mV at ff_1v98_85c, against the +- 9 mV of the offset row. In every
sample the error after wake-up lies within 0.27, 0.17 and 0.52 mV of the error with en held high, so
the two strobes that the logic skips are enough for the preamplifier to restart. A 10 mV common-mode
difference moves the trip point by 0.18 to 0.23 mV at tt, 0.75 to 0.79 mV at ss and 0.77 to 0.88 mV
at ff (mean over the samples), so the model can treat it as about 0.09 mV per mV at the extreme
corners. The sigma is about 1.5 times the 1 mV budget of the plan at ff and within it elsewhere.

## Misses

- Gain at full swing over the corner sweep (open). Both OTAs fall to 49.2 and 48.8 dB with each
  output 0.3 V from vcm at 1.62 V, fs transistors, 85 C and res and cap low, against 50 dB; with res
  and cap high the same corner gives 52.9 and 52.4 dB. The bias gives 1.16 of its typical current
  there, with its resistor low. OTA1's pfet cascode on the output at +0.3 V keeps only 11 mV above
  saturation there (swing bench, x_op line). The item stands in `signoff/pending` with no attempt
  recorded yet.
- Early lead (mended). Before the mend the lead capacitors were MIM, and the lead was mostly the RC of
  the delay resistor and that MIM. Both move together with the passive corner, so the RC changed by
  1.32 and 0.73 times from typical, and the lead spread from 0.92 ns (ss_1v62_m40c_rclow, p1b) to
  1.92 ns (ff_1v98_85c_rchigh, p2), the whole 2:1 window. The capacitors are now nfet gates
  (3.5 by 2 um), which follow the transistors and not the cap corner, and the lead spans 1.07 to
  1.77 ns over the three sign-off corners and the four crossings with a non-overlap of 2.33 to
  4.26 ns.
- Early lead at skewed corners. With the former sizing the earlier half led by only 0.94 ns at fs
  transistors with res and cap low, and the later half by 1.86 ns at sf with res and cap high. The
  resistor corner, the skew of the first stage's trip point and the lag of p1 behind p1b each added to
  the spread. The pull-ups of the p1b and p2b drivers are now 12 um, so p1b and p2b rise level with
  p1 and p2, and the lead resistors 25 um. The lead then spans 1.06 to 1.88 ns over the sign-off
  corners and the six crossings (`doc/attempts/clock_lead_skew-2.md`). An earlier attempt that looked
  to raise the power had only moved the clock edges against the tone bench's output grid.
- Output common mode (mended). The error was read as -11.2 mV at ss_1v62_m40c_rclow, where the bench
  summed four readings of -2.79 mV, and was +10.2 mV at ff_1v98_m40c_rclow and +9.96 mV at
  ff_1v98_85c_rchigh. Read correctly, every corner lay between -2.8 and +10.2 mV, because the sinks
  were sized for zero at one corner. With the sinks 4 % wider the static error spans -6.1 to
  +6.2 mV, and the clocked whole circuit at full swing -8.9 to +9.7 mV (cm bench).
- Largest trim step. It is 11.3 fF at ss_1v62_m40c and 11.4 fF at ff_1v98_85c_rchigh (cap high),
  over the project's 10 fF stretch target. It gates nothing, and the search needs only positive
  steps (row `trim_step_positive`).
- Phase margin target. Integrator 1's phase margin is 62.6 deg at ss_1v62_m40c and 61.6 deg at
  ss_1v62_m40c_rclow, above the 60 deg rows but under the 70 deg design target (stretch), because
  the cascodes widened for the gain at full swing load the fold node. Settling still holds with 10 %
  margin (44.4 and 43.7 ns at ss_1v62_m40c).
