# OTA gain at full swing, attempt 3: vbpc from a single lvt diode, wider cascodes, vbnc lowered

Item: `ota_swing` (design review, row 26). The OTA gain at 0.3 V a side of vcm must stay at or above
the 50 dB of the gain rows at ff_1v62_85c and ss_1v62_m40c. Extracted core, bias and OTAs on their
schematics. The swing bench is the copy of the `ota` bench described in attempt 1, with vsw = 0.6 V,
and a second copy with vsw = 0 reads the operating point at rest. Both copies also print the drain
margins of the OTA1 cascodes, sinks and top sources, and vbpc and vbnc.

## Approach

Attempt 2 found that the drop across xrbpc rose 2.5 times from ss_1v62_m40c to ff_1v62_85c, while the
top-source vdsat rose 1.8 times. Before any netlist was changed, the swing bench's decks were rerun
directly in ngspice (folders under `build/explore/` of the copy) with ideal sources in place of vbpc
and vbnc. With the cascodes as they were, no vbpc from 0.80 to 0.99 V below vdd lifted int1 past 42.0 dB at
ff_1v62_85c (40.7 dB at 0.80 V, 41.9 dB at 0.95 V), because the top source and the pfet cascode
together need more than the 0.51 V left above the up-going output. A tracking vbpc alone therefore
cannot meet the row, and both cascodes were widened as well. The same sweeps put the best vbpc drop
at about 0.75 to 0.80 V at ff_1v62_85c and at about 0.88 V or more at ss_1v62_m40c, the opposite order
from the resistor, and showed that the nfet cascode at the down-going output then limits the gain.

A lone lvt diode from vdd to vbpc at the xnbpc current, far above the cascode density, gives that
order. Its threshold follows the cascode's, and its extra overdrive grows with the same corner
spread as the top-source vdsat. A sweep of such diodes in the bias alone chose 1.5/0.85 um.

## Change

The OTA currents are unchanged, and so is the xnbpc branch.

| Device | Before | Attempt | Reason |
|---|---|---|---|
| xrbpc | 48 um high-po resistor | removed | its drop outgrew the top-source vdsat from ss -40 C to ff 85 C |
| xdbpc | 2.5/0.5 um lvt, above xrbpc | 1.5/0.85 um lvt, vdd to vbpc | vbpc 766 mV below vdd at ff_1v62_85c and 887 mV at ss_1v62_m40c (986 and 952 mV before) |
| xdbnc | 0.6/0.7 um | 0.9/0.7 um | vbnc 983 mV at ff_1v62_85c (1085 mV before), as low as the common-mode error at ff_1v98_85c allows |
| xpcp, xpcn | 30/0.5 um | 150/0.5 um, two fingers | lower vdsat of the pfet cascode |
| xncp, xncn | 20/0.5 um | 100/0.75 um, two fingers | lower vdsat and output conductance of the nfet cascode at the down-going output |

At rest the top sources now keep 390 mV of drain voltage at ff_1v62_85c and 197 mV at
ss_1v62_m40c, a ratio of 2.0 against 1.8 for their vdsat (0.43 and 0.17 V before, a ratio of 2.5).
Their margin over vdsat is 134 and 55 mV.

## Runs

All runs were made in a copy of the project, with run folders under `build/sim/` of the copy.
Steps a1 to a5 tried the vbnc diode and the nfet cascode, a6 fixed the drain and source perimeters
of the two-finger cascodes, and a7 is the change in the table above. Reference runs of the unchanged
project were made in a second copy, with folders under its own `build/sim/`.

