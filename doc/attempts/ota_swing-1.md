# OTA gain at full swing, attempt 1: half the cascode-branch current, wider cascodes, both cascode biases re-centred

Item: `ota_swing` (design review, row 26). The OTA gain at 0.3 V a side of vcm must stay at or above
the 50 dB of the gain rows at ff, 1.62 V, 85 C (crossings corner ff_1v62_85c) and at ss_1v62_m40c.
Extracted core, bias and OTAs on their schematics.

## Swing bench

A copy of the `ota` bench was used in a copy of the project. Its DC paths to the virtual grounds are
set to vdd/4 + (v(bpp) - v(bpn) - vsw)/2 and vdd/4 - (v(bpp) - v(bpn) - vsw)/2 (and the same for the
lowpass outputs), with vsw = 0.6 V, so the DC loop holds each output 0.3 V from vcm on its own side.
Everything else, including the common-mode drive and both probes, is the `ota` bench. The outputs
settle at +302 and -295 mV from vcm at ff_1v62_85c. The gain is the bench's DC gain figure, the lower
of both phases and both loads. A second copy with vsw = 0 reads the operating point at rest.

Before the change the bench gives:

| Corner | int1 at rest | int2 at rest | int1 at 0.3 V a side | int2 at 0.3 V a side |
|---|---|---|---|---|
| ff_1v62_85c | 52.0 dB | 51.8 dB | 42.0 dB | 41.7 dB |
| ss_1v62_m40c | 57.5 dB | 56.9 dB | 55.8 dB | 55.2 dB |

At ff_1v62_85c the upper pfet cascode (xpcp) is 181 mV into triode, by the model's vds minus vdsat.
The lower side also loses output resistance, although its nfet cascode (xncn) is still 49 mV out of
triode. Its output conductance rises from 15.7 to 73.8 uS, so at the down-going output the fold node
sets the gain as much as the pfet cascode does at the up-going one. Raising vbpc alone does not
recover the gain.

## Change

| Device | Before | Attempt | Reason |
|---|---|---|---|
| xsrcp, xsrcn | 40/1 um | 20/1 um | about half the cascode-branch current (33 uA at tt) |
| xcmp, xcmn (OTA1) | 42.5 um | 36.7 um | sinks follow the lower branch current |
| xcmp, xcmn (OTA2) | 38 um | 32.2 um | same |
| xpcp, xpcn | 30/0.5 um | 60/0.5 um | lower vdsat of the pfet cascode |
| xncp, xncn | 20/0.5 um | 40/0.5 um | lower vdsat of the nfet cascode |
| xdbpc | 2.5/0.5 um | 5/0.5 um | vbpc diode kept at the cascode density |
| xrbpc | 48 um | 30 um | vbpc raised to re-centre the pfet cascode at ff_1v62_85c |
| xdbnc | 0.6/0.7 um | 0.8/0.7 um | vbnc lowered to give the nfet cascode the room it lost |

Note that the top sources mirror vbp, so a narrower top source carries less current at the same
overdrive and its own vdsat does not fall. Only the cascodes gain room from the lower current.

## Runs

Each sizing ran in the copy of the project (run folders under `build/sim/sweep/`). Smaller steps
were tried first at ff_1v62_85c: half the top-source width alone gave 42.7 dB (`h48`), with the
vbpc resistor at 36 um 42.8 dB (`h36`), and with 60 um pfet cascodes 43.0 dB (`a3`). The full
sizing then ran as follows:

| Run | Bench, corner | Figure |
|---|---|---|
| e1_swing_ff_1v62_85c | swing, ff_1v62_85c | 48.8 dB (int1), 48.5 dB (int2) at 0.3 V a side |
| e1ss_ss_1v62_m40c | swing, ss_1v62_m40c | 57.1 dB, 56.6 dB at 0.3 V a side |
| e1ssp_ss_1v62_m40c | ota at rest, ss_1v62_m40c | gain 58.3 and 57.9 dB, phase margin 68.9 and 73.6 deg, common-mode error -11.1 and -9.9 mV |
| e1set_ss_1v62_m40c | settle, ss_1v62_m40c | 53.5 ns (int1), 53.3 ns (int2) |

All figures are on the extracted core.

## Result

Not met. The gain at 0.3 V a side rose from 42.0 to 48.8 dB at ff_1v62_85c, still under 50 dB. At
that swing the pfet cascode is 17 mV out of triode and its output conductance is still 96 uS, while
the down-going side is held by the sinks and the input pair at the fold node (84 and 93 uS). The
change also broke three rows that held before. Integrator 1 settles in 53.5 ns at ss_1v62_m40c
against at most 47.5 ns, because the half current in the top sources limits the slew of the
up-going output. The common-mode error of OTA1 is -11.1 mV at ss_1v62_m40c, and the top sources
keep only 8.6 mV of spare drain voltage there (27 mV before). The change was not carried into the
netlists, and the tone bench was not run.
