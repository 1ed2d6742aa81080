pocband output common modes in the clocked circuit at full swing
.include $ROOT/spice/pocband.spice

* trim code 15 and the comparator strobing, as in the code-15 window of a calibration, so the
* bandpass output has its largest swing and the comparator kicks back on it every cycle
* the tone starts at four times 100 mV on the rising clock edge of cycle 48. a resonator driven
* at f0 rings up as 1 - exp(-t/tau) with tau = 2Q/w0 (about 50 us), so after tau ln(4/3), 115
* cycles, the output has the amplitude that 100 mV settles to, and the tone drops to 100 mV there
.param ttone = {10n + 48*125n}
.param tfull = {ttone + 115*125n}

* supply ramp from zero
vsup vdd 0 pwl(0 0 1u {vdd})

* power over the last 64 cycles, the comparator strobing in every one
.param tcharge = 21.5u
.include $ROOT/benches/supply_charge.inc

* 8 MHz clock, 1 ns edges
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
rclk clks clk 50

* tone centred on vcm, 1 kohm a side
vsig sig 0 sin(0 0.1 100k {ttone} 0 0)
vamp amp 0 pwl(0 4 {tfull} 4 {tfull + 1n} 1)
binp inps 0 v = v(vcm) + 0.5*v(sig)*v(amp)
binn inns 0 v = v(vcm) - 0.5*v(sig)*v(amp)
rinp inps inp 1k
rinn inns inn 1k

* threshold 400 mV differential on vcm
bthp thps 0 v = v(vcm) + 0.2
bthn thns 0 v = v(vcm) - 0.2
rthp thps thp 1k
rthn thns thn 1k

* trim and comparator enable high, following the supply through 1 kohm
bhigh high 0 v = v(vdd)
rt0 high t0 1k
rt1 high t1 1k
rt2 high t2 1k
rt3 high t3 1k
ren high cmp_en 1k

* output load
coutp outp 0 0.5p
coutn outn 0 0.5p

xdut vdd 0 inp inn outp outn thp thn clk t0 t1 t2 t3 cmp_en cmp vcm pocband

* the feedback switches move about 1 fC a cycle, so the charge tolerance is 1 fC. at the 0.1 pC of
* the other whole-circuit decks the reading came out up to 7 mV low at the fast corners
.options interp chgtol=1e-15
.control
save clk outp outn xdut.lpp xdut.lpn vcm vdd qsup
tran 2.5n 30.01u
meas tran x_charge_start find v(qsup) at=22.01u
meas tran x_charge_end find v(qsup) at=30.01u
meas tran x_vdd avg v(vdd) from=22.01u to=30.01u
let x_supply = (x_charge_end - x_charge_start)*10n/8u
let power_mw = -x_supply*x_vdd*1e3
* a capacitor that never charged leaves no figure, so the power row fails
if power_mw > 0.1
  echo "power_mw = $&power_mw"
else
  echo "supply charge not read"
end
let clk = v(clk)
let bp = v(outp) - v(outn)
let bpcm = (v(outp) + v(outn))/2
let lpcm = (v(xdut.lpp) + v(xdut.lpn))/2
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata cm.txt clk bp bpcm lpcm vcm
.endc
.end
