# Pocband

Pocband is a self-calibrating, fully differential switched-capacitor bandpass biquad for SKY130. It
picks the 100 kHz pilot tone out of the monitor-photodiode path of an optical-link transceiver. From an
8 MHz clock it has a centre frequency of 100 kHz, a Q of 16 and a peak gain of 12.0 dB, and it trims its
own gain at start-up against a threshold. Supply is 1.62 to 1.98 V and temperature -40 to 85 C.

```
            +--------------------- Cs3 (lowpass feedback, crossed) ---------------+
            |                                                                     |
 inp/inn -->+-- Cin 376 fF + trim 8/16/32/64 fF --> [ OTA1, C1 20 pF ] --+--> Cs1 --> [ OTA2, C2 20 pF ] --> lp
                    ^ t0..t3                          Cs2 damping        |
                                                                         +--> outp/outn (bandpass)
                                                                         +--> comparator (thp/thn) --> cmp
 clk --> clock generator --> p1 p1b p2 p2b p1e p2e pc         bias --> vbn vbp vbpc vbnc vcm vcmi
 cmp --> calibration logic (successive approximation) --> t0..t3, cmp_en, cal_done, cal_low, cal_high
```

The filter is a state-variable biquad of two stray-insensitive integrators. Integrator 1 integrates
in p2 and holds in p1, integrator 2 integrates in p1 and holds in p2, and each output is sampled by the
other integrator while it settles, so the loop is a lossless discrete integrator pair with one clock of
delay. The sampling capacitors Cs1 and Cs3 are 10, and C1 and C2 127, of one 157.5 fF MIM unit. The
ratio is 0.25 % above the ideal so that f0 sits at 100 kHz at the typical OTA gain. Cs2 = 98.2 fF sets
Q, and Cin sets the peak gain at Cin/Cs2.

## Results

Every figure below comes from one `make test` on a clean clone of the commit that carries this
README's circuit (`signoff run` on `signoff/pocband.toml`, `pocband_core.toml`, `pocband_bias.toml`,
`pocband_clkgen.toml` and `pocband_comp.toml`). The core, the bias, the clock generator and the
comparator are the netlists extracted from their layouts, with capacitance only, and the OTA is its
schematic with junction areas and estimated wire loads. "Extracted" in the Source column means that
whole set; no figure yet has every block extracted, because the OTA is not drawn. The five
configurations end at SIGNOFF PASS. `signoff/pending` holds one item, the gain at full swing, which
misses at one corner of the corner sweep outside CI (`doc/crossings.md`). The whole-circuit
calibration run of `make calibrate`, outside CI and made on an earlier state of the circuit, ends at
code 3 with neither flag and 11.86 dB at tt_1v80_27c, the code that the model predicts (datasheet,
calibration on transistors).

| Row | Limit | tt_1v80_27c | ss_1v62_m40c | ff_1v98_85c | Source |
|---|---|---|---|---|---|
| f0, from the ring | 98.0 to 102.0 kHz | 100.03 | 100.00 | 100.02 | extracted |
| Q, from the ring | | 15.44 | 15.43 | 15.42 | extracted |
| Start-up | at most 10 us | 4.19 | 5.31 | 4.94 | extracted |
| Integrator 1 settling to 0.1 % | at most 50 ns at ss | | 35.6 | | extracted |
| Integrator 2 settling to 0.1 % | at most 50 ns at ss | | 33.8 | | extracted |
| Integrator 1 settling to 0.1 %, output at +-0.45 V differential | at most 50 ns at ss | | 41.9 | | extracted |
| Integrator 2 settling to 0.1 %, output at +-0.45 V differential | at most 50 ns at ss | | 39.9 | | extracted |
| OTA1 DC gain | at least 50 dB | 60.7 | 61.2 | 59.6 | extracted |
| OTA2 DC gain | at least 50 dB | 60.3 | 60.7 | 59.2 | extracted |
| OTA1 phase margin, lowest of p1, p2 and both loads, comparator on the outputs | at least 60 deg | 70.1 | 68.7 | 71.0 | extracted |
| OTA2 phase margin, lowest of p1, p2 and both loads | at least 60 deg | 69.6 | 67.7 | 70.5 | extracted |
| OTA1 common-mode phase margin | at least 60 deg | 93.5 | 93.0 | 95.0 | extracted |
| OTA2 common-mode phase margin | at least 60 deg | 89.0 | 84.7 | 91.2 | extracted |
| Comparator trip error at 400 mV, mean +- 3 sigma of 30 samples, one strobe after reset | within +- 9 mV | -4.10 to 3.40 | | | extracted |
| Gain at 100 kHz, code 2, whole circuit | 10.0 to 12.3 dB | 11.67 | | | extracted |
| Power while filtering | at most 2.0 mW | 1.931 | | | extracted |
| Peak gain within 12.0 +- 0.4 dB after calibration, 200 draws | at least 99 % | 100 | 100 | 100 | model |
| Model against transistors at cycle 300 of a tone at f0 | at most 0.3 dB | 0.014 | | | extracted and model |
| Logic bench failures, outputs unknown after reset | 0, 0 | 0, 0 | | | RTL in Icarus |
| Worst setup and hold slack after routing, slow and fast libraries, 5 % derate | at least 0 ns | 96.84, 0.088 | | | OpenROAD flow |
| Routing and antenna violations | 0 | 0 | | | OpenROAD flow |
| Output noise, 10 kHz to 1 MHz, estimate (stretch) | at most 200 uVrms | 173 | 155 | 197 | model |

