pocband bias start-up with its loads under a slow and a fast supply ramp
.include $ROOT/spice/pocband.spice

* the whole circuit loads the bias, with the clock held low so that every switch rests in p2
* and the comparator is powered down
.param tramp = 1u

* the reference's current is read through a replica of xrref (same size as in the bias)
* across the same drop, because the devices of an extracted bias have no schematic names
edrop drop 0 xdut.xbias.rt 0 1
vsense drop sense 0
xreplica sense 0 0 sky130_fd_pr__res_high_po_0p35 l=69.5

* the dc value serves the operating point at full supply, the ramp the transients
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vclk clk 0 0
ven cmp_en 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

* input and threshold at the common mode, through their source resistance
rinp inp vcm 1k
rinn inn vcm 1k
rthp thp vcm 1k
rthn thn vcm 1k

xdut vdd 0 inp inn outp outn thp thn clk t0 t1 t2 t3 cmp_en cmp vcm pocband
coutp outp 0 0.5p
coutn outn 0 0.5p
ccmp cmp 0 10f

.control
set num_threads=1

* vectors are made before the first analysis, so that every later plot sees them
let ramps = vector(2)
let ramps[0] = 1e-6
let ramps[1] = 1e-3
let finishes = vector(2)
let finishes[0] = 30e-6
let finishes[1] = 1.2e-3
let steps = vector(2)
let steps[0] = 20e-9
let steps[1] = 2e-6
let starts = vector(2)
let finals = vector(2)
let ramped = vector(2)
let reference = 0
let ramp = 0
let finish = 0
let step = 0
let tail = 0
let k = 0

* bias current of the reference, first at the live operating point at full supply, the
* reference of both ramps
op
let reference = vsense#branch
if reference < 1e-6
  echo "error: the operating point at full supply has no bias current"
  quit 1
end

* a ramp counts as started at the last time that its current lies outside 5 % of the
* reference, so a bias that never starts reports the end of its run
while k < 2
  let ramp = ramps[k]
  let finish = finishes[k]
  let step = steps[k]
  alterparam tramp = $&ramp
  reset
  save vdd vsense#branch
  tran $&step $&finish 0 $&step
  let current = vsense#branch
  * gt, because a > in a let line redirects its output to a file
  let outside = abs(current - reference) gt 0.05 * reference
  let starts[k] = vecmax(time * outside)
  let tail = 0.9 * finish
  meas tran x_final avg current from=$&tail to=$&finish
  let finals[k] = x_final
  let ramped[k] = v(vdd)[0]
  let k = k + 1
end

* both runs must start from a dead supply
if vecmax(ramped) > 0.01
  echo "error: the supply ramp does not start at zero"
  quit 1
end

let start_fast = 1e6 * starts[0]
let start_slow = 1e6 * starts[1]
let ibias = 1e6 * finals[0]
let ibias_slow = 1e6 * finals[1]
let ibias_op = 1e6 * reference
echo "start_1us_us = $&start_fast"
echo "start_1ms_us = $&start_slow"
echo "ibias_ua = $&ibias"
echo "x_ibias_1ms_ua = $&ibias_slow"
echo "x_ibias_op_ua = $&ibias_op"
.endc
.end
