# Output common mode at the crossings, attempt 1: feedback reference from a 1/40 replica half of the OTA

Rows: `ota1_cm_error` and `ota2_cm_error` (ota.int1_cm_err_mv and ota.int2_cm_err_mv, within
+- 10 mV) at every corner of `benches/crossings.toml`. Before the change they read -13.8 mV at
ss_1v62_m40c_rclow and +10.4 mV at ff_1v98_85c_rchigh. Extracted core, bias and OTAs on their
schematics.

## Change

The common-mode feedback holds the sink gates at vbn plus the output common-mode error, so the error
is the gate shift that the sinks need to carry half the tail and the top-source current. With vbn
taken from the bias core's diode, that shift follows the ratio of the sinks to the pfet sources over
corners. In this attempt vbn is instead the gate voltage of a replica half of the OTA. The bias core
keeps its diode on an internal node (nref), which now drives xmir1, xnbp, xnbpc and the start-up
sense, and the vbn pin is driven by the replica below. The OTAs use vbn only as the feedback
reference, so their netlist and every port list stay as they are.

| Device | Size | Part of the OTA it copies |
|---|---|---|
| xrtail | pfet 5.06/2 um, gate vbp | half the OTA2 tail, 1/40 |
| xrpair | pfet lvt 7.5/0.35 um, gate vcmi | one side of the input pair at the input common mode, 1/40 |
| xrsrc | pfet 2/2 um, gate vbp | top source |
| xrpc | pfet lvt 1.5/0.5 um, gate vbpc | pfet cascode |
| xrnc | nfet 0.5/0.5 um, gate vbnc | nfet cascode, drain on vbn |
| xrsink | nfet 1.3/1 um, gate vbn | folding sink |

The nfet cascode closes the replica as a cascoded diode, so its sink sits at the fold-node voltage of
the OTA. It draws 6.1 uA at tt_1v80_27c. At the exact 1/40 widths (top source 1/1 um, cascode
0.75 um, sink 0.95 um) the narrow replica devices carried too much current, and the error was
-265 mV at tt_1v80_27c (`build/sim/cm1`). The top source and sink of the replica were then widened
and lengthened until the error was zero at tt_1v80_27c.

## Runs

The `ota` bench ran at the three sign-off corners and at every corner of `benches/crossings.toml` in
a copy of the project (`build/sim/cm2/ota_CORNER`), on the extracted core. The column before the
change comes from the same copy with the netlists as they stand (`build/sim/base0/ota_CORNER`). Note
that ff_1v98_m40c_rclow, where the ota bench had not been run before, is also outside the rows there.

| Corner | int1_cm_err_mv | int2_cm_err_mv | Before |
|---|---|---|---|
| tt_1v80_27c | -0.3 | 0.2 | 4.0, 4.3 |
| ss_1v62_m40c | **-79.2** | **-78.1** | -9.1, -7.9 |
| ff_1v98_85c | **20.7** | **20.8** | 9.3, 9.5 |
| ff_1v62_85c | **17.6** | **17.8** | 3.6, 3.8 |
| ss_1v62_m40c_rclow | **-71.4** | **-70.6** | -13.8, -13.0 |
| ff_1v98_85c_rchigh | **15.8** | **16.1** | 10.2, 10.4 |
| fs_1v62_m40c_rclow | **-68.3** | **-66.6** | -5.2, -3.6 |
| sf_1v62_85c_rchigh | **12.9** | **13.0** | 3.9, 4.0 |
| ff_1v98_m40c_rclow | 1.2 | 1.5 | **10.3**, **10.6** |

Over these corners the gain (51.9 to 60.1 dB), the differential phase margin (76.0 to 80.5 deg) and
the common-mode phase margin (91.3 to 97.5 deg) span the same ranges as before the change.

## Result

Not met, and much worse than before. A replica at 1/40 needs devices of 0.5 to 2 um width, whose
threshold and mobility move over temperature and process unlike those of the 20 to 42.5 um OTA
devices. Once trimmed at tt_1v80_27c, the replica's sink gate is about 80 mV too high when cold and
20 mV too low when hot. The change was not carried into the netlists, and neither the settle nor the
tone bench was run.

## Correction

The ota bench of this record summed its per-state readings whenever they were negative (compose read
'-2.79 -2.79 -2.79 -2.79' as one difference), so each negative figure above is the sum of four
readings, about four times the real error. The positive figures are right. The item was closed
afterwards by a 4 % wider sink with the bench read correctly (`doc/crossings.md`, ota and cm).
