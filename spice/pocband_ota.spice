.subckt pocband_ota vdd vss inp inn outp outn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b p1e p2e wtail=81 wsink=43.7

* tail, five instances within the 100 um bin of the kit's binned models
xtaila tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wtail} l=2 nf=4 ad={0.145*wtail} as={0.2175*wtail} pd={wtail+1.16} ps={1.5*wtail+1.74} $ 305 uA at tt for wtail = 81; l = 2 keeps the ratio to the bias diode over corners
xtailb tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wtail} l=2 nf=4 ad={0.145*wtail} as={0.2175*wtail} pd={wtail+1.16} ps={1.5*wtail+1.74}
xtailc tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wtail} l=2 nf=4 ad={0.145*wtail} as={0.2175*wtail} pd={wtail+1.16} ps={1.5*wtail+1.74}
xtaild tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wtail} l=2 nf=4 ad={0.145*wtail} as={0.2175*wtail} pd={wtail+1.16} ps={1.5*wtail+1.74}
xtaile tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w={wtail} l=2 nf=4 ad={0.145*wtail} as={0.2175*wtail} pd={wtail+1.16} ps={1.5*wtail+1.74}

* input pair, 300 um a side in four instances
xinpa fn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.24 $ gm for 50 ns settling of integrator 1 at ss -40 c
xinpb fn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.24
xinpc fn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.24
xinpd fn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.24
xinna fp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.24
xinnb fp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.24
xinnc fp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.24
xinnd fp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=4 ad=10.88 as=16.31 pd=76.16 ps=114.24

* folding sinks, all on the cmfb node
* A part of the sinks fixed on vbn left the feedback too little range, so the output common mode
* moved by 50 mV over corners. The whole sink now sits on cmfb. The feedback holds the output
* common mode as far from vcm as cmfb sits from vbn, so the sink is sized to centre that offset
* over the corners, not at one of them. It is fifteen fingers near the 3 um width of the vbn diode,
* in the diode's model bin: one wide device ran 8 to 18 % denser, by an amount that follows the bias
* current at ss and moved the offset by 0.1 mV for each percent of current.
* mult gives the kit's mismatch draw the area of all fifteen fingers, which m alone leaves at one.
xcmp fp cmfb vss vss sky130_fd_pr__nfet_01v8 w={wsink/15} l=1 m=15 mult=15 ad={0.29*wsink/15} as={0.29*wsink/15} pd={2*wsink/15+0.58} ps={2*wsink/15+0.58} $ tail/2 + cascode current
xcmn fn cmfb vss vss sky130_fd_pr__nfet_01v8 w={wsink/15} l=1 m=15 mult=15 ad={0.29*wsink/15} as={0.29*wsink/15} pd={2*wsink/15+0.58} ps={2*wsink/15+0.58}

* cascodes and top current sources
xncp outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=100 l=0.75 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16 $ low vdsat and gds at 0.3 v of swing, fold pole traded for it
xncn outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=100 l=0.75 nf=2 ad=14.5 as=29 pd=100.58 ps=201.16
xpcp outp vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=2 ad=21.75 as=43.5 pd=150.58 ps=301.16 $ lvt and wide for swing at 1.62 v
xpcn outn vbpc pn vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.5 nf=2 ad=21.75 as=43.5 pd=150.58 ps=301.16
xsrcp pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 67 ua at tt
xsrcn pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* wire loads, met2 0.3 um wide at 0.12 ff/um (0.08 to substrate, 0.04 to one neighbour)
cwoutp outp vss 18f $ 150 um, through the block and on to the core
cwoutn outn vss 18f
cwinp inp vss 12f $ 100 um
cwinn inn vss 12f
cwfp fp vss 6f $ 50 um
cwfn fn vss 6f
cwtail tail vss 5f $ 40 um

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

* sink-side switches open on the early phases, before the output side, so the output-side
* channel charge never reaches the sampled charge. they sit near vbn, where a pfet half would
* stay off, so they are single nfets
xtbp1n sb p1e vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 120 kohm at fs 1.62 v -40 c, where vbn is 0.84 v; 0.42 um stopped the feedback there
xtbp2n sb p2e cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn1n sb2 p1e vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbn2n sb2 p2e cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy on cmfb, on while the p2e switches are off
* it takes up the channel charge that both p2e switches leave on cmfb, which would otherwise
* lift the output common mode through p1 by about 11 mV at ff. it must match the two switches
* in drawing, because the late-p1 common mode rests on that match
xdcm cmfb p2b cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ over the two half channels, since cmfb takes more than half at high gate drive

.ends pocband_ota
