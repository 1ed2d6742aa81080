* pocband core: capacitor arrays, phase switches and input trim of both integrators

.subckt pocband_core vdd vss inp inn bpp bpn lpp lpn g1p g1n g2p g2n vcm vcmi
+ p1 p1b p2 p2b p1e p2e t0 t1 t2 t3

* signal-side transmission gates
.param wn_cs=16 wp_cs=48 $ cs1 and cs3, 0.6 kohm at ss 1.62 v -40 c, for integrator 2 settling
.param wn_sm=4 wp_sm=12 $ cin, cs2 and trim, peak 2.5 kohm at ss 1.62 v -40 c

* virtual-ground switches, source near vcmi
.param wv_cs=6 $ 0.2 kohm at ss 1.62 v -40 c
.param wv_cin=2 $ 0.6 kohm, carries cin and the trim units
.param wv_cs2=1 $ 1.2 kohm, 98 ff only

* the bottom plate (c1) of every capacitor faces the driven side, the top plate (c0) the virtual ground

* integrating capacitors, 127 units of 157.5 fF
xc1p g1p bpp sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=127 m=127
xc1n g1n bpn sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=127 m=127
xc2p g2p lpp sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=127 m=127
xc2n g2n lpn sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=127 m=127

* cs1, samples bp in p2 and charges g2 in p1
xs1p s1rp s1lp sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=10 m=10
xs1ln2p bpp p2 s1lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_cs} l=0.15 ad={0.29*wn_cs} as={0.29*wn_cs} pd={2*(wn_cs+0.29)} ps={2*(wn_cs+0.29)}
xs1lp2p bpp p2b s1lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_cs} l=0.35 ad={0.29*wp_cs} as={0.29*wp_cs} pd={2*(wp_cs+0.29)} ps={2*(wp_cs+0.29)}
xs1ln1p vcm p1 s1lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_cs} l=0.15 ad={0.29*wn_cs} as={0.29*wn_cs} pd={2*(wn_cs+0.29)} ps={2*(wn_cs+0.29)}
xs1lp1p vcm p1b s1lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_cs} l=0.35 ad={0.29*wp_cs} as={0.29*wp_cs} pd={2*(wp_cs+0.29)} ps={2*(wp_cs+0.29)}
xs1r2p s1rp p2e vcmi vss sky130_fd_pr__nfet_01v8_lvt w={wv_cs} l=0.15 ad={0.29*wv_cs} as={0.29*wv_cs} pd={2*(wv_cs+0.29)} ps={2*(wv_cs+0.29)}
xs1r1p s1rp p1e g2p vss sky130_fd_pr__nfet_01v8_lvt w={wv_cs} l=0.15 ad={0.29*wv_cs} as={0.29*wv_cs} pd={2*(wv_cs+0.29)} ps={2*(wv_cs+0.29)}

xs1n s1rn s1ln sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=10 m=10
xs1ln2n bpn p2 s1ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_cs} l=0.15 ad={0.29*wn_cs} as={0.29*wn_cs} pd={2*(wn_cs+0.29)} ps={2*(wn_cs+0.29)}
xs1lp2n bpn p2b s1ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_cs} l=0.35 ad={0.29*wp_cs} as={0.29*wp_cs} pd={2*(wp_cs+0.29)} ps={2*(wp_cs+0.29)}
xs1ln1n vcm p1 s1ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_cs} l=0.15 ad={0.29*wn_cs} as={0.29*wn_cs} pd={2*(wn_cs+0.29)} ps={2*(wn_cs+0.29)}
xs1lp1n vcm p1b s1ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_cs} l=0.35 ad={0.29*wp_cs} as={0.29*wp_cs} pd={2*(wp_cs+0.29)} ps={2*(wp_cs+0.29)}
xs1r2n s1rn p2e vcmi vss sky130_fd_pr__nfet_01v8_lvt w={wv_cs} l=0.15 ad={0.29*wv_cs} as={0.29*wv_cs} pd={2*(wv_cs+0.29)} ps={2*(wv_cs+0.29)}
xs1r1n s1rn p1e g2n vss sky130_fd_pr__nfet_01v8_lvt w={wv_cs} l=0.15 ad={0.29*wv_cs} as={0.29*wv_cs} pd={2*(wv_cs+0.29)} ps={2*(wv_cs+0.29)}