| Run | Bench, corner | int1 | int2 | Notes |
|---|---|---|---|---|
| b0_swing_ff_1v62_85c | swing, ff_1v62_85c | 42.0 dB | 41.7 dB | before the change, pfet cascode 181 mV into triode |
| b0_swing_ss_1v62_m40c | swing, ss_1v62_m40c | 55.8 dB | 55.3 dB | before the change, top source 16 mV out of triode |
| b0_swing0_ff_1v62_85c | swing at rest, ff_1v62_85c | 52.0 dB | 51.8 dB | before the change |
| b0_ota_ss (reference copy) | ota, ss_1v62_m40c | 57.5 dB | 56.9 dB | phase margin 76.7 and 80.1 deg, common-mode error -9.1 and -7.9 mV |
| b0_ota_tt (reference copy) | ota, tt_1v80_27c | 58.4 dB | 58.2 dB | phase margin 77.1 and 79.7 deg |
| b0_ota_ff198 (reference copy) | ota, ff_1v98_85c | 55.1 dB | 54.9 dB | common-mode error 9.3 and 9.5 mV |
| b0_settle_ss (reference copy) | settle, ss_1v62_m40c | 47.2 ns | 46.5 ns | |
| a1_swing_ff | swing, ff_1v62_85c | 51.0 dB | 50.6 dB | xpcp 120/0.5 um, xncp 80/0.75 um, xdbnc 1 um |
| a1_ota_ff198 | ota, ff_1v98_85c | 58.8 dB | 58.6 dB | common-mode error 11.5 and 11.6 mV, sinks 44 mV out of triode at rest (a1_swing0_ff198) |
| a2_swing_ff | swing, ff_1v62_85c | 49.1 dB | 48.8 dB | xdbnc 0.8 um, common-mode error at ff_1v98_85c 8.7 mV (a2_ota_ff198) |
| a3_swing_ff | swing, ff_1v62_85c | 50.4 dB | 50.1 dB | xdbnc 0.9 um, common-mode error at ff_1v98_85c 10.0 and 10.1 mV (a3_ota_ff198) |
| a4_swing_ff | swing, ff_1v62_85c | 50.5 dB | 50.1 dB | xncp 100/0.75 um, common-mode error at ff_1v98_85c 9.4 and 9.7 mV (a4_ota_ff198) |
| a5_swing_ff | swing, ff_1v62_85c | 49.4 dB | 49.1 dB | xncp 80/1 um with xdbnc 0.8 um |
| a6_swing_ff | swing, ff_1v62_85c | 50.5 dB | 50.1 dB | as a7 with xpcp 120/0.5 um, settling 44.5 and 43.8 ns (a6_settle_ss) |
| a7_swing_ff | swing, ff_1v62_85c | 50.6 dB | 50.3 dB | top source 109 mV and nfet cascode 97 mV out of triode, pfet cascode 11 mV into it |
| a7_swing_ss | swing, ss_1v62_m40c | 59.9 dB | 59.4 dB | top source 43 mV out of triode |
| a7_ota_ff162 | ota, ff_1v62_85c | 57.1 dB | 56.8 dB | common-mode error 3.5 and 3.7 mV, phase margin 67.6 and 71.2 deg |
| a7_ota_ss | ota, ss_1v62_m40c | 61.1 dB | 60.6 dB | common-mode error -8.1 and -6.8 mV, phase margin 62.7 and 68.7 deg |
| a7_ota_tt | ota, tt_1v80_27c | 61.1 dB | 60.8 dB | common-mode error 4.0 and 4.3 mV, phase margin 64.6 and 69.4 deg |
| a7_ota_ff198 | ota, ff_1v98_85c | 59.5 dB | 59.2 dB | common-mode error 9.4 and 9.6 mV, phase margin 66.5 and 70.2 deg |
| a7_settle_ss | settle, ss_1v62_m40c | 44.5 ns | 43.9 ns | |
| tone_s3 (project) | tone, tt_1v80_27c | | | power 1.944 mW, gain at code 2 11.68 dB (11.57 dB before) |

## Result

Met, and kept. At 0.3 V a side the gain is 50.6 and 50.3 dB at ff_1v62_85c and 59.9 and 59.4 dB at
ss_1v62_m40c. The change was carried into the project with the swing bench as its `swing` bench and
two project rows, `ota1_gain_swing` and `ota2_gain_swing`, at ss_1v62_m40c and ff_1v98_85c with the
supply at 1.62 V (project runs `build/sim/swing_ss` and `build/sim/swing_ff`, the same figures as
a7). The power stays at 1.944 mW (`build/sim/tone_s3`), because the OTA currents and the vbpc branch
are unchanged.

The cost is phase margin. The fold node carries the larger cascodes, and integrator 1 in p1 falls
from 76.7 to 62.7 deg at ss_1v62_m40c and to 61.7 deg at ss_1v62_m40c_rclow, above the 60 deg row
but under the 70 deg design target of the settling budget. Settling is faster all the same (44.5
and 43.9 ns at ss_1v62_m40c, within the 45 ns margin rows for the first time). The cause of the
faster settling was not separated. The output common-mode error at the crossings moves to -11.2 mV at
ss_1v62_m40c_rclow and +10.2 mV at ff_1v98_m40c_rclow, and holds at ff_1v98_85c_rchigh (+9.96 mV),
so `ota_cm_crossing` stays open.
