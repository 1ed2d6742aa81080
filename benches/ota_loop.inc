* Each phase is held static, and every capacitive node gets its DC from a 1 GH bench inductor
* (the output difference to the virtual grounds around vdd/4, and the sc cmfb equilibrium to
* the cmfb node), which is open at the loop crossover. The differential loop is broken at the
* OTA gates (Tian, balanced injection). The common-mode loop closes inside the OTA, so it is
* taken as the return ratio of the cmfb sinks by Blackman's formula, T = Zdead/Zclosed - 1 at
* the cmfb node, with the sinks' gm cancelled by a bench source for Zdead.

vdd vdd 0 {vdd}
vddo1 vddo1 0 {vdd}
vddo2 vddo2 0 {vdd}
vddb vddb 0 {vdd}

* phases and trim, held through 100 ohm
vsel sel 0 1
bp1 p1s 0 v = v(vdd)*v(sel)
bp1b p1bs 0 v = v(vdd)*(1-v(sel))
bp2 p2s 0 v = v(vdd)*(1-v(sel))
bp2b p2bs 0 v = v(vdd)*v(sel)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100
rp1e p1s p1e 100
rp2e p2s p2e 100
rtrim vdd tcode 100

* bias, core and both OTAs as at the top level
xbias vddb 0 vbn vbp vbpc vbnc vcm vcms vcmi pocband_bias
xcore vdd 0 inp inn bpp bpn lpp lpn g1p g1n g2p g2n vcms vcmi p1 p1b p2 p2b p1e p2e
+ tcode tcode tcode tcode pocband_core
xota1 vddo1 0 a1p a1n bpp bpn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b p1e p2e pocband_ota wtail=95 wsink=48.2
xota2 vddo2 0 a2p a2n lpp lpn vcm vbn vbp vbpc vbnc p1 p1b p2 p2b p1e p2e pocband_ota

* input source and output loads
rinp inp vcm 1k
rinn inn vcm 1k
clbp bpp 0 0.5p
clbn bpn 0 0.5p

* the comparator on the bandpass outputs, enabled, its latch in reset and its plates on the phases.
* its coupled gates float in p1, so each gets its p2 bias from its preamplifier output through 1 GH
bthp thp 0 v = v(vcm) + 0.2
bthn thn 0 v = v(vcm) - 0.2
xcomp vdd 0 bpp bpn thp thn vcm p1 p2 0 vdd cmp pocband_comp
lginp xcomp.ginp xcomp.pa 1e9
lgrefn xcomp.grefn xcomp.pa 1e9
lgrefp xcomp.grefp xcomp.pb 1e9
lginn xcomp.ginn xcomp.pb 1e9

* the sense nodes of the feedback float between their switches, and at ff 1.62 V -40 C the operating
* point failed without a path to ground. 1 Tohm at every node moves no figure
.options rshunt=1e12

* outputs start at the common mode, or the first op can fall through to a transient op that ends
* on a false point
.nodeset v(bpp)={vdd/2} v(bpn)={vdd/2} v(lpp)={vdd/2} v(lpn)={vdd/2}

* loop probes, gate side a*, core side g*
vt1p a1p g1n dc 0 ac 0
vt1n a1n g1p dc 0 ac 0
it1p 0 a1p dc 0 ac 0
it1n 0 a1n dc 0 ac 0
vt2p a2p g2n dc 0 ac 0
vt2n a2n g2p dc 0 ac 0
it2p 0 a2p dc 0 ac 0
it2n 0 a2n dc 0 ac 0