* cs3, samples lp in p1 and charges the opposite g1 in p2
xs3p s3rp s3lp sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=10 m=10
xs3ln1p lpp p1 s3lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_cs} l=0.15 ad={0.29*wn_cs} as={0.29*wn_cs} pd={2*(wn_cs+0.29)} ps={2*(wn_cs+0.29)}
xs3lp1p lpp p1b s3lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_cs} l=0.35 ad={0.29*wp_cs} as={0.29*wp_cs} pd={2*(wp_cs+0.29)} ps={2*(wp_cs+0.29)}
xs3ln2p vcm p2 s3lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_cs} l=0.15 ad={0.29*wn_cs} as={0.29*wn_cs} pd={2*(wn_cs+0.29)} ps={2*(wn_cs+0.29)}
xs3lp2p vcm p2b s3lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_cs} l=0.35 ad={0.29*wp_cs} as={0.29*wp_cs} pd={2*(wp_cs+0.29)} ps={2*(wp_cs+0.29)}
xs3r1p s3rp p1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w={wv_cs} l=0.15 ad={0.29*wv_cs} as={0.29*wv_cs} pd={2*(wv_cs+0.29)} ps={2*(wv_cs+0.29)}
xs3r2p s3rp p2e g1n vss sky130_fd_pr__nfet_01v8_lvt w={wv_cs} l=0.15 ad={0.29*wv_cs} as={0.29*wv_cs} pd={2*(wv_cs+0.29)} ps={2*(wv_cs+0.29)}

xs3n s3rn s3ln sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=10 m=10
xs3ln1n lpn p1 s3ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_cs} l=0.15 ad={0.29*wn_cs} as={0.29*wn_cs} pd={2*(wn_cs+0.29)} ps={2*(wn_cs+0.29)}
xs3lp1n lpn p1b s3ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_cs} l=0.35 ad={0.29*wp_cs} as={0.29*wp_cs} pd={2*(wp_cs+0.29)} ps={2*(wp_cs+0.29)}
xs3ln2n vcm p2 s3ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_cs} l=0.15 ad={0.29*wn_cs} as={0.29*wn_cs} pd={2*(wn_cs+0.29)} ps={2*(wn_cs+0.29)}
xs3lp2n vcm p2b s3ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_cs} l=0.35 ad={0.29*wp_cs} as={0.29*wp_cs} pd={2*(wp_cs+0.29)} ps={2*(wp_cs+0.29)}
xs3r1n s3rn p1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w={wv_cs} l=0.15 ad={0.29*wv_cs} as={0.29*wv_cs} pd={2*(wv_cs+0.29)} ps={2*(wv_cs+0.29)}
xs3r2n s3rn p2e g1p vss sky130_fd_pr__nfet_01v8_lvt w={wv_cs} l=0.15 ad={0.29*wv_cs} as={0.29*wv_cs} pd={2*(wv_cs+0.29)} ps={2*(wv_cs+0.29)}

* cs2, reset in p1 and across c1 in p2
xs2p s2rp s2lp sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86
xs2ln2p bpp p2 s2lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xs2lp2p bpp p2b s2lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xs2ln1p vcm p1 s2lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xs2lp1p vcm p1b s2lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xs2r1p s2rp p1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w={wv_cs2} l=0.15 ad={0.29*wv_cs2} as={0.29*wv_cs2} pd={2*(wv_cs2+0.29)} ps={2*(wv_cs2+0.29)}
xs2r2p s2rp p2e g1p vss sky130_fd_pr__nfet_01v8_lvt w={wv_cs2} l=0.15 ad={0.29*wv_cs2} as={0.29*wv_cs2} pd={2*(wv_cs2+0.29)} ps={2*(wv_cs2+0.29)}

