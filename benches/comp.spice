comparator trip error at the calibration threshold

* the trip point is found by a binary search over short runs, because alterparam and
* reset keep the mismatch sample and one strobe a run is enough
.param dv = 0 cmshift = 0

vdd vdd 0 {vdd}
vss vss 0 0

* vcm as the bias divider holds it
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 500
cvcm vcm 0 2p

* signal and threshold as OTA outputs drive them
vsig sig_src 0 {(0.4 + dv)/2}
esp inp_src vcm sig_src 0 1
esn inn_src vcm sig_src 0 -1
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 1p
cinn inn 0 1p
vthp thp_src vcm {0.2 + cmshift}
vthn thn_src vcm {-0.2 + cmshift}
rthp thp_src thp 1k
rthn thn_src thn 1k
cthp thp 0 1p
cthn thn 0 1p

* each run starts in p2, so the operating point holds the reset gates, and strobes
* once in the second half of p1
vp2 p2_src 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vp1 p1_src 0 pwl(0 0 23n 0 24n {vdd} 81n {vdd} 82n 0)
vpc pc_src 0 pwl(0 0 52n 0 53n {vdd} 80n {vdd} 81n 0)
ven en_src 0 pwl(0 0 10n 0 11n {vdd})
rp1 p1_src p1 200
rp2 p2_src p2 200
rpc pc_src pc 200
ren en_src en 200

xdut vdd vss inp inn thp thn vcm p1 p2 pc en out pocband_comp
cout out 0 10f

.control
set num_threads=1
save out pc inp vcm esp#branch

* binary search of the trip point, first centred, then 10 mV above and below
let shifts = vector(3) * 0
let shifts[1] = 0.01
let shifts[2] = -0.01
let spans = vector(3) * 0 + 0.004
let spans[0] = 0.016
let steps = vector(3) * 0 + 8
let steps[0] = 10
let trips = vector(3) * 0
let centre = 0
let inside = 1
let k = 0
while k < 3
  let shift = shifts[k]
  alterparam cmshift = $&shift
  let low = centre - spans[k]
  let high = centre + spans[k]
  let step = 0
  while step < steps[k]
    let middle = (low + high) / 2
    alterparam dv = $&middle
    reset
    tran 0.1n 90n 0 25p
    meas tran x_decision find v(out) at=88n
    if x_decision > 0.5 * v(vdd)[0]
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trips[k] = (low + high) / 2
  if low - centre < 1e-9 - spans[k]
    let inside = 0
  end
  if high - centre > spans[k] - 1e-9
    let inside = 0
  end
  if k = 0
    let centre = trips[0]
  end
  let k = k + 1
end

* decision time 1 mV above the trip point
let overdrive = trips[0] + 0.001
alterparam cmshift = 0
alterparam dv = $&overdrive
reset
tran 0.1n 90n 0 25p
meas tran x_strobe when v(pc)=0.5*v(vdd)[0] rise=1
meas tran x_flip when v(out)=0.5*v(vdd)[0] rise=1

* input load from the charge that inp draws once its plate leaves vcm
meas tran x_charge integ i(esp) from=22n to=52n
meas tran x_inp find v(inp) at=52n
meas tran x_vcm find v(vcm) at=52n

let offset = 1000 * trips[0]
let offset_hi = 1000 * trips[1]
let offset_lo = 1000 * trips[2]
let decision = (x_flip - x_strobe) * 1e9
* a trip point at the end of its span is no measurement, so no figure is printed
if inside = 1
  echo "offset_mv = $&offset"
  echo "offset_cmhi_mv = $&offset_hi"
  echo "offset_cmlo_mv = $&offset_lo"
else
  echo "error: trip point outside the search span"
end
echo "decision_ns = $&decision"
let load = abs(x_charge / (x_inp - x_vcm)) * 1e15
echo "input_load_ff = $&load"
.endc
.end
