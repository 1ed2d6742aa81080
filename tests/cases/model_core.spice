* pocband_core with one instance of every capacitor, in the extracted and the schematic forms
.subckt pocband_core vdd vss inp inn bpp bpn lpp lpn g1p g1n g2p g2n vcm vcmi p1 p1b p2 p2b p1e p2e t0 t1 t2 t3
X0 g1p bpp sky130_fd_pr__cap_mim_m3_1 l=8.73 w=8.73
X1 g1p bpp sky130_fd_pr__cap_mim_m3_1 l=8.73 w=8.73
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.73 w=8.73
xc1n g1n bpn sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=127 m=127
xc2p g2p lpp sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=127 m=127
xc2n g2n lpn sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=127 m=127
xs1p s1rp s1lp sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=10 m=10
xs1n s1rn s1ln sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=10 m=10
xs3p s3rp s3lp sky130_fd_pr__cap_mim_m3_1 w=8.725 l=8.725 mult=10 m=10
xs3n s3rn s3ln sky130_fd_pr__cap_mim_m3_1
+ w=8.725 l=8.725 mult=10 m=10
xs2p s2rp s2lp sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86
xs2n s2rn s2ln sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86
xcinp cinrp cinlp sky130_fd_pr__cap_mim_m3_1 w=13.56 l=13.56
xcinn cinrn cinln sky130_fd_pr__cap_mim_m3_1 w=13.56 l=13.56
xb1p cinrp b1lp sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xb2p cinrp b2lp sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 mult=2 m=2
xb3p cinrp b3lp sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 mult=4 m=4
xb1n cinrn b1ln sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68
xb2n cinrn b2ln sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 mult=2 m=2
xb3n cinrn b3ln sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 mult=4 m=4
xb0p cinrp b0lp sky130_fd_pr__cap_mim_m3_1 w=2 l=3.86
xb0n cinrn b0ln sky130_fd_pr__cap_mim_m3_1 w=2 l=3.86
xb0xp cinrp b0ln sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb0xn cinrn b0lp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cw0 bpp g1p 1e-12
.ends pocband_core