xs2n s2rn s2ln sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86
xs2ln2n bpn p2 s2ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xs2lp2n bpn p2b s2ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xs2ln1n vcm p1 s2ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xs2lp1n vcm p1b s2ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xs2r1n s2rn p1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w={wv_cs2} l=0.15 ad={0.29*wv_cs2} as={0.29*wv_cs2} pd={2*(wv_cs2+0.29)} ps={2*(wv_cs2+0.29)}
xs2r2n s2rn p2e g1n vss sky130_fd_pr__nfet_01v8_lvt w={wv_cs2} l=0.15 ad={0.29*wv_cs2} as={0.29*wv_cs2} pd={2*(wv_cs2+0.29)} ps={2*(wv_cs2+0.29)}

* fixed cin, samples the input in p1 and charges g1 in p2
xcinp cinrp cinlp sky130_fd_pr__cap_mim_m3_1 w=13.56 l=13.56
xcinln1p inp p1 cinlp vss sky130_fd_pr__nfet_01v8_lvt w={wn_cs} l=0.15 ad={0.29*wn_cs} as={0.29*wn_cs} pd={2*(wn_cs+0.29)} ps={2*(wn_cs+0.29)}
xcinlp1p inp p1b cinlp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_cs} l=0.35 ad={0.29*wp_cs} as={0.29*wp_cs} pd={2*(wp_cs+0.29)} ps={2*(wp_cs+0.29)}
xcinln2p vcm p2 cinlp vss sky130_fd_pr__nfet_01v8_lvt w={wn_cs} l=0.15 ad={0.29*wn_cs} as={0.29*wn_cs} pd={2*(wn_cs+0.29)} ps={2*(wn_cs+0.29)}
xcinlp2p vcm p2b cinlp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_cs} l=0.35 ad={0.29*wp_cs} as={0.29*wp_cs} pd={2*(wp_cs+0.29)} ps={2*(wp_cs+0.29)}
xcinr1p cinrp p1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w={wv_cin} l=0.15 ad={0.29*wv_cin} as={0.29*wv_cin} pd={2*(wv_cin+0.29)} ps={2*(wv_cin+0.29)}
xcinr2p cinrp p2e g1p vss sky130_fd_pr__nfet_01v8_lvt w={wv_cin} l=0.15 ad={0.29*wv_cin} as={0.29*wv_cin} pd={2*(wv_cin+0.29)} ps={2*(wv_cin+0.29)}

xcinn cinrn cinln sky130_fd_pr__cap_mim_m3_1 w=13.56 l=13.56
xcinln1n inn p1 cinln vss sky130_fd_pr__nfet_01v8_lvt w={wn_cs} l=0.15 ad={0.29*wn_cs} as={0.29*wn_cs} pd={2*(wn_cs+0.29)} ps={2*(wn_cs+0.29)}
xcinlp1n inn p1b cinln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_cs} l=0.35 ad={0.29*wp_cs} as={0.29*wp_cs} pd={2*(wp_cs+0.29)} ps={2*(wp_cs+0.29)}
xcinln2n vcm p2 cinln vss sky130_fd_pr__nfet_01v8_lvt w={wn_cs} l=0.15 ad={0.29*wn_cs} as={0.29*wn_cs} pd={2*(wn_cs+0.29)} ps={2*(wn_cs+0.29)}
xcinlp2n vcm p2b cinln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_cs} l=0.35 ad={0.29*wp_cs} as={0.29*wp_cs} pd={2*(wp_cs+0.29)} ps={2*(wp_cs+0.29)}
xcinr1n cinrn p1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w={wv_cin} l=0.15 ad={0.29*wv_cin} as={0.29*wv_cin} pd={2*(wv_cin+0.29)} ps={2*(wv_cin+0.29)}
xcinr2n cinrn p2e g1n vss sky130_fd_pr__nfet_01v8_lvt w={wv_cin} l=0.15 ad={0.29*wv_cin} as={0.29*wv_cin} pd={2*(wv_cin+0.29)} ps={2*(wv_cin+0.29)}