Rows of the project, which gate CI like the rows above:

| Row | Limit | tt_1v80_27c | ss_1v62_m40c | ff_1v98_85c | Source |
|---|---|---|---|---|---|
| Power while calibrating, code 15, comparator strobing, without the logic | at most 2.0 mW | 1.959 | | | extracted |
| Logic power at the typical library, 8 MHz | at most 0.05 mW | 0.021 | | | OpenROAD flow |
| f0 centred for calibration at 100 kHz | 99.6 to 100.4 kHz | 100.03 | 100.00 | 100.02 | extracted |
| OTA1, OTA2 output common mode against vcm, static phases | within +- 10 mV | 0.35, -0.14 | -3.88, -4.06 | 3.11, 2.69 | extracted |
| OTA1, OTA2 output common mode against vcm, clocked at full swing, late in p1 / p2 | within +- 10 mV | 1.96, 1.16 / 2.19, 1.65 | -5.12, -5.17 / -3.86, -4.07 | 7.75, 6.25 / 6.80, 5.94 | extracted |
| OTA1, OTA2 DC gain with each output 0.3 V from vcm, at 1.62 V | at least 50 dB | | 59.7, 59.2 | 53.4, 52.9 | extracted |
| Clock non-overlap | 2 to 5 ns | 3.21 | 4.39 | 2.61 | extracted |
| Early-phase lead, earlier and later half | 1 to 2 ns | 1.41, 1.57 | 1.49, 1.66 | 1.39, 1.49 | extracted |
| Comparator trip error, threshold common mode +10 / -10 mV | within +- 9 mV | 0.34 / -0.44 | 0.47 / -0.53 | 0.22 / -0.34 | extracted |
| Comparator trip error at the third strobe after en rises, mean +- 3 sigma of 30 samples | within +- 9 mV | -4.19 to 3.56 | -6.04 to 5.45 | | extracted |
| Bias start, supply ramp of 1 us and of 1 ms | at most 10 and 1010 us | 0.95, 689.7 | 1.09, 861.1 | 0.78, 597.0 | extracted |
| Smallest trim step, every one of 30 mismatch samples | at least 1 fF | 8.53 to 8.63 | | | extracted |
| Model f0 within 0.4 % of 100 kHz | 99.6 to 100.4 kHz | 100.08 | 100.05 | 100.08 | model |
| Model gain at 100 kHz, code 2 | 10.0 to 12.3 dB | 11.67 | | | model |

Goals of the project, which also gate CI, hold the model to the transistors and add the logic's
power to the whole circuit's:

| Goal | Limit | tt_1v80_27c | ss_1v62_m40c | ff_1v98_85c |
|---|---|---|---|---|
| Model f0 against ring f0 | at most 0.3 % | 0.049 | 0.049 | 0.065 |
| Model gain at code 2 against the tone bench | at most 0.3 dB | 0.005 | | |
| Power while filtering, with the logic | at most 2.0 mW | 1.951 | | |
| Power while calibrating, with the logic | at most 2.0 mW | 1.980 | | |

Design targets (stretch rows, printed, gating nothing), all extracted:

