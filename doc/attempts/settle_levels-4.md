# Settling at the levels of normal use, attempt 4: a threshold reference in the bias

Rows: settle_int1_levels and settle_int2_levels (at most 50 ns at ss_1v62_m40c with the tested
output at +-0.45 V differential).

## Change

The beta multiplier's current goes as 1/(mu R^2). At ss_1v62_m40c its mobility is high and its
resistor high, and the vbn current fell to 0.59 of its value at tt_1v80_27c. The
OTAs mirror vbn and vbp, so they ran at 0.59 of their typical current where the settling row binds,
and slewed (attempt 2).

The beta multiplier was replaced by a threshold reference. The gate-source voltage of xref1
(nfet_01v8_lvt, 10/2 um, near its threshold) stands across xrref (res_high_po_0p35, 69.5 um, 70
kOhm), the follower xref2 closes the loop, and a pfet_01v8_lvt mirror feeds twice the branch current
into the unchanged vbn diode. The current now rises with the threshold at slow and cold and falls at
fast and hot. A 20 x 20 um MIM capacitor on the follower's gate holds the loop's dominant pole. The
start-up, the vbp, vbpc and vbnc branches, the dividers and the decoupling are unchanged, and the
block is drawn and extracted as before.

| Corner | vbn current, beta multiplier | vbn current, threshold reference |
|---|---|---|
| tt_1v80_27c | 16.19 uA | 16.14 uA |
| ss_1v62_m40c | 9.59 uA (0.59) | 15.60 uA (0.97) |
| ff_1v98_85c | 25.27 uA (1.56) | 17.06 uA (1.06) |
| ss_1v62_m40c_rclow | 12.88 uA | 21.29 uA |
| fs_1v62_85c_rclow | 22.92 uA | 18.78 uA |

The currents come from the bias schematic alone at each corner, with nothing on its lines.

With the new profile the OTAs' output common mode at ss followed the bias current, about 0.1 mV for
each percent, and reached -10.66 mV at ss_1v62_m40c_rclow (clocked, crossings). Each sink was one
wide device, which the kit's binned models make 8 to 18 % denser than the 3 um vbn diode, by an
amount that follows the gate drive. Each sink is now 15 fingers of about 3 um in the diode's bin
(OTA1 48.2 um, OTA2 43.7 um in all).

## Run

`signoff run signoff/pocband.toml` on the working tree, with the extracted bias, core, clock
generator and comparator and the OTA's schematic; the settle rows at ss_1v62_m40c, and the other
rows of the configuration at their corners. The loop gain, the headroom and the start-up of the
reference were run on the block alone at every process corner, both supply ends and both temperature
ends (design review, eighth round). The ota and swing benches ran at the 40 corners of `make sweep`.

## Figure

| Case at ss_1v62_m40c | Integrator 1 | Integrator 2 |
|---|---|---|
| Output at 0 (rows settle_int1, settle_int2) | 35.6 ns (48.3 before) | 33.8 ns (45.3 before) |
| Output at +0.45 V differential | 41.3 ns (58.2 before) | 39.3 ns (54.5 before) |
| Output at -0.45 V differential | 41.9 ns (59.1 before) | 39.9 ns (55.5 before) |

Clean-clone CI run of the commit that carries the change (settle bench, extracted core, bias, clock
generator and comparator, OTA schematic). Met at both levels with 8 ns to spare, and the 45 ns
margin rows (stretch) are met as well. The other rows hold at their corners in the same run: power
while filtering 1.931 mW and while calibrating 1.959 mW at tt_1v80_27c (1.980 mW with the logic),
the lowest OTA phase margin 67.7 deg and DC gain 59.2 dB, the output common mode -5.17 to +7.75 mV
while clocked, the gain at 0.3 V a side 52.9 dB at ff_1v98_85c (50.2 dB before) and 59.2 dB at
ss_1v62_m40c, bias start 1.09 us after a 1 us ramp, f0 100.00 to 100.03 kHz and Q 15.42 to 15.44.
Over the corner sweep the gain at full swing rose from 44.3 to 48.8 dB at its worst corner
(fs_1v62_85c_rclow, still under 50 dB), the lowest phase margin is 65.6 deg (65.9 before), and the
static output common mode spans -7.33 to +4.30 mV (-9.76 to +6.27 before). Over the ten crossing
corners the clocked output common mode spans -8.55 to +8.61 mV (-7.19 to +9.51 before). Kept.
