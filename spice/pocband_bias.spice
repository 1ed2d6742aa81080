.subckt pocband_bias vdd vss vbn vbp vbpc vbnc vcm vcms vcmi

* threshold reference. the current is the vgs of xref1 over xrref, so it rises with the threshold
* at slow and cold, where the ota settling needs it, and falls at fast and hot
xref1 ra rt vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 7.7 ua at tt, near its threshold
xref2 pg ra rt vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, lvt for headroom at 1.62 v
xrref rt vss vss sky130_fd_pr__res_high_po_0p35 l=69.5 $ 70 kohm, 16.1 ua into vbn at tt
xcra ra vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole of the loop, at least 79 deg of margin over the corners
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, saturated at 1.62 v -40 c
xpa ra pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the branch current
xmir2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ density of the ota sinks

* start-up, pulls pg low until vbn rises
xsup su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 ua
xsdn su vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xskick pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp
xnbp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=2 ad=6.21 as=6.21 pd=43.38 ps=43.38 $ 1/18 of the ota tail, same length

* vbpc at half the vbn current, one lvt diode far above the cascode density, which keeps the top
* sources and the cascodes out of triode at 0.3 v of swing over the corner sweep
xnbpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.85 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 0.63 to 0.70 v below vdd at ff 85 c, 0.96 to 1.01 v at ss -40 c, both at 1.62 v

* vbnc, a long narrow diode that tracks the sink saturation voltage over corners
xpbnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.7 ad=0.26 as=0.26 pd=2.38 ps=2.38 $ centred for 0.3 v of swing

* decoupling
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbpc vdd vbpc sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* switch common-mode divider of 16 equal units, so the taps can move in steps of vdd/16
xr1 vdd d1 vss sky130_fd_pr__res_high_po_0p35 l=6 $ 7.5 kohm at tt, 15 ua in the chain against the sampling charge
xr2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=6
xr3 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=6
xr4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=6
xr5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=6
xr6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=6
xr7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=6
xr8 d7 vcms vss sky130_fd_pr__res_high_po_0p35 l=6
xr9 vcms d9 vss sky130_fd_pr__res_high_po_0p35 l=6
xr10 d9 d10 vss sky130_fd_pr__res_high_po_0p35 l=6
xr11 d10 d11 vss sky130_fd_pr__res_high_po_0p35 l=6
xr12 d11 vcmi vss sky130_fd_pr__res_high_po_0p35 l=6
xr13 vcmi d13 vss sky130_fd_pr__res_high_po_0p35 l=6
xr14 d13 d14 vss sky130_fd_pr__res_high_po_0p35 l=6
xr15 d14 d15 vss sky130_fd_pr__res_high_po_0p35 l=6
xr16 d15 vss vss sky130_fd_pr__res_high_po_0p35 l=6
xcvcms vcms vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 $ 11 pf, about 260 ns with the divider
xcvcmi vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* common-mode reference for the feedback loops and the comparator
* the sampling capacitors dump several pF of common-mode charge into vcms every cycle, and a feedback
* reference on that node lets the output common modes drag their own target, so vcm has its own chain
xq1 vdd q1 vss sky130_fd_pr__res_high_po_0p35 l=90 $ 90 kohm, 5 ua in the chain
xq2 q1 vcm vss sky130_fd_pr__res_high_po_0p35 l=90
xq3 vcm q3 vss sky130_fd_pr__res_high_po_0p35 l=90
xq4 q3 vss vss sky130_fd_pr__res_high_po_0p35 l=90
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pf against the feedback sampling caps

.ends pocband_bias