| Check | Target | tt_1v80_27c | ss_1v62_m40c | ff_1v98_85c |
|---|---|---|---|---|
| OTA1, OTA2 phase margin at ss | at least 70 deg | | 68.7, 67.7 (both missed) | |
| Switch on-resistance at 1.62 V over vcm +- 0.3 V: Cs1/Cs3, Cin, Cs2 | 2, 5, 5 kOhm | | 0.71, 3.51, 2.13 | 0.30, 1.01, 0.40 |
| Trim step, smallest and largest | 6 to 10 fF | 8.58, 9.44 | 9.96, 11.11 (missed) | 7.40, 7.90 |
| Shorter phase | at least 55 ns | 58.9 | 57.4 | 59.5 |
| Settling with 10 % margin, integrator 1 and 2 | at most 45 ns | | 35.6, 33.8 | |

The ff column of the switch row and of the gain at 0.3 V a side is at 1.62 V. The phase-margin
target, which the settling budget assumed, is missed because the cascodes are sized for the gain at
full swing. Both integrators settle inside the 10 % margin, from an output at 0 and at +-0.45 V
differential, because the bias's threshold reference gives the OTAs 0.97 of their typical current at
ss_1v62_m40c. Integrator 1 carries 0.4 pF on each bandpass output that keeps OTA1's hold-phase
margin over 65 deg at every corner of the sweep (design review, case 42). The calibrating power
leaves 0.020 mW with the logic. The largest trim step misses its target at the high cap corner, and
the search needs only positive steps. The OTA gain at ff is just under the plan's 60 dB design
target (59.2 dB).

The drawn blocks' own configurations (section Drawn blocks) pass DRC with KLayout's deck and Magic's
full rules, LVS and extraction, and the row of each.

CI took 51 minutes on 8 cores in its last clean-clone run, against the 30 minutes it aims at. The
main configuration's rows took 36 minutes, because the tone run (24 minutes with the cores shared)
starts only after the rows that the limits file lists before it have taken the cores, and the two
settle runs at the output levels (11 minutes each at ss_1v62_m40c) start with it. Its four
planted faults took 11 minutes, most of it the agree bench that the trim-order fault reruns. The four
drawn blocks' configurations take 3 minutes together. The comparator's mismatch samples run only
the searches that their rows read.

![Bandpass output after the input step](doc/ring_tt.png)

The ring also shows the ringing left by the supply ramp, which has the same poles and is part of the
fit.

![Gain at 100 kHz](doc/tone_tt.png)

## Drawn blocks

The core, the bias, the clock generator and the comparator are drawn, each by one Magic script in
`layout/` that places the kit's device generators at explicit positions and joins them with straight
wires. The drawing primitives that the scripts share are in `layout/draw.tcl`. Each block brings its
ports out on met3 at the edge that faces its neighbour, with vdd and vss on met4 rails, and each has
a configuration of its own in `signoff/` with DRC (KLayout's deck and Magic's full rules), LVS,
capacitance extraction and one row on the block alone. The OTA is not drawn yet: its two instances
differ in tail and sink width, so one cell cannot serve both (design notes, OTA not drawn).

| Block | Size | Area | Extracted wiring | Row of its own configuration | Figure (tt, ss, ff) |
|---|---|---|---|---|---|
| pocband_core | 527.7 x 338.6 um | 178,653 um2 | 10,522 fF | ratio of Cs1 and Cs3 to C2 and C1 against 10/127, within +- 0.3 % | -0.018 to +0.043 % over the four ratios |
| pocband_bias | 455.2 x 131.8 um | 59,991 um2 | 2,131 fF | bias start with a 1 us supply ramp, at most 10 us | 0.93, 1.13, 0.78 us |
| pocband_clkgen | 68.4 x 84.7 um | 5,790 um2 | 470 fF | non-overlap, 2 to 5 ns | 3.09, 4.19, 2.51 ns |
| pocband_comp | 259.7 x 66.3 um | 17,220 um2 | 1,057 fF | trip error without mismatch, within +- 9 mV | -0.047, -0.016, -0.078 mV |

![Core layout](doc/layout_core.png)

The bias (below) places the reference's pfet mirror in one row, with the two halves of the vbn
output at its ends about the diode and its copy, the sixteen divider units interdigitated in three
groups about the row centre with a dummy at each end, and each decoupling capacitor beside the line
it holds. The bias lines leave at the north edge.

![Bias layout](doc/layout_bias.png)

The clock generator's p1 and p2 paths are mirrored about its axis, with the lead networks and the
non-overlap delays drawn alike and each output wired to its port over the same length as its mirror
partner. Every port is on the east edge, which faces the core's gate tracks.

![Clock generator layout](doc/layout_clkgen.png)

