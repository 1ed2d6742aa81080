pocband gain at 100 kHz, trim code 2
.include $ROOT/spice/pocband.spice
.include $ROOT/benches/pocband_cal_cosim.inc

* tone from the rising clock edge of cycle 96, the start of p1, and 624 cycles to 90.01 us
* the output is still ringing up at the end (time constant 51 us), so tone_read.py extrapolates
* the settled phasor from the decay of the whole tone periods after the first
.param ttone = {10n + 96*125n}

* supply ramp from zero
vsup vdd 0 pwl(0 0 1u {vdd})

.param tcharge = 77u
.include $ROOT/benches/supply_charge.inc

* 8 MHz clock, 1 ns edges
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
rclk clks clk 50

* 100 mV peak differential at 100 kHz, centred on vcm, 1 kohm a side
vsig sig 0 sin(0 0.1 100k {ttone} 0 0)
binp inps 0 v = v(vcm) + 0.5*v(sig)
binn inns 0 v = v(vcm) - 0.5*v(sig)
rinp inps inp 1k
rinn inns inn 1k

* threshold 400 mV differential on vcm
bthp thps 0 v = v(vcm) + 0.2
bthn thns 0 v = v(vcm) - 0.2
rthp thps thp 1k
rthn thns thn 1k

* output load
coutp outp 0 0.5p
coutn outn 0 0.5p

* logic held in reset for 2 us, then idle at its reset code
vrst rst_n 0 pwl(0 0 2u 0 2.001u {vdd})
vstart cal_start 0 0
xcal vdd clk rst_n cal_start cmp t0 t1 t2 t3 cmp_en cal_done cal_low cal_high pocband_cal_cosim

xdut vdd 0 inp inn outp outn thp thn clk t0 t1 t2 t3 cmp_en cmp vcm pocband

* a charge tolerance of 0.1 pC halves the run time, and moved f0 by 0.008 % and the ring amplitude
* by 0.01 % against the default in a comparison run
.options interp chgtol=1e-13
.control
save clk outp outn inps inns vdd qsup
tran 2.5n 90.01u
meas tran x_charge_start find v(qsup) at=77.51u
meas tran x_charge_end find v(qsup) at=90.01u
meas tran x_vdd avg v(vdd) from=77.51u to=90.01u
let x_supply = (x_charge_end - x_charge_start)*10n/12.5u
let power_mw = -x_supply*x_vdd*1e3
* a capacitor that never charged leaves no figure, so the power row fails
if power_mw > 0.1
  echo "power_mw = $&power_mw"
else
  echo "supply charge not read"
end
let clk = v(clk)
let bp = v(outp) - v(outn)
let in = v(inps) - v(inns)
set wr_singlescale
set wr_vecnames
wrdata tone.txt clk bp in
.endc
.end
