* pocband top level

.subckt pocband vdd vss inp inn outp outn thp thn clk t0 t1 t2 t3 cmp_en cmp vcm

xbias vdd vss vbn vbp vbpc vbnc vcm vcms vcmi pocband_bias $ vcm for the loops, vcms for the plates
xclk vdd vss clk cmp_en p1 p1b p2 p2b p1e p2e pc pocband_clkgen $ p1 while clk is high

* capacitor arrays and switches of both integrators
xcore vdd vss inp inn outp outn lpp lpn g1p g1n g2p g2n vcms vcmi p1 p1b p2 p2b p1e p2e t0 t1 t2 t3
+ pocband_core $ plates on vcms and vcmi

* g1p carries the capacitor to outp, so it is the inverting input
xota1 vdd vss g1n g1p outp outn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b p1e p2e pocband_ota wtail=95 wsink=48.2 $ integrates in p2
xota2 vdd vss g2n g2p lpp lpn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b p1e p2e pocband_ota $ integrates in p1

xcomp vdd vss outp outn thp thn vcm p1 p2 pc cmp_en cmp pocband_comp $ strobed late in p1

.ends pocband