* trim inverters
xt0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim bits 1 to 3, units of 2.68 um (16.0 fF), right plates on the cin top plate
xb1p cinrp b1lp sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xb2p cinrp b2lp sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 mult=2 m=2
xb3p cinrp b3lp sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 mult=4 m=4
xb1n cinrn b1ln sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xb2n cinrn b2ln sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 mult=2 m=2
xb3n cinrn b3ln sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 mult=4 m=4

* trim bit 0, 8 fF as 17.25 fF on its own side less 9.25 fF from the other side
xb0p cinrp b0lp sky130_fd_pr__cap_mim_m3_1 w=2 l=3.86
xb0n cinrn b0ln sky130_fd_pr__cap_mim_m3_1 w=2 l=3.86
xb0xp cinrp b0ln sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb0xn cinrn b0lp sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* trim gates, an enabled bit follows the cin left plate and a disabled one sits on vcm
xb0enp cinlp t0 b0lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb0epp cinlp t0b b0lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xb0dnp vcm t0b b0lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb0dpp vcm t0 b0lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xb0enn cinln t0 b0ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb0epn cinln t0b b0ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xb0dnn vcm t0b b0ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb0dpn vcm t0 b0ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}

xb1enp cinlp t1 b1lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb1epp cinlp t1b b1lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xb1dnp vcm t1b b1lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb1dpp vcm t1 b1lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xb1enn cinln t1 b1ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb1epn cinln t1b b1ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xb1dnn vcm t1b b1ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb1dpn vcm t1 b1ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}

xb2enp cinlp t2 b2lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb2epp cinlp t2b b2lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xb2dnp vcm t2b b2lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb2dpp vcm t2 b2lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xb2enn cinln t2 b2ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb2epn cinln t2b b2ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xb2dnn vcm t2b b2ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb2dpn vcm t2 b2ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}

xb3enp cinlp t3 b3lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb3epp cinlp t3b b3lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xb3dnp vcm t3b b3lp vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb3dpp vcm t3 b3lp vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xb3enn cinln t3 b3ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb3epn cinln t3b b3ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}
xb3dnn vcm t3b b3ln vss sky130_fd_pr__nfet_01v8_lvt w={wn_sm} l=0.15 ad={0.29*wn_sm} as={0.29*wn_sm} pd={2*(wn_sm+0.29)} ps={2*(wn_sm+0.29)}
xb3dpn vcm t3 b3ln vdd sky130_fd_pr__pfet_01v8_lvt w={wp_sm} l=0.35 ad={0.29*wp_sm} as={0.29*wp_sm} pd={2*(wp_sm+0.29)} ps={2*(wp_sm+0.29)}

* integrator 2 hold-phase compensation
* in p2 only c2 and the input capacitance close the loop of OTA2, so its margin there is the lowest
* of the filter, and a small load on the lowpass outputs alone restores it
xclpp lpp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pf
xclpn lpn vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* integrator 1 hold-phase compensation
* in p1 only c1 and the input capacitance close the loop of OTA1, and with the comparator as its only
* other load the margin fell to 59 deg at ss 1.98 v -40 c with res and cap low. 0.4 pf on each
* bandpass output brings it to 65 deg there and costs integrator 1 about 2 ns of settling at ss.
* the margin also counts on the drawn array's own 0.5 pf from the bandpass nets to vss, so the
* schematic core alone reads about 49 deg there
xcbpp1 bpp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pf
xcbpp2 bpp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcbpn1 bpn vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcbpn2 bpn vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.ends pocband_core