* dc paths, holding the output difference at vsw
bsh1p sh1p 0 v = v(vdd)/4 + (v(bpp) - v(bpn) - vsw)/2
bsh1n sh1n 0 v = v(vdd)/4 - (v(bpp) - v(bpn) - vsw)/2
lsh1p sh1p g1p 1e9
lsh1n sh1n g1n 1e9
bsh2p sh2p 0 v = v(vdd)/4 + (v(lpp) - v(lpn) - vsw)/2
bsh2n sh2n 0 v = v(vdd)/4 - (v(lpp) - v(lpn) - vsw)/2
lsh2p sh2p g2p 1e9
lsh2n sh2n g2n 1e9
* the feedback drive is kept at or above ground: at ff in p2 a negative cmfb turned the off p1 switch
* of the cmfb sampler on and pulled vbn below ground, a false operating point of the bench alone
bcm1 cm1 0 v = max(0, v(vbn) + (v(bpp) + v(bpn))/2 - v(vcm))
lcm1 cm1 xota1.cmfb 1e9
bcm2 cm2 0 v = max(0, v(vbn) + (v(lpp) + v(lpn))/2 - v(vcm))
lcm2 cm2 xota2.cmfb 1e9

* cmfb probe: current injection and gm cancellation on the ac part of the cmfb node
icm1 0 xota1.cmfb dc 0 ac 0
icm2 0 xota2.cmfb dc 0 ac 0
ehp1 hp1 0 xota1.cmfb 0 1
chp1 hp1 hpo1 1
rhp1 hpo1 0 1
ehp2 hp2 0 xota2.cmfb 0 1
chp2 hp2 hpo2 1
rhp2 hpo2 0 1
vk1p k1p 0 0
vk1n k1n 0 0
vk2p k2p 0 0
vk2n k2n 0 0
bk1p 0 xota1.fp i = v(k1p)*v(hpo1)
bk1n 0 xota1.fn i = v(k1n)*v(hpo1)
bk2p 0 xota2.fp i = v(k2p)*v(hpo2)
bk2n 0 xota2.fn i = v(k2n)*v(hpo2)

.control
set num_threads=1
foreach load 1 2
  if $load = 1
    alter clbp = 0
    alter clbn = 0
  else
    alter clbp = 0.5p
    alter clbn = 0.5p
  end