The comparator is mirrored north to south: each preamplifier pair is split into fingers that share a
centroid over both rows, with dummies at the row ends and the tails beside the pairs; the latch's
halves mirror each other; the four coupling capacitors are a 2 x 2 group with each input capacitor
diagonal to its partner. The matched nets extract within 0.01 fF of each other. The inputs and vcm
leave at the west edge, towards OTA1's outputs.

![Comparator layout](doc/layout_comp.png)

The core in detail:

C1 with Cs3, and C2 with Cs1, are each one array of 17 by 23 units of 8.725 um. The top half holds the
P side and the bottom half the N side, and each half is the other turned by 180 degrees about the
array centre. Per half the 127 integrating units and the 10 sampling units (one full column) share
their x centroid exactly and lie 0.285 um apart in y, and over both halves their centroids coincide,
so a linear gradient across the core moves neither Cs1/C2 nor Cs3/C1. A ring of dummies surrounds
each array, each dummy shorted on the bottom-plate net of its column, with a grounded dummy row
between the halves and a grounded met4 line between columns. Cin, its trim units and Cs2 sit in one
row beside the arrays, and the bottom row mirrors the top one, so that Cin, Cs2 and every trim bit
share one centroid over both halves. Cs2 is not built from the array unit and sits about 140 um from
the centroid of C1, so Q is exposed to a gradient across the core, which no row measures yet. The
switches sit above the capacitors they serve, and no top-plate track of Cs1 or Cs3 crosses a
left-plate track. Every port is labelled on met3 in the top cell.

## Set-up

The project needs the tools of this machine: `signoff` (the sign-off command), ngspice 45 with d_cosim,
Icarus Verilog, Magic, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A
PDK under `$PDK_ROOT`. `.ci/run` installs the Python packages (`requirements.txt`) and any missing
system package. `make layout` draws the four drawn blocks into `build/layout/` in a few seconds
(`make layout-pocband_bias` draws one), and every simulation uses their extracted netlists.
`make layout-plot` redraws `doc/layout_core.png`, `doc/layout_bias.png`, `doc/layout_clkgen.png` and
`doc/layout_comp.png` with KLayout's Python (`$PYTHON_EXE`).

Figures come from the kit's continuous models (`libs.tech/combined/continuous`), which `signoff`
loads. Every device is also within the width bins of the kit's default binned ngspice library, so
the blocks load with either set.

| Command | What it does |
|---|---|
| `make tone` | builds the calibration logic and the core layout and runs the whole circuit, with the extracted core, and a 100 kHz tone at the typical corner (about 15 minutes), printing gain_db and power_mw |
| `make test` | builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/` |
| `make calibrate` | the whole circuit, with the extracted core, runs its own calibration at the typical corner (11,600 cycles, about three and a half hours on one core, outside CI) |
| `make logic-bench` | the logic's testbench and reset test (seconds) |
| `make flow` | the OpenROAD flow of the logic (about two minutes on two cores), printing its slack, violations and power at the typical library |
| `make sweep` | the ota, swing, clock and switch benches at the 40 corners of the specification's ranges (about 30 minutes on six cores, outside CI; results in `doc/crossings.md`) |
| `make tolerance` | the model bench at the three corners, then how far the tone frequency, the tone amplitude and the threshold may move with the yield row still held (about 10 minutes, outside CI; results in the datasheet) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`, which CI prints. `make ring` runs the ring bench at
the typical corner, and `make plots` redraws the PNG plots in `doc/` from the last ring and tone runs.

## Blocks

One block a file in `spice/`, each a hand-written subcircuit. The top level `pocband` connects them and
is included by the benches. The calibration logic is SystemVerilog, simulated in the whole-circuit
benches through ngspice's d_cosim with Icarus.

