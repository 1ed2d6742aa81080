pocband integrator settling to 0.1 % at code 15, one integrator a copy

* copy a: integrator 1 settles the charge that cs3 dumps from a bench-driven lp
* copy b: integrator 2 settles the charge that cs1 dumps from a bench-driven bp
* The clock runs at 1 MHz so that every phase ends fully settled. Each capacitive node gets its DC
* through a bench switch that opens at 2 ns (the output difference to the virtual grounds around
* vdd/4, and the sc cmfb equilibrium to the cmfb node), so the run starts from the settled state.
* The dc paths start each tested output at a differential level lev: 0, and +-0.45 V in the rows
* at the levels of normal use, where the next integrator's sampling capacitor adds its charge to the
* kick at each phase edge.

.param lev = 0

.options reltol=1e-5

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.2u 1n 1n 499n 1u)
rclk clks clk 50
rtrim vdd tcode 100
ven cmp_en 0 0

* lp toggles +-0.5 V differential in mid p1 and bp in mid p2, while each is sampled and not dumped.
* Both are centred on vdd/2 from the supply, not on the vcm pin: a drive taken from vcm lets the
* operating point settle with vcm below ground and the switch junctions forward biased.
vlps lps 0 pulse(-1 1 0.45u 1n 1n 999n 2u)
vbps bps 0 pulse(-1 1 0.95u 1n 1n 999n 2u)

* copy a
xbiasa vdd 0 vbna vbpa vbpca vbnca vcma vcmsa vcmia pocband_bias
xclka vdd 0 clk cmp_en p1a p1ba p2a p2ba p1ea p2ea pca pocband_clkgen
xcorea vdd 0 inpa inna bppa bpna lppa lpna g1pa g1na g2pa g2na vcmsa vcmia p1a p1ba p2a p2ba p1ea p2ea
+ tcode tcode tcode tcode pocband_core
xota1a vdd 0 g1na g1pa bppa bpna vcma vbna vbpa vbpca vbnca p1a p1ba p2a p2ba p1ea p2ea pocband_ota wtail=95 wsink=48.2
xota2a vdd 0 g2na g2pa dlpa dlna vcma vbna vbpa vbpca vbnca p1a p1ba p2a p2ba p1ea p2ea pocband_ota
rinpa inpa vcma 1k
rinna inna vcma 1k
clbpa bppa 0 0.5p
clbna bpna 0 0.5p
bthpa thpa 0 v = v(vcma) + 0.2
bthna thna 0 v = v(vcma) - 0.2
xcompa vdd 0 bppa bpna thpa thna vcma p1a p2a pca cmp_en cmpa pocband_comp
cdlpa dlpa 0 0.5p
cdlna dlna 0 0.5p
blppa lppsa 0 v = v(vdd)/2 + 0.25*v(lps)
blpna lpnsa 0 v = v(vdd)/2 - 0.25*v(lps)
rlppa lppsa lppa 100
rlpna lpnsa lpna 100

* copy b
xbiasb vdd 0 vbnb vbpb vbpcb vbncb vcmb vcmsb vcmib pocband_bias
xclkb vdd 0 clk cmp_en p1b p1bb p2b p2bb p1eb p2eb pcb pocband_clkgen
xcoreb vdd 0 inpb innb bppb bpnb lppb lpnb g1pb g1nb g2pb g2nb vcmsb vcmib p1b p1bb p2b p2bb p1eb p2eb
+ tcode tcode tcode tcode pocband_core
xota1b vdd 0 g1nb g1pb dbpb dbnb vcmb vbnb vbpb vbpcb vbncb p1b p1bb p2b p2bb p1eb p2eb pocband_ota wtail=95 wsink=48.2
xota2b vdd 0 g2nb g2pb lppb lpnb vcmb vbnb vbpb vbpcb vbncb p1b p1bb p2b p2bb p1eb p2eb pocband_ota
rinpb inpb vcmb 1k
rinnb innb vcmb 1k
cdbpb dbpb 0 0.6p
cdbnb dbnb 0 0.6p
bbppb bppsb 0 v = v(vdd)/2 + 0.25*v(bps)
bbpnb bpnsb 0 v = v(vdd)/2 - 0.25*v(bps)
rbppb bppsb bppb 100
rbpnb bpnsb bpnb 100

