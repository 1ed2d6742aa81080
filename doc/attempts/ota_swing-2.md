# OTA gain at full swing, attempt 2: full cascode current, wider cascodes, both cascode biases re-centred

Item: `ota_swing` (design review, row 26), at ff_1v62_85c and ss_1v62_m40c. Extracted core, bias and
OTAs on their schematics. The swing bench is the copy of the `ota` bench described in attempt 1, with
the outputs held 0.3 V either side of vcm.

## Change

Attempt 1 lost its settling time with the top-source current, so here the top sources and sinks keep
their sizes and only the cascodes and their biases change.

| Device | Before | Attempt | Reason |
|---|---|---|---|
| xpcp, xpcn | 30/0.5 um | 60/0.5 um | lower vdsat of the pfet cascode |
| xncp, xncn | 20/0.5 um | 40/0.5 um | lower vdsat of the nfet cascode |
| xdbpc | 2.5/0.5 um | 5/0.5 um | vbpc diode at the new cascode density |
| xrbpc | 48 um | 30 um | vbpc raised by about 0.25 V at ff_1v62_85c |
| xdbnc | 0.6/0.7 um | 0.8/0.7 um | vbnc lowered by 75 mV at ff_1v62_85c |

## Runs

The runs were made in a copy of the project (run folders under `build/sim/sweep/`), all on the
extracted core.

| Run | Bench, corner | int1 | int2 | Notes |
|---|---|---|---|---|
| d3_swing_ff_1v62_85c | swing, ff_1v62_85c | 46.3 dB | 45.9 dB | pfet cascode and top source each 22 mV out of triode |
| d3_ff_p_ff_1v62_85c | ota at rest, ff_1v62_85c | 52.2 dB | 51.9 dB | common-mode error 3.7 mV |
| d3_ss_sw_ss_1v62_m40c | swing, ss_1v62_m40c | 50.7 dB | 49.9 dB | |
| d3_ss_p_ss_1v62_m40c | ota at rest, ss_1v62_m40c | 51.6 dB | 50.8 dB | top source 20 mV into triode, common-mode error -13.4 mV |
| d4_swing_ff_1v62_85c | swing, ff_1v62_85c | 47.1 dB | 46.8 dB | xrbpc 34 um, xdbnc 0.9 um |

## Result

Not met. With the cascodes centred at ff_1v62_85c the gain at 0.3 V a side rises only to 46.3 dB,
since both cascodes and the top sources sit within about 20 mV of triode at that swing and their
output conductance is two to five times that of the same devices at rest before the change. The same vbpc leaves the top sources in
triode at ss_1v62_m40c, where the gain at rest falls from 57.5 to 51.6 dB and the common-mode error
reaches -13.4 mV. Before the change the drop across xrbpc leaves the top sources 0.43 V of drain voltage at
ff_1v62_85c and 0.17 V at ss_1v62_m40c, a ratio of 2.5, while their vdsat is 0.26 and 0.14 V, a
ratio of 1.8. No length of xrbpc suits both corners, so the swing needs a vbpc that follows the
top-source vdsat itself. The change was not carried into the netlists, and
neither the settle nor the tone bench was run.