| Block | Contents | Ports |
|---|---|---|
| pocband_bias | threshold reference (the gate-source voltage of an lvt nfet over a poly resistor) with start-up, cascode bias voltages, a 5 uA divider for the common-mode reference vcm and a 15 uA divider for the switch levels vcms and vcmi, MIM decoupling; drawn | vdd vss vbn vbp vbpc vbnc vcm vcms vcmi |
| pocband_ota | folded cascode, pfet_01v8_lvt input pair, folding sinks on the switched-capacitor common-mode feedback against vcm, whose sink-side switches open on the early phases; parameters wtail (81 um, OTA1 95 um) and wsink (43.7 um, OTA1 48.2 um, in 15 fingers) | vdd vss inp inn outp outn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b p1e p2e |
| pocband_clkgen | non-overlapping phases (p1 while clk is high), early phases, comparator strobe in the second half of p1 gated by cmp_en; drawn | vdd vss clk cmp_en p1 p1b p2 p2b p1e p2e pc |
| pocband_comp | auto-zeroed four-input preamplifier (tails at half of a 4.5 uA reference), StrongARM latch and SR latch, each input coupled through a 102 fF MIM; preamplifier and reference powered down and output low while en is low; drawn | vdd vss inp inn refp refn vcm p1 p2 pc en out |
| pocband_core | both integrators' capacitor arrays, their switches, the input trim, and for the hold-phase margins 0.2 pF on each lowpass output (OTA2) and 0.4 pF on each bandpass output (OTA1); drawn | vdd vss inp inn bpp bpn lpp lpn g1p g1n g2p g2n vcm vcmi p1 p1b p2 p2b p1e p2e t0 t1 t2 t3 |
| pocband | top level of the blocks above (the core's vcm port is on vcms) | vdd vss inp inn outp outn thp thn clk t0 t1 t2 t3 cmp_en cmp vcm |
| pocband_cal | SystemVerilog successive-approximation trim search (rtl/) | clk rst_n cal_start cmp trim[3:0] cmp_en cal_done cal_low cal_high |

Capacitors per side, all sky130_fd_pr__cap_mim_m3_1:

| Capacitor | Value | Built from | p1 | p2 |
|---|---|---|---|---|
| C1, C2 | 20.0 pF | 127 units of 8.725 x 8.725 um | integrator 2 integrates | integrator 1 integrates |
| Cs1 | 1.575 pF | 10 units | charges the virtual ground of OTA2 | samples the bandpass output |
| Cs3 | 1.575 pF | 10 units | samples the lowpass output | charges the virtual ground of OTA1, crossed |
| Cs2 | 98.2 fF | 6.86 x 6.86 um | both plates reset | across C1 |
| Cin | 376 fF + 8 fF x code | 13.56 x 13.56 um, trim bits of 1, 2 and 4 units of 2.68 x 2.68 um, bit 0 as 17.25 fF less 9.25 fF cross-coupled | samples the input | charges the virtual ground of OTA1 |

## Benches

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at the corners of the limits file
(tt_1v80_27c, ss_1v62_m40c with res and cap high, ff_1v98_85c with res and cap low).

| Bench | What it runs | Figures |
|---|---|---|
| ring | whole circuit with the logic, supply ramp from 0, input step of -100 to +100 mV at 20 us, 300 cycles of ring; `tools/ring_fit.py` fits one complex pole pair to the output held late in p1 | f0_khz, q, startup_us |
| tone | whole circuit with the logic at reset code 2, 100 kHz tone of 100 mV peak differential from the p1 edge at 12.01 us, 624 cycles; `tools/tone_read.py` takes the phasor of every tone period from the held samples and extrapolates their approach to the steady-state gain | gain_db, power_mw |
| ota | each OTA with the real core and the comparator on the bandpass outputs at static phases, loop broken for AC, in p1 and in p2, outputs unloaded and at 0.5 pF; common mode with the sinks at the equilibrium of the feedback; `benches/ota_loop.inc` is the body, and `tools/ota_read.py` picks the worst of phases and loads | int1_gain_db, int1_pm_deg, int1_cm_pm_deg, int1_cm_err_mv and the same for int2, with each phase and load apart (int1_pm_p1_deg, int1_pm_bare_deg and the like) |
| swing | the same body with each output held 0.3 V from vcm; its rows run at 1.62 V | int1_gain_db, int2_gain_db and the other ota figures |
| cm | whole circuit at code 15 with the comparator strobing, a tone that reaches the settled full swing (513 mV peak differential at tt) after 115 cycles at four times 100 mV; both output common modes against vcm over the last 64 cycles by `tools/cm_read.py`, and the supply charge over the same cycles | bp_cm_p1_mv, bp_cm_p2_mv, lp_cm_p1_mv, lp_cm_p2_mv (the reading farthest from vcm), swing_mv, power_mw |
| settle | each integrator with core, clock generator, OTAs and, on the bandpass outputs, the comparator at code 15, a full-scale charge step, 1 MHz clock, the other integrator's virtual grounds held at vcmi; the output starts at 0, and at +-0.45 V differential (`lev`) in the rows at the levels of normal use | int1_ns, int2_ns |
| switch | real part of the impedance into each switched path of the core over vcm +- 0.3 V | cs_ron_kohm, cin_ron_kohm, cs2_ron_kohm, vg_ron_kohm |
| trim | charge that one p1-to-p2 transfer delivers into a held virtual ground, every code | cin_code0_ff, cin_code2_ff, cin_code15_ff, trim_step_min_ff, trim_step_max_ff |
| clock | clock generator with the core and the other gate loads; the lead is read from both halves of every left-plate gate | clk_nonoverlap_ns, clk_early_lead_ns, clk_early_lead_max_ns, clk_phase_ns, clk_strobe_rise_ns |
| comp | binary search of the trip point at the 400 mV threshold, with the threshold common mode 10 mV above and below vcm, and at the third strobe after en rises; supply current with en low and high; a mismatch sample runs only the centred and wake-up searches | offset_mv, offset_cmhi_mv, offset_cmlo_mv, offset_wake_mv, idle_ua, active_ua, decision_ns, input_load_ff |
| bias | whole circuit as the load of the bias, clock held, supply ramped from 0 in 1 us and in 1 ms; last time that the reference's branch current (half the vbn current), read through a replica of its resistor, lies outside 5 % of its operating point | start_1us_us, start_1ms_us, ibias_ua |
| ratio | extracted core alone (signoff/pocband_core.toml), charge of one transfer into each held virtual ground | cs1p_err_pct, cs1n_err_pct, cs3p_err_pct, cs3n_err_pct |
| model | `model/bench.py`: block runs at the corner (both OTAs' DC gain, input capacitance and `.noise`, the extracted core's capacitors and trim steps by charge transfer, 30 fixed-seed mismatch samples of the comparator, 16 of both OTAs' input offset in unity gain), then 200 Monte Carlo draws of MIM unit mismatch, trip error and OTA2's offset, each calibrated by the search of `pocband_cal` and its peak found | cal_yield_pct, f0_khz, q, gain_code2_db, noise_uvrms and the block figures |
| agree | `model/agree.py`: the whole circuit at code 2 with a tone at 100 kHz from the p1 edge at 12.01 us, 342 cycles, and the model from the same edge with its own block runs; both read at cycle 300 by `tools/amplitude_read.py` | error_db, transistor_mv, model_mv |
| logic | `tb/pocband_cal_tb.sv` around a behavioural filter and comparator, and the reset test `tb/pocband_cal_reset_tb.sv`, in Icarus | failures, unknown_outputs |
| flow | `flow/run_flow.py`: the stock OpenROAD flow for `pocband_cal` on sky130hd, slow and fast libraries, 5 % derate, 8 MHz; slack from OpenSTA on the routed design with its parasitics, and power at the typical library with OpenSTA's default activity | setup_slack_ns, hold_slack_ns, violations, power_mw |

The whole-circuit decks use a charge tolerance of 0.1 pC, which halves their run time and moved f0 by
0.008 % and the ring amplitude by 0.01 % against the default in a comparison run. The logic is a
digital model in those runs, so its own power is not in power_mw. The flow reports it at the
typical library, and two goals add it to the power while filtering (tone bench) and while
calibrating (cm bench).

## Calibration

At start-up the host applies the 100 kHz tone of 100 mV peak differential and a threshold of 400 mV peak
differential on thp/thn, centred on the vcm pin, and raises cal_start. One search runs per synchronised
rising edge of cal_start. For each trim bit from the MSB down the logic sets the bit, waits 2048 clock
cycles for the Q = 16 envelope to settle, then enables the comparator strobe for 128 cycles. Decisions
count from the third cycle after cmp_en rises, and any "above" clears the bit. A search that ends at
code 0 runs a fifth trial there, which sets cal_high when the output is still above the threshold.
cal_low marks code 15 with its trial still below the threshold (no tone, or a gain short by more than
the trim range). Trim code, cal_done and the flags hold until the next rising edge of cal_start or reset.
The code after reset is 2 (392 fF), the code nearest the nominal 393 fF. A search takes 8,715 cycles
(1.09 ms), or 10,893 with the fifth trial.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, hand-written |
| benches/ | ngspice decks, one a bench, and the d_cosim hook-up of the logic |
| rtl/, tb/ | calibration logic and its Icarus testbenches |
| model/ | behavioural model, its block runs, the model and agree benches |
| flow/ | OpenROAD configuration, constraints and script of the logic |
| tools/ | measurements that the benches' `meas` lines cannot make, and the plot generator |
| layout/ | Magic Tcl script of each drawn block, their shared primitives, and the script of the PNGs |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | datasheet, design review table, design notes, attempt records, PNG plots |
| tests/ | unit tests of the measurements and the model, with their cases, and the planted faults |
