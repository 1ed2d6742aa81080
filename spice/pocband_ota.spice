.subckt pocband_ota vdd vss inp inn outp outn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b

* input pair and tail
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=195 l=1 ad=56.55 as=56.55 pd=390.58 ps=390.58 $ 290 ua at tt for integrator 1 settling at ss -40 c
xinp fn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=10 ad=43.5 as=52.2 pd=162.9 ps=195.5 $ gm for 50 ns settling of integrator 1 at ss -40 c
xinn fp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=10 ad=43.5 as=52.2 pd=162.9 ps=195.5

* folding sinks, half on vbn and half on the cmfb node
xsinkp fp vbn vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=1 ad=4.79 as=4.79 pd=33.58 ps=33.58 $ half of tail/2 + cascode current
xsinkn fn vbn vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=1 ad=4.79 as=4.79 pd=33.58 ps=33.58
xcmp fp cmfb vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=1 ad=4.79 as=4.79 pd=33.58 ps=33.58 $ equal to the fixed half, cmfb sits at vbn
xcmn fn cmfb vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=1 ad=4.79 as=4.79 pd=33.58 ps=33.58

* cascodes and top current sources
xncp outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short, keeps the fold pole near 600 mhz
xncn outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpcp outp vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt for swing at 1.62 v
xpcn outn vbpc pn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcp pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 60 ua at tt
xsrcn pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cmfb sense capacitors
xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86 $ 98 ff
xccn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86

* cmfb switched capacitors, charged to vcm - vbn in p1 and across cc in p2
xcsp sp sb sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 ff, a quarter of cc
xcsn sn sb2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xtsp1n sp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refreshes 27 ff, slow is fine
xtsp1p sp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsp2n sp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsp2p sp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsn1n sn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsn1p sn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsn2n sn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsn2p sn p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbp1n sb p1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbp1p sb p1b vbn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbp2n sb p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbp2p sb p2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn1n sb2 p1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn1p sb2 p1b vbn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn2n sb2 p2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn2p sb2 p2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pocband_ota
