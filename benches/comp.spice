comparator trip error at the calibration threshold

* the trip point is found by a binary search over short runs, because alterparam and
* reset keep the mismatch sample and one strobe a run is enough
.param dv = 0 cmshift = 0

* en sits at enlow until ten, and the strobe is off while pchigh is 0
.param enlow = {vdd} ten = 10n pchigh = {vdd}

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

* each run starts in p2, so the operating point holds the reset gates, and strobes in the
* second half of every p1
vp2 p2_src 0 pulse({vdd} 0 20n 1n 1n 63n 125n)
vp1 p1_src 0 pulse(0 {vdd} 23n 1n 1n 57n 125n)
vpc pc_src 0 pulse(0 {pchigh} 52n 1n 1n 27n 125n)
ven en_src 0 pwl(0 {enlow} {ten} {enlow} {ten + 1n} {vdd})
rp1 p1_src p1 200
rp2 p2_src p2 200
rpc pc_src pc 200
ren en_src en 200

xdut vdd vss inp inn thp thn vcm p1 p2 pc en out pocband_comp

* 1 in a mismatch sample, whose rows need only the centred and the wake-up trip points
vsample sample 0 {MC_MM_SWITCH}
rsample sample 0 1meg

* en is high from the start in most runs, so that the preamplifier is biased at the operating
* point, and the sr latch is cleared there instead
.ic v(xdut.q)=0
cout out 0 10f

.control
set num_threads=1
save out pc inp vcm esp#branch vdd#branch sample

* binary search of the trip point, first centred, then 10 mV above and below, then with en
* raised together with the first of three strobes and the third one read
let shifts = vector(4) * 0
let shifts[1] = 0.01
let shifts[2] = -0.01
let spans = vector(4) * 0 + 0.004
let spans[0] = 0.016
let steps = vector(4) * 0 + 8
let steps[0] = 10
let stops = vector(4) * 0 + 90e-9
let stops[3] = 340e-9
let trips = vector(4) * 0
let supply = 0
let idle = 0
let active = 0
let centre = 0
let inside = 1
let wake_inside = 1
let k = 0
let mismatch = 0
while k < 4
  if k = 1
    let mismatch = v(sample)[0]
    if mismatch > 0.5
      let k = 3
    end
  end
  let shift = shifts[k]
  alterparam cmshift = $&shift
  if k = 3
    alterparam enlow = 0
    alterparam ten = 51.5n
  end
  let stop = stops[k]
  let read = stop - 2e-9
  let low = centre - spans[k]
  let high = centre + spans[k]
  let step = 0
  while step < steps[k]
    let middle = (low + high) / 2
    alterparam dv = $&middle
    reset
    tran 0.1n $&stop 0 25p
    meas tran x_decision find v(out) at=$&read
    if x_decision > 0.5 * v(vdd)[0]
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trips[k] = (low + high) / 2
  let edge = 0
  if low - centre < 1e-9 - spans[k]
    let edge = 1
  end
  if high - centre > spans[k] - 1e-9
    let edge = 1
  end
  if k < 3
    let inside = inside * (1 - edge)
  else
    let wake_inside = 1 - edge
  end
  if k = 0
    let centre = trips[0]
  end
  let k = k + 1
end

* supply current over one whole cycle, en held low, then after wake-up
let supply = v(vdd)[0]
if mismatch < 0.5
let overdrive = trips[0] + 0.001
alterparam cmshift = 0
alterparam dv = $&overdrive
alterparam ten = 1
alterparam pchigh = 0
reset
tran 0.1n 340n 0 25p
meas tran x_idle avg i(vdd) from=150n to=275n
let idle = -1e6 * x_idle
alterparam ten = 51.5n
alterparam pchigh = $&supply
reset
tran 0.1n 340n 0 25p
meas tran x_active avg i(vdd) from=170n to=295n
let active = -1e6 * x_active

* decision time 1 mV above the trip point
alterparam enlow = $&supply
alterparam ten = 10n
reset
tran 0.1n 90n 0 25p
meas tran x_strobe when v(pc)=0.5*v(vdd)[0] rise=1
meas tran x_flip when v(out)=0.5*v(vdd)[0] rise=1

* input load from the charge that inp draws once its plate leaves vcm
meas tran x_charge integ i(esp) from=22n to=52n
meas tran x_inp find v(inp) at=52n
meas tran x_vcm find v(vcm) at=52n
end

* trips to 1 uV, below the search step, so that a zero prints as zero
let trips = floor(1e6 * trips + 0.5) / 1e6
let offset = 1000 * trips[0]
let offset_hi = 1000 * trips[1]
let offset_lo = 1000 * trips[2]
let offset_wake = 1000 * trips[3]
* a trip point at the end of its span is no measurement, so no figure is printed
if inside = 1
  echo "offset_mv = $&offset"
  if mismatch < 0.5
    echo "offset_cmhi_mv = $&offset_hi"
    echo "offset_cmlo_mv = $&offset_lo"
  end
else
  echo "error: trip point outside the search span"
end
if wake_inside = 1
  echo "offset_wake_mv = $&offset_wake"
else
  echo "error: trip point after wake-up outside the search span"
end
if mismatch < 0.5
  let decision = (x_flip - x_strobe) * 1e9
  let load = abs(x_charge / (x_inp - x_vcm)) * 1e15
  echo "idle_ua = $&idle"
  echo "active_ua = $&active"
  echo "decision_ns = $&decision"
  echo "input_load_ff = $&load"
end
.endc
.end
