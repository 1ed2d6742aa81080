pocband switch on-resistance over the signal common mode

* Paths through a capacitor are read as the real part of the impedance at 10 MHz, less that of
* an instance with every switch open. The far plates of c1 and c2 get the same ac drive as the
* port, so they carry no current. The gate pair of cin is read at dc with p1 and p2 both on,
* where it meets at the left plate.

.param vcm_frac=0.5

vdd vdd 0 {vdd}
vcmi vcmi 0 {vdd/4}
vsw sw 0 {vdd/2}
vfrac frac 0 {vcm_frac}

* cin gate pair at dc, p1 and p2 on, code 0
vdin ind sw 1m
xdc vdd 0 ind sw sw sw sw sw vcmi vcmi vcmi vcmi sw vcmi vdd 0 vdd 0 0 0 0 0 0 0 pocband_core

* virtual-ground switch pair at dc, p1e and p2e on
vdg2 g2d vcmi 1m
xdv vdd 0 sw sw sw sw sw sw vcmi vcmi g2d vcmi sw vcmi 0 vdd 0 vdd vdd vdd 0 0 0 0 pocband_core

* cs1 path (p2), cs2 path (p2 with p1e) and their open reference, bp, g1 and g2 driven together
vabp1 bpa sw dc 0 ac 1
vag1a g1a vcmi dc 0 ac 1
vag2a g2a vcmi dc 0 ac 1
xa vdd 0 sw sw bpa sw sw sw g1a vcmi g2a vcmi sw vcmi 0 vdd vdd 0 0 vdd 0 vdd 0 0 pocband_core

vabp2 bpc sw dc 0 ac 1
vag1c g1c vcmi dc 0 ac 1
vag2c g2c vcmi dc 0 ac 1
xc vdd 0 sw sw bpc sw sw sw g1c vcmi g2c vcmi sw vcmi 0 vdd vdd 0 vdd 0 0 vdd 0 0 pocband_core

vabp0 bp0 sw dc 0 ac 1
vag10 g10 vcmi dc 0 ac 1
vag20 g20 vcmi dc 0 ac 1
xa0 vdd 0 sw sw bp0 sw sw sw g10 vcmi g20 vcmi sw vcmi 0 vdd 0 vdd 0 0 0 vdd 0 0 pocband_core

* cs3 path and its open reference, lp and g2 driven together
valp1 lpb sw dc 0 ac 1
vag2b g2b vcmi dc 0 ac 1
xb vdd 0 sw sw sw sw lpb sw vcmi vcmi g2b vcmi sw vcmi vdd 0 0 vdd vdd 0 0 vdd 0 0 pocband_core

valp0 lp0 sw dc 0 ac 1
vag2o g2o vcmi dc 0 ac 1
xb0 vdd 0 sw sw sw sw lp0 sw vcmi vcmi g2o vcmi sw vcmi 0 vdd 0 vdd 0 0 0 vdd 0 0 pocband_core

* trim gate with bit 3 held on vcm (code 7) against bit 3 enabled (code 15), p1e on
vavd vcmd sw dc 0 ac 1
xd vdd 0 sw sw sw sw sw sw vcmi vcmi vcmi vcmi vcmd vcmi 0 vdd 0 vdd vdd 0 vdd vdd vdd 0 pocband_core
vavd0 vcmd0 sw dc 0 ac 1
xd0 vdd 0 sw sw sw sw sw sw vcmi vcmi vcmi vcmi vcmd0 vcmi 0 vdd 0 vdd vdd 0 vdd vdd vdd vdd pocband_core

.control
save v(vdd) v(frac) vdin#branch vdg2#branch vabp1#branch vabp2#branch vabp0#branch
+ valp1#branch valp0#branch vavd#branch vavd0#branch

* sweep grid, every common mode from 0.35 to 0.65 of vdd with its +- 0.3 v window
op
set startplot = $curplot
setplot new
set keep = $curplot
let supply = {$startplot}.v(vdd)
let fraction = {$startplot}.v(frac)
let step = 0.01
let low = 0.35*supply - 0.3
let count = floor((0.3*supply + 0.6)/step + 1.5)
let width = floor(0.6/step + 0.5)
let level = vector(count)*step + low
let x_cs = vector(count)
let x_cin = vector(count)
let x_cs2 = vector(count)
let x_vg = vector(count)

let index = 0
while index < count
  let point = level[index]
  alter vsw dc = $&point
  op
  set opplot = $curplot
  ac lin 1 10meg 10meg
  set acplot = $curplot
  setplot $keep
  let x_vg[index] = 0.5e-3/abs({$opplot}.vdg2#branch)
  let x_ya = {$acplot}.vabp0#branch - {$acplot}.vabp1#branch
  let x_yb = {$acplot}.valp0#branch - {$acplot}.valp1#branch
  let x_yc = {$acplot}.vabp0#branch - {$acplot}.vabp2#branch
  let x_yd = {$acplot}.vavd0#branch - {$acplot}.vavd#branch
  let x_cs[index] = max(real(1/x_ya), real(1/x_yb))
  let x_cs2[index] = real(1/x_yc)
  let x_cin[index] = 0.5e-3/abs({$opplot}.vdin#branch) + real(2/x_yd)
  destroy $opplot $acplot
  let index = index + 1
end

* worst over each window against its budget
let x_score = x_cs/2e3
let index = 0
while index < count
  let x_score[index] = max(x_score[index], max(x_cin[index]/5e3, x_cs2[index]/5e3))
  let index = index + 1
end
let windows = count - width
let x_worst = vector(windows)
let first = 0
while first < windows
  let last = first + width
  let x_worst[first] = vecmax(x_score[first,last])
  let first = first + 1
end

* the worst is flat while the window holds the peak, so the best level is the middle of
* every window within 2 % of the lowest worst
let x_floor = 1.02*vecmin(x_worst)
let x_sum = 0
let x_hits = 0
let first = 0
while first < windows
  if x_worst[first] <= x_floor
    let x_sum = x_sum + level[first] + 0.3
    let x_hits = x_hits + 1
  end
  let first = first + 1
end
let x_bestv = x_sum/x_hits

* figures at the design common mode
let first = floor((fraction - 0.35)*supply/step + 0.5)
let last = first + width
let cs = vecmax(x_cs[first,last])/1e3
let cin = vecmax(x_cin[first,last])/1e3
let cs2 = vecmax(x_cs2[first,last])/1e3
let vg = vecmax(x_vg)/1e3
let frac = x_bestv/supply
echo "cs_ron_kohm = $&cs"
echo "cin_ron_kohm = $&cin"
echo "cs2_ron_kohm = $&cs2"
echo "vg_ron_kohm = $&vg"
echo "vcm_best_v = $&x_bestv"
echo "vcm_best_frac = $&frac"
.endc
.end
