# Output common mode at the crossings, attempt 2: feedback reference from a 1/20 replica half of the OTA

Rows: `ota1_cm_error` and `ota2_cm_error` (within +- 10 mV) at every corner of
`benches/crossings.toml`. Extracted core, bias and OTAs on their schematics.

## Change

The structure is that of attempt 1. The bias core's diode moves to the internal node nref, and the
vbn pin, which the OTAs use only as the common-mode feedback reference, is the gate of a replica sink
under a replica nfet cascode, fed by a replica tail, input-pair side, top source and pfet cascode.
The replica is twice the size of attempt 1, so that fewer of its devices are narrow.

| Device | Size | Part of the OTA it copies |
|---|---|---|
| xrtail | pfet 10.12/2 um, gate vbp | half the OTA2 tail, 1/20 |
| xrpair | pfet lvt 15/0.35 um, gate vcmi | one side of the input pair, 1/20 |
| xrsrc | pfet 2/1.4 um, gate vbp | top source, lengthened to 1/20 of its current |
| xrpc | pfet lvt 1.5/0.5 um, gate vbpc | pfet cascode, 1/20 |
| xrnc | nfet 1/0.5 um, gate vbnc | nfet cascode, 1/20 |
| xrsink | nfet 2.3/1 um, gate vbn | folding sink, widened to centre tt_1v80_27c |

The replica draws 10.7 uA at tt_1v80_27c. The 2 um top source at 1 um length carried 4.5 uA instead
of 3.35 uA, and with it and a 1.9 um sink the error sat between -131 and -138 mV at tt_1v80_27c,
ss_1v62_m40c and ff_1v98_85c. The top source was lengthened and the sink widened to the sizes above.

## Runs

The `ota` bench ran at the three sign-off corners and at every corner of `benches/crossings.toml` in
a copy of the project (`build/sim/cm3/ota_CORNER`), on the extracted core. The column before the
change is `build/sim/base0/ota_CORNER` in the same copy.

| Corner | int1_cm_err_mv | int2_cm_err_mv | Before |
|---|---|---|---|
| tt_1v80_27c | 9.0 | 9.3 | 4.0, 4.3 |
| ss_1v62_m40c | -9.7 | -8.6 | -9.1, -7.9 |
| ff_1v98_85c | **20.9** | **21.1** | 9.3, 9.5 |
| ff_1v62_85c | **18.0** | **18.2** | 3.6, 3.8 |
| ss_1v62_m40c_rclow | -0.8 | 0.0 | **-13.8**, **-13.0** |
| ff_1v98_85c_rchigh | **16.3** | **16.6** | **10.2**, **10.4** |
| fs_1v62_m40c_rclow | 0.9 | 1.3 | -5.2, -3.6 |
| sf_1v62_85c_rchigh | **13.1** | **13.3** | 3.9, 4.0 |
| ff_1v98_m40c_rclow | **11.1** | **11.4** | **10.3**, **10.6** |

Gain, differential phase margin and common-mode phase margin span the same ranges as before the
change (51.9 to 60.1 dB, 76.0 to 80.5 deg, 91.0 to 97.5 deg). At tt_1v80_27c, ss_1v62_m40c and
ff_1v98_85c the replica's current stays within 2.6 % of the current in the OTA2 sinks, scaled by
20.

## Result

Not met. The error at ss_1v62_m40c_rclow is now -0.8 mV, but the hot corners rise to +13 to +21 mV,
and the whole spread (30.8 mV) is wider than before (24.2 mV). Since the replica currents match the
OTA within 2.6 % (under 4 mV of gate voltage), most of the residual lies between the 2.3 um replica
sink and the 38 and 42.5 um OTA sinks at the same current density, which move apart with temperature.
A replica sink of the OTA's own width would need about 20 times the current. The 10.7 uA would also
raise the power of the tone bench at tt_1v80_27c by about 19 uW, from 1.96 to about 1.98 mW, above
the 1.97 mW to which OTA and bias changes are held to keep margin under the 2.0 mW power row. The change was not carried into the netlists, and neither the settle nor the tone bench was
run.

## Correction

The ota bench of this record summed its per-state readings whenever they were negative (compose read
'-2.79 -2.79 -2.79 -2.79' as one difference), so each negative figure above is the sum of four
readings, about four times the real error. The positive figures are right. The item was closed
afterwards by a 4 % wider sink with the bench read correctly (`doc/crossings.md`, ota and cm).
