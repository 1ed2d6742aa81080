pocband input capacitor per trim code, from the charge of one transfer

* The virtual grounds are held at vcmi and every other core input sits at vcm, so in p2 only
* cin and its enabled trim units move charge into g1p and g1n. The differential input flips sign
* between two cycles and the two charges are subtracted, which removes the charge injected by
* the switches.

.param vdiff=0.2

vdd vdd 0 {vdd}
vref dref 0 {vdiff}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {vdd/4}

* phases, p1 first, 2 ns non-overlap, early phases fall 1.5 ns ahead
vp1 p1s 0 pulse(0 {vdd} 127n 1n 1n 58.5n 125n)
vp1b p1bs 0 pulse({vdd} 0 127n 1n 1n 58.5n 125n)
vp1e p1es 0 pulse(0 {vdd} 127n 1n 1n 57n 125n)
vp2 p2s 0 pulse(0 {vdd} 64.5n 1n 1n 58.5n 125n)
vp2b p2bs 0 pulse({vdd} 0 64.5n 1n 1n 58.5n 125n)
vp2e p2es 0 pulse(0 {vdd} 64.5n 1n 1n 57n 125n)
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1e p1es p1e 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp2e p2es p2e 50

* input, +vdiff sampled in the second p1 and -vdiff in the third
vinp inps vcm pwl(0 0 100n 0 101n {vdiff/2} 225n {vdiff/2} 226n {-vdiff/2})
vinn inns vcm pwl(0 0 100n 0 101n {-vdiff/2} 225n {-vdiff/2} 226n {vdiff/2})
rinp inps inp 100
rinn inns inn 100

* trim code
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k

* held virtual grounds
vg1p g1p vcmi 0
vg1n g1n vcmi 0
xcore vdd 0 inp inn vcm vcm vcm vcm g1p g1n vcmi vcmi vcm vcmi p1 p1b p2 p2b p1e p2e t0 t1 t2 t3
+ pocband_core

* charge into each held virtual ground, 1 mV a femtocoulomb
fqp 0 qp vg1p 1
fqn 0 qn vg1n 1
cqp qp 0 1p
cqn qn 0 1p
rqp qp 0 1e12
rqn qn 0 1e12

.control
set num_threads=1
save v(qp) v(qn) v(vdd) v(dref)
op
set startplot = $curplot
setplot new
set keep = $curplot
let supply = {$startplot}.v(vdd)
let x_vdiff = {$startplot}.v(dref)
let x_cin = vector(16)

let code = 0
while code < 16
  let x_bit0 = supply*(code - 2*floor(code/2))
  let x_bit1 = supply*(floor(code/2) - 2*floor(code/4))
  let x_bit2 = supply*(floor(code/4) - 2*floor(code/8))
  let x_bit3 = supply*floor(code/8)
  alter vt0 dc = $&x_bit0
  alter vt1 dc = $&x_bit1
  alter vt2 dc = $&x_bit2
  alter vt3 dc = $&x_bit3
  tran 0.1n 375n
  set tranplot = $curplot
  meas tran x_qp0 find v(qp) at=188n
  meas tran x_qp1 find v(qp) at=247n
  meas tran x_qp2 find v(qp) at=313n
  meas tran x_qp3 find v(qp) at=372n
  meas tran x_qn0 find v(qn) at=188n
  meas tran x_qn1 find v(qn) at=247n
  meas tran x_qn2 find v(qn) at=313n
  meas tran x_qn3 find v(qn) at=372n
  let x_dp = x_qp1 - x_qp0 - x_qp3 + x_qp2
  let x_dn = x_qn1 - x_qn0 - x_qn3 + x_qn2
  setplot $keep
  let x_cin[code] = 1e-12*({$tranplot}.x_dn - {$tranplot}.x_dp)/(2*x_vdiff)
  destroy $tranplot
  let code = code + 1
end

* steps over the whole range
let x_step = x_cin[1,15] - x_cin[0,14]
let cin0 = 1e15*x_cin[0]
let cin1 = 1e15*x_cin[1]
let cin2 = 1e15*x_cin[2]
let cin15 = 1e15*x_cin[15]
let stepmin = 1e15*vecmin(x_step)
let stepmax = 1e15*vecmax(x_step)
echo "cin_code0_ff = $&cin0"
echo "cin_code1_ff = $&cin1"
echo "cin_code2_ff = $&cin2"
echo "cin_code15_ff = $&cin15"
echo "trim_step_min_ff = $&stepmin"
echo "trim_step_max_ff = $&stepmax"
.endc
.end
