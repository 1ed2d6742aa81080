pocband clock generator timing with the core, ota and comparator gate loads

* switch gates of one ota's common-mode feedback, as in pocband_ota
.subckt ota_phase_load vdd vss p1 p1b p2 p2b p1e p2e node
xn1a node p1 node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1b node p1 node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2a node p2 node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2b node p2 node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1a node p1b node vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b node p1b node vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2a node p2b node vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b node p2b node vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdcm node p2b node vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xe1a node p1e node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1b node p1e node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2a node p2e node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2b node p2e node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota_phase_load

* comparator gates on p1, p2 and pc, as in pocband_comp
.subckt comp_phase_load vdd vss p1 p2 pc node
xp1n p1i p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1p p1i p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2n p2i p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2p p2i p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1a node p1 node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1b node p1 node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1c node p1 node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1d node p1 node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a node p2 node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b node p2 node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2c node p2 node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2d node p2 node vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail vss pc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra vdd pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrb vdd pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrc vdd pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrd vdd pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comp_phase_load

* supply, bias and clock
vdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vvcmi vcmi 0 {vdd/4}
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
rclk clk_src clk 50
ven en_src 0 {vdd}
ren en_src cmp_en 1k

* signal nodes held, virtual grounds at vcmi as the ota loops hold them
vinp inp vcm 0
vinn inn vcm 0
vbpp bpp vcm 0
vbpn bpn vcm 0
vlpp lpp vcm 0
vlpn lpn vcm 0
vg1p g1p vcmi 0
vg1n g1n vcmi 0
vg2p g2p vcmi 0
vg2n g2n vcmi 0

* trim code 15
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}

xclk vdd 0 clk cmp_en p1 p1b p2 p2b p1e p2e pc pocband_clkgen
xcore vdd 0 inp inn bpp bpn lpp lpn g1p g1n g2p g2n vcm vcmi p1 p1b p2 p2b p1e p2e t0 t1 t2 t3
+ pocband_core
xota1 vdd 0 p1 p1b p2 p2b p1e p2e vcm ota_phase_load
xota2 vdd 0 p1 p1b p2 p2b p1e p2e vcm ota_phase_load
xcomp vdd 0 p1 p2 pc vcm comp_phase_load

.control
save v(vdd) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p2e) v(pc)
tran 10p 960n 0 50p

* edges of the seventh cycle, clk rising from 770 ns and falling from 832.5 ns
* Every edge time starts negative, because a failed meas keeps the value it had and the
* check below must catch it.
let half = 0.5*v(vdd)[0]
set edges = ( x_p1e_fall x_p1_fall x_p1b_rise x_p2_rise x_p2b_fall x_p2e_fall x_p2_fall x_p2b_rise x_p1_rise x_p1b_fall x_pc_rise x_p2_end )
foreach name $edges
  let $name = -1
end

meas tran x_p1e_fall when v(p1e)=half fall=1 td=832.5n
meas tran x_p1_fall when v(p1)=half fall=1 td=832.5n
meas tran x_p1b_rise when v(p1b)=half rise=1 td=832.5n
meas tran x_p2_rise when v(p2)=half rise=1 td=832.5n
meas tran x_p2b_fall when v(p2b)=half fall=1 td=832.5n
meas tran x_p2e_fall when v(p2e)=half fall=1 td=770n
meas tran x_p2_fall when v(p2)=half fall=1 td=770n
meas tran x_p2b_rise when v(p2b)=half rise=1 td=770n
meas tran x_p1_rise when v(p1)=half rise=1 td=770n
meas tran x_p1b_fall when v(p1b)=half fall=1 td=770n
meas tran x_pc_rise when v(pc)=half rise=1 td=770n
meas tran x_p2_end when v(p2)=half fall=1 td=895n

foreach name $edges
  let time = $name
  if time < 0
    echo "error: edge $name not found"
    quit 1
  end
end

* figures
let x_gap_p1_p2 = (x_p2_rise - x_p1_fall)*1e9
let x_gap_p2_p1 = (x_p1_rise - x_p2_fall)*1e9
let x_gap_p1b_p2b = (x_p2b_fall - x_p1b_rise)*1e9
let x_gap_p2b_p1b = (x_p1b_fall - x_p2b_rise)*1e9
let x_gap_p1_p2b = (x_p2b_fall - x_p1_fall)*1e9
let x_gap_p1b_p2 = (x_p2_rise - x_p1b_rise)*1e9
let x_gap_p2_p1b = (x_p1b_fall - x_p2_fall)*1e9
let x_gap_p2b_p1 = (x_p1_rise - x_p2b_rise)*1e9
let x_lead_p1 = (x_p1_fall - x_p1e_fall)*1e9
let x_lead_p1b = (x_p1b_rise - x_p1e_fall)*1e9
let x_lead_p2 = (x_p2_fall - x_p2e_fall)*1e9
let x_lead_p2b = (x_p2b_rise - x_p2e_fall)*1e9
let x_phase_p1 = (x_p1_fall - x_p1_rise)*1e9
let x_phase_p2 = (x_p2_end - x_p2_rise)*1e9
* both halves of a transmission gate count, so the gaps are also taken across the halves
let nonoverlap = min(min(x_gap_p1_p2, x_gap_p2_p1), min(x_gap_p1b_p2b, x_gap_p2b_p1b))
let nonoverlap = min(nonoverlap, min(min(x_gap_p1_p2b, x_gap_p1b_p2), min(x_gap_p2_p1b, x_gap_p2b_p1)))
let lead = min(min(x_lead_p1, x_lead_p1b), min(x_lead_p2, x_lead_p2b))
let lead_max = max(max(x_lead_p1, x_lead_p1b), max(x_lead_p2, x_lead_p2b))
let phase = min(x_phase_p1, x_phase_p2)
let strobe = (x_pc_rise - x_p1_rise)*1e9

echo "x_gap_p1_p2_ns = $&x_gap_p1_p2"
echo "x_gap_p2_p1_ns = $&x_gap_p2_p1"
echo "x_gap_p1b_p2b_ns = $&x_gap_p1b_p2b"
echo "x_gap_p2b_p1b_ns = $&x_gap_p2b_p1b"
echo "x_gap_p1_p2b_ns = $&x_gap_p1_p2b"
echo "x_gap_p1b_p2_ns = $&x_gap_p1b_p2"
echo "x_gap_p2_p1b_ns = $&x_gap_p2_p1b"
echo "x_gap_p2b_p1_ns = $&x_gap_p2b_p1"
echo "x_lead_p1_ns = $&x_lead_p1"
echo "x_lead_p1b_ns = $&x_lead_p1b"
echo "x_lead_p2_ns = $&x_lead_p2"
echo "x_lead_p2b_ns = $&x_lead_p2b"
echo "clk_nonoverlap_ns = $&nonoverlap"
echo "clk_early_lead_ns = $&lead"
echo "clk_early_lead_max_ns = $&lead_max"
echo "clk_phase_ns = $&phase"
echo "clk_strobe_rise_ns = $&strobe"
.endc
.end
