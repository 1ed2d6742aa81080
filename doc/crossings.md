# Crossings

The limits hold at the three sign-off corners. The crossing corners below are where the ranges of the
specification meet in other combinations: fast transistors hot at the low supply, and the passives
against the transistors (slow transistors with res and cap low, fast with res and cap high). Slow and
cold at 1.62 V is the ss_1v62_m40c corner of sign-off itself. The corners are defined in
`benches/crossings.toml`, which includes `signoff/pocband.toml` and which CI does not run. Each bench
ran once at each corner, on the extracted core with the other blocks on their schematics, with
`signoff sim benches/crossings.toml BENCH --corner CORNER --out build/sim/x2/BENCH_CORNER`.

| Corner | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| ss_1v62_m40c_rclow | ss | 1.62 V | -40 C | low |
| ff_1v98_85c_rchigh | ff | 1.98 V | 85 C | high |
| ff_1v62_85c | ff | 1.62 V | 85 C | low |

## Results

| Bench | Figure | Limit | ss_1v62_m40c_rclow | ff_1v98_85c_rchigh | ff_1v62_85c |
|---|---|---|---|---|---|
| ota | int1_gain_db, int2_gain_db | at least 50 | 56.6, 56.0 | 56.4, 56.2 | 52.0, 51.8 |
| ota | int1_pm_deg, int2_pm_deg | at least 60 | 76.0, 79.0 | 78.1, 80.5 | 78.4, 80.4 |
| ota | int1_cm_pm_deg, int2_cm_pm_deg | at least 60 | 96.9, 91.6 | 94.8, 92.9 | 96.2, 93.8 |
| ota | int1_cm_err_mv, int2_cm_err_mv | +- 10 | **-13.8, -13.0** | **10.2, 10.4** | 3.6, 3.8 |
| settle | int1_ns, int2_ns | at most 50 | 31.9, 31.1 | 36.4, 34.5 | 29.9, 28.0 |
| switch | switch_ron_cs, cin, cs2 (kOhm), at 1.62 V | 2, 5, 5 | 0.70, 3.47, 1.88 | 0.32, 1.08, 0.48 | 0.30, 1.01, 0.40 |
| clock | clk_nonoverlap_ns | 2 to 5 | 3.63 | 3.58 | 2.82 |
| clock | clk_early_lead_ns, clk_early_lead_max_ns | 1 to 2 | **0.92**, 1.11 | 1.77, 1.92 | 1.05, 1.23 |
| clock | clk_phase_ns | at least 55 | 58.2 | 58.6 | 59.3 |
| trim | trim_step_min_ff, trim_step_max_ff | 6 to 10 (stretch) | 7.44, 8.03 | 9.89, **11.36** | 7.42, 8.06 |
| trim | cin_code0_ff, cin_code15_ff | | 348.3, 461.7 | 443.5, 599.7 | 348.5, 461.8 |
| comp | offset_cmhi_mv, offset_cmlo_mv | +- 9 | 0.66, -0.72 | -0.88, 0.78 | -0.13, 0.03 |
| comp | offset_wake_mv | +- 9 | 0.00 | 0.00 | 0.00 |
| comp | idle_ua, active_ua | | 0.27, 65.9 | 0.86, 68.1 | 0.53, 63.8 |
| bias | start_1us_us, start_1ms_us | at most 10, 1010 | 0.96, 954.5 | 0.92, 920.6 | 0.93, 936.9 |
| bias | ibias_ua | | 12.9 | 18.6 | 21.9 |

Without mismatch the comparator's trip point is zero within the 31 uV step of its search.

## Comparator trip error over mismatch

30 fixed-seed samples a corner, trip error at the 400 mV threshold (`comp` bench, `--samples 30`). The
model of the calibration takes the spread at each corner from this table.

| Corner | Run | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|
| tt_1v80_27c | build/sim/comp/comp_tt_1v80_27c_samples30 | -0.08 mV | 1.05 mV | -2.52 mV | 1.98 mV |
| ss_1v62_m40c | build/sim/crossings/comp_ss_1v62_m40c_samples30 | -0.14 mV | 0.96 mV | -2.33 mV | 1.83 mV |
| ff_1v98_85c | build/sim/crossings/comp_ff_1v98_85c_samples30 | -0.14 mV | 1.44 mV | -3.64 mV | 3.11 mV |
| ss_1v62_m40c_rclow | build/sim/x2/comp_ss_1v62_m40c_rclow | | | -3.46 mV (mean - 3 sigma) | 3.10 mV (mean + 3 sigma) |

The trip error at the third strobe after en rises follows the same spread (sigma 1.00, 0.93 and 1.34
mV at tt, ss and ff).

## Misses

Three rows miss at the crossings and stand in `signoff/pending`:

- Output common mode. The error spreads by about 24 mV between slow transistors with low passives
  and fast transistors with high passives, more than the 20 mV of the window. It follows the ratio
  of the folding sinks (nfet, l = 1 um, on the feedback node) to the tail and top sources (pfet),
  which is set through the vbn diode and the vbp mirror and moves with the transistor corner and the
  bias resistor together. Putting the top sources at the 2 um length of the bias diode raised the
  gain by 1 to 1.2 dB but spread the error further (-16.1 to +7.7 mV at the sign-off corners), so
  it was undone. The comparator is tested at 10 mV of common-mode difference, and the 13.8 mV
  here is not covered by that test.
- Early lead. At slow transistors with low passives the earlier half leads by 0.92 ns. The lead is
  mostly the RC of the delay resistor and its MIM, so it follows the passive corner, and over the
  crossings it spreads from 0.92 to 1.92 ns, the whole 2:1 window. A longer resistor moves the fast
  end past 2 ns. A lead made from gate delays that track the transistors is the fix. The right
  plate still opens first (the order of the phases holds).
- Largest trim step. It is 11.4 fF at ff_1v98_85c_rchigh and 11.3 fF at ss_1v62_m40c (cap high),
  over the project's 10 fF stretch target. It gates nothing, and the search only needs the steps
  to be positive (row `trim_step_positive`).
