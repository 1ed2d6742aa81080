* pocband top level

.subckt pocband vdd vss inp inn outp outn thp thn clk t0 t1 t2 t3 cmp_en cmp vcm

xbias vdd vss vbn vbp vbpc vbnc vcm vcms vcmi pocband_bias
xclk vdd vss clk cmp_en p1 p1b p2 p2b p1e p2e pc pocband_clkgen

* capacitor arrays and switches of both integrators
xcore vdd vss inp inn outp outn lpp lpn g1p g1n g2p g2n vcms vcmi p1 p1b p2 p2b p1e p2e t0 t1 t2 t3
+ pocband_core

* g1p carries the capacitor to outp, so it is the inverting input
xota1 vdd vss g1n g1p outp outn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b pocband_ota
xota2 vdd vss g2n g2p lpp lpn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b pocband_ota

xcomp vdd vss outp outn thp thn vcm p1 p2 pc cmp_en cmp pocband_comp

.ends pocband