* the untested integrator's virtual grounds held at vcmi, as its own loop holds them: its feedback
* capacitor hangs on a bench-driven output, and left floating its virtual grounds follow that drive
* and land on the sampling capacitor that dumps into them
eg2pa g2hpa 0 vcmia 0 1
eg2na g2hna 0 vcmia 0 1
rg2pa g2hpa g2pa 100
rg2na g2hna g2na 100
eg1pb g1hpb 0 vcmib 0 1
eg1nb g1hnb 0 vcmib 0 1
rg1pb g1hpb g1pb 100
rg1nb g1hnb g1nb 100

* dc paths, open after 1 ns
vinit init 0 pwl(0 1 1n 1 2n 0)
.model dcpath sw vt=0.5 vh=0.1 ron=1 roff=1e15
bs1pa s1pa 0 v = v(vdd)/4 + (v(bppa) - v(bpna) - {lev})/2
bs1na s1na 0 v = v(vdd)/4 - (v(bppa) - v(bpna) - {lev})/2
ss1pa s1pa g1pa init 0 dcpath
ss1na s1na g1na init 0 dcpath
bc1a c1a 0 v = v(vbna) + (v(bppa) + v(bpna))/2 - v(vcma)
sc1a c1a xota1a.cmfb init 0 dcpath
bc2a c2a 0 v = v(vbna) + (v(dlpa) + v(dlna))/2 - v(vcma)
sc2a c2a xota2a.cmfb init 0 dcpath
bs2pb s2pb 0 v = v(vdd)/4 + (v(lppb) - v(lpnb) - {lev})/2
bs2nb s2nb 0 v = v(vdd)/4 - (v(lppb) - v(lpnb) - {lev})/2
ss2pb s2pb g2pb init 0 dcpath
ss2nb s2nb g2nb init 0 dcpath
bc1b c1b 0 v = v(vbnb) + (v(dbpb) + v(dbnb))/2 - v(vcmb)
sc1b c1b xota1b.cmfb init 0 dcpath
bc2b c2b 0 v = v(vbnb) + (v(lppb) + v(lpnb))/2 - v(vcmb)
sc2b c2b xota2b.cmfb init 0 dcpath

.control
set num_threads=1
save v(bppa) v(bpna) v(lppb) v(lpnb) v(p2ea) v(p1eb) v(vdd)
tran 0.1n 4.3u 0 0.1n
let half = vecmax(v(vdd))/2
let bd = v(bppa) - v(bpna)
let ld = v(lppb) - v(lpnb)
let worst1 = 0
let worst2 = 0

* integrator 1 integrates in p2, integrator 2 in p1; two steps of each sign
foreach n 2 3
  meas tran x_on1 when v(p2ea)=half rise=$n
  meas tran x_off1 when v(p2ea)=half fall=1 td=x_on1
  meas tran x_start1 find bd at=x_on1
  let x_end = x_off1 - 2n
  meas tran x_final1 find bd at=x_end
  let band = 1e-3*abs(x_final1 - x_start1)
  let outside = (abs(bd - x_final1) gt band)*(time gt x_on1)*(time lt x_end)
  let t = (vecmax(outside*time) - x_on1)*1e9
  compose both values ($&t) ($&worst1)
  let worst1 = vecmax(both)
  echo "x_int1_step $&x_on1 $&t"
end
foreach n 3 4
  meas tran x_on2 when v(p1eb)=half rise=$n
  meas tran x_off2 when v(p1eb)=half fall=1 td=x_on2
  meas tran x_start2 find ld at=x_on2
  let x_end = x_off2 - 2n
  meas tran x_final2 find ld at=x_end
  let band = 1e-3*abs(x_final2 - x_start2)
  let outside = (abs(ld - x_final2) gt band)*(time gt x_on2)*(time lt x_end)
  let t = (vecmax(outside*time) - x_on2)*1e9
  compose both values ($&t) ($&worst2)
  let worst2 = vecmax(both)
  echo "x_int2_step $&x_on2 $&t"
end
* a run that found no step prints no figure, so the row fails
if worst1 gt 0
  echo "int1_ns = $&worst1"
end
if worst2 gt 0
  echo "int2_ns = $&worst2"
end
.endc
.end