foreach state 1 2
  if $state = 1
    alter vsel dc = 1
  else
    alter vsel dc = 0
  end
  op
  if $state = 1
    let pwr1 = -i(vddo1)*v(vdd)*1e3
    let pwr2 = -i(vddo2)*v(vdd)*1e3
    let pwrb = -i(vddb)*v(vdd)*1e3
    let gm1 = (@m.xota1.xinpa.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xota1.xinpb.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xota1.xinpc.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xota1.xinpd.msky130_fd_pr__pfet_01v8_lvt[gm])*1e3
    let tailsat = (abs(@m.xota1.xtaila.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota1.xtaila.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
    let pairsat = (abs(@m.xota1.xinpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota1.xinpa.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
    set pwr1 = $&pwr1
    set pwr2 = $&pwr2
    set pwrb = $&pwrb
    set gm1 = $&gm1
    set tailsat = $&tailsat
    set pairsat = $&pairsat
    let x_srcp = (abs(@m.xota1.xsrcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota1.xsrcp.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
    let x_srcn = (abs(@m.xota1.xsrcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota1.xsrcn.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
    let x_pcp = (abs(@m.xota1.xpcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota1.xpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
    let x_pcn = (abs(@m.xota1.xpcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota1.xpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
    let x_ncp = (@m.xota1.xncp.msky130_fd_pr__nfet_01v8[vds] - @m.xota1.xncp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    let x_ncn = (@m.xota1.xncn.msky130_fd_pr__nfet_01v8[vds] - @m.xota1.xncn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    let x_cmp = (@m.xota1.xcmp.msky130_fd_pr__nfet_01v8[vds] - @m.xota1.xcmp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    let x_cmn = (@m.xota1.xcmn.msky130_fd_pr__nfet_01v8[vds] - @m.xota1.xcmn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    let x_srcsat = abs(@m.xota1.xsrcp.msky130_fd_pr__pfet_01v8[vdsat])*1e3
    let x_srcid = abs(@m.xota1.xsrcp.msky130_fd_pr__pfet_01v8[id])*1e6
    let x_gpcp = @m.xota1.xpcp.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
    let x_gncn = @m.xota1.xncn.msky130_fd_pr__nfet_01v8[gds]*1e6
    let x_vbpc = (v(vdd) - v(vbpc))*1e3
    let x_vbnc = v(vbnc)*1e3
    let x_outp = (v(bpp) - v(vcm))*1e3
    let x_outn = (v(bpn) - v(vcm))*1e3
    set x_op = "srcp $&x_srcp srcn $&x_srcn pcp $&x_pcp pcn $&x_pcn ncp $&x_ncp ncn $&x_ncn cmp $&x_cmp cmn $&x_cmn srcsat $&x_srcsat srcid $&x_srcid gpcp $&x_gpcp gncn $&x_gncn vddmvbpc $&x_vbpc vbnc $&x_vbnc outp $&x_outp outn $&x_outn"
  end
  let cme = ((v(bpp) + v(bpn))/2 - v(vcm))*1e3
  set ce1_$load$state = $&cme
  let cme = ((v(lpp) + v(lpn))/2 - v(vcm))*1e3
  set ce2_$load$state = $&cme
  let gcp1 = @m.xota1.xcmp.msky130_fd_pr__nfet_01v8[gm]
  let gcn1 = @m.xota1.xcmn.msky130_fd_pr__nfet_01v8[gm]
  let gcp2 = @m.xota2.xcmp.msky130_fd_pr__nfet_01v8[gm]
  let gcn2 = @m.xota2.xcmn.msky130_fd_pr__nfet_01v8[gm]
  set gcp1 = $&gcp1
  set gcn1 = $&gcn1
  set gcp2 = $&gcp2
  set gcn2 = $&gcn2

  * differential, voltage then current injection
  alter vt1p ac = 1
  alter vt1n ac = -1
  alter vt2p ac = 1
  alter vt2n ac = -1
  ac dec 20 10 10g
  let vx1 = (v(a1p) - v(a1n))/2
  let ix1 = (vt1p#branch - vt1n#branch)/2
  let vx2 = (v(a2p) - v(a2n))/2
  let ix2 = (vt2p#branch - vt2n#branch)/2
  let av1 = db(mag((v(bpp) - v(bpn))/(v(a1p) - v(a1n))))
  let av2 = db(mag((v(lpp) - v(lpn))/(v(a2p) - v(a2n))))
  let av1z = av1[0]
  let av2z = av2[0]
  set av1_$load$state = $&av1z
  set av2_$load$state = $&av2z
  set pv = $curplot
  alter vt1p ac = 0
  alter vt1n ac = 0
  alter vt2p ac = 0
  alter vt2n ac = 0
  alter it1p ac = 1
  alter it1n ac = -1
  alter it2p ac = 1
  alter it2n ac = -1
  ac dec 20 10 10g
  let vy1 = (v(a1p) - v(a1n))/2
  let iy1 = (vt1p#branch - vt1n#branch)/2
  let vy2 = (v(a2p) - v(a2n))/2
  let iy2 = (vt2p#branch - vt2n#branch)/2
  let t1 = -1/(1 - 1/(2*({$pv}.ix1*vy1 - {$pv}.vx1*iy1) + {$pv}.vx1 + iy1))
  let t2 = -1/(1 - 1/(2*({$pv}.ix2*vy2 - {$pv}.vx2*iy2) + {$pv}.vx2 + iy2))
  let x_t1db = db(t1)
  let x_t2db = db(t2)
  let x_t1ph = 180/pi*cph(t1)
  let x_t2ph = 180/pi*cph(t2)
  meas ac x_f1 when x_t1db=0 fall=1
  meas ac x_f2 when x_t2db=0 fall=1
  meas ac x_ph1 find x_t1ph at=x_f1
  meas ac x_ph2 find x_t2ph at=x_f2
  * margins wrapped into (-180, 180]
  let pm = x_ph1 + 180
  let pm = pm - 360*ceil((pm - 180)/360)
  set pm1_$load$state = $&pm
  let pm = x_ph2 + 180
  let pm = pm - 360*ceil((pm - 180)/360)
  set pm2_$load$state = $&pm
  set f1_$load$state = $&x_f1
  set f2_$load$state = $&x_f2
  alter it1p ac = 0
  alter it1n ac = 0
  alter it2p ac = 0
  alter it2n ac = 0

  * common mode, closed then with the cmfb gm cancelled
  alter icm1 ac = 1
  alter icm2 ac = 1
  ac dec 20 1k 10g
  set pc = $curplot
  alter vk1p dc = $gcp1
  alter vk1n dc = $gcn1
  alter vk2p dc = $gcp2
  alter vk2n dc = $gcn2
  ac dec 20 1k 10g
  let c1 = v(xota1.cmfb)/{$pc}.v(xota1.cmfb) - 1
  let c2 = v(xota2.cmfb)/{$pc}.v(xota2.cmfb) - 1
  let x_c1db = db(c1)
  let x_c2db = db(c2)
  let x_c1ph = 180/pi*cph(c1)
  let x_c2ph = 180/pi*cph(c2)
  meas ac x_fc1 when x_c1db=0 fall=1
  meas ac x_fc2 when x_c2db=0 fall=1
  meas ac x_phc1 find x_c1ph at=x_fc1
  meas ac x_phc2 find x_c2ph at=x_fc2
  let pm = x_phc1 + 180
  let pm = pm - 360*ceil((pm - 180)/360)
  set cm1_$load$state = $&pm
  let pm = x_phc2 + 180
  let pm = pm - 360*ceil((pm - 180)/360)
  set cm2_$load$state = $&pm
  set fc1_$load$state = $&x_fc1
  set fc2_$load$state = $&x_fc2
  alter icm1 ac = 0
  alter icm2 ac = 0
  alter vk1p dc = 0
  alter vk1n dc = 0
  alter vk2p dc = 0
  alter vk2n dc = 0
end
end

* one line a load and phase for ota_read.py, load 1 unloaded and load 2 at 0.5 pF, state 1 in p1
echo "load state int1_pm int2_pm int1_cm_pm int2_cm_pm int1_gain int2_gain int1_cm_err int2_cm_err int1_ugf int2_ugf int1_cm_ugf int2_cm_ugf" > loops.txt
echo "1 1 $pm1_11 $pm2_11 $cm1_11 $cm2_11 $av1_11 $av2_11 $ce1_11 $ce2_11 $f1_11 $f2_11 $fc1_11 $fc2_11" >> loops.txt
echo "1 2 $pm1_12 $pm2_12 $cm1_12 $cm2_12 $av1_12 $av2_12 $ce1_12 $ce2_12 $f1_12 $f2_12 $fc1_12 $fc2_12" >> loops.txt
echo "2 1 $pm1_21 $pm2_21 $cm1_21 $cm2_21 $av1_21 $av2_21 $ce1_21 $ce2_21 $f1_21 $f2_21 $fc1_21 $fc2_21" >> loops.txt
echo "2 2 $pm1_22 $pm2_22 $cm1_22 $cm2_22 $av1_22 $av2_22 $ce1_22 $ce2_22 $f1_22 $f2_22 $fc1_22 $fc2_22" >> loops.txt
echo "ota1_power_mw = $pwr1"
echo "ota2_power_mw = $pwr2"
echo "bias_power_mw = $pwrb"
echo "ota1_gm_ms = $gm1"
echo "x_op $x_op"
echo "ota1_tail_margin_mv = $tailsat"
echo "ota1_pair_margin_mv = $pairsat"
.endc
