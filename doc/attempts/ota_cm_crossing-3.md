# Output common mode at the crossings, attempt 3: feedback reference from a replica in the OTA's model bins

Rows: `ota1_cm_error` and `ota2_cm_error` (within +- 10 mV) at every corner of
`benches/crossings.toml`. Extracted core, bias and OTAs on their schematics.

## Change

The structure is that of attempts 1 and 2. The bias core's diode moves to the internal node nref, and
the vbn pin, which the OTAs use only as the common-mode feedback reference, is the gate of a replica
sink under a replica nfet cascode. In attempt 2 the replica sink (2.3/1 um) and top source (2/1.4 um)
fall in other bins of the kit's binned models than the OTA devices (bin 31 against bin 4, for W
from 7 to 100 um and L from 1 to 2 um). Here the sink, top source, tail and input-pair copies are
at least 7 um wide and share the bins of the OTA devices. The replica is 1/5.4 of OTA2.

| Device | Size | Part of the OTA it copies |
|---|---|---|
| xrtail | pfet 37.3/2 um, gate vbp | half the OTA2 tail |
| xrpair | pfet lvt 55.3/0.35 um, gate vcmi | one side of the input pair |
| xrsrc | pfet 7.37/1 um, gate vbp | top source |
| xrpc | pfet lvt 5.53/0.5 um, gate vbpc | pfet cascode |
| xrnc | nfet 3.68/0.5 um, gate vbnc | nfet cascode, drain on vbn |
| xrsink | nfet 7.43/1 um, gate vbn | folding sink, 6 % over 1/5.4 to centre the error |

At exactly 1/5.4 (sink 7 um) the error ran from -18.1 to -5.5 mV over the nine corners
(`build/sim/cm4`), a spread of 12.6 mV against 24.2 mV before. With a 7.8 um sink it ran from
4.8 to 15.1 mV (`build/sim/cm5`), and 7.43 um centres it.

## Runs

All runs were made in a copy of the project on the extracted core, with the netlist as above
(`build/sim/cm7`). The column before the change is `build/sim/base0` in the same copy.

| Corner | int1_cm_err_mv | int2_cm_err_mv | Before |
|---|---|---|---|
| tt_1v80_27c | 3.8 | 4.0 | 4.0, 4.3 |
| ss_1v62_m40c | 1.1 | 1.4 | -9.1, -7.9 |
| ff_1v98_85c | 7.3 | 7.4 | 9.3, 9.5 |
| ff_1v62_85c | 6.4 | 6.6 | 3.6, 3.8 |
| ss_1v62_m40c_rclow | 1.8 | 2.0 | **-13.8**, **-13.0** |
| ff_1v98_85c_rchigh | 5.8 | 6.0 | **10.2**, **10.4** |
| fs_1v62_m40c_rclow | 1.3 | 1.8 | -5.2, -3.6 |
| sf_1v62_85c_rchigh | 5.3 | 5.5 | 3.9, 4.0 |
| ff_1v98_m40c_rclow | 3.8 | 4.2 | **10.3**, **10.6** |

| Check | Run | Figure |
|---|---|---|
| ota gain, nine corners | cm7/ota_CORNER | 51.8 to 60.1 dB |
| ota differential phase margin, both loads and phases | cm7/ota_CORNER | 76.0 to 80.5 deg |
| ota common-mode phase margin | cm7/ota_CORNER | 91.0 to 97.5 deg |
| settle, ss_1v62_m40c | cm7/settle_ss_1v62_m40c | 47.3 ns (int1), 46.6 ns (int2) |
| bias power in the ota bench, tt_1v80_27c | cm7/ota_tt_1v80_27c | 0.265 mW (0.192 mW before) |
| tone, tt_1v80_27c | cm7/tone_tt_1v80_27c | power 2.033 mW, gain 11.571 dB (1.961 mW before, in the project's `build/sim/tone_624`) |

## Result

Not met as a whole. Both error rows hold at every corner, from 1.1 to 7.4 mV, and the gain, phase
margin and settling rows hold as before. The replica draws 40 uA at tt_1v80_27c, and the whole circuit
then draws 2.033 mW, over the 2.0 mW power row and over the 1.97 mW to which OTA and bias changes are
held. Since the bins end at 7 um width and 2 um length, a replica in the same bins can shrink to about
half this current only by lengthening its sink and top source towards 2 um. That costs their match in
length with the OTA and still leaves about 36 uW, so the power would have to come from elsewhere in
the bias. The change was not carried into the netlists, and the item stays open.

The tone bench of this run read its power from the 2.5 ns output grid, which aliased the clock
generator's edge spikes (`doc/attempts/clock_lead_skew-2.md`). The replica's 40 uA are steady, so
the power read without that error is about 1.95 mW plus 0.072 mW, still over the 2.0 mW row.

## Correction

The ota bench of this record summed its per-state readings whenever they were negative (compose read
'-2.79 -2.79 -2.79 -2.79' as one difference), so each negative figure above is the sum of four
readings, about four times the real error. The positive figures are right. The item was closed
afterwards by a 4 % wider sink with the bench read correctly (`doc/crossings.md`, ota and cm).
