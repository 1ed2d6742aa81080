pocband calibration at 100 kHz, 100 mV peak, threshold 400 mV
.include $ROOT/spice/pocband.spice
.include $ROOT/benches/pocband_cal_cosim.inc

* tone from the rising clock edge of cycle 96, cal_start raised at 15 us
* the search takes at most 5 x 2178 cycles (1361 us), and 80 us more are left at the final code
.param ttone = {10n + 96*125n}

* supply ramp from zero
vsup vdd 0 pwl(0 0 1u {vdd})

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

* time-step breakpoints every 0.5 ns from 27.5 to 31 ns after each rising clock edge, where the
* comparator strobe rises at 28.7 ns at tt: with 2.5 ns steps the latch resolved inside one step
* and the solver could land in either state
vbk1 bk1 0 pulse(0 1 37.5n 0.5n 0.5n 0.5n 125n)
rbk1 bk1 0 1k
vbk2 bk2 0 pulse(0 1 39.5n 0.5n 0.5n 0.5n 125n)
rbk2 bk2 0 1k

* output load
coutp outp 0 0.5p
coutn outn 0 0.5p

* reset released at 2 us, calibration started at 15 us
vrst rst_n 0 pwl(0 0 2u 0 2.001u {vdd})
vstart cal_start 0 pwl(0 0 15u 0 15.001u {vdd})
xcal vdd clk rst_n cal_start cmp t0 t1 t2 t3 cmp_en cal_done cal_low cal_high pocband_cal_cosim

xdut vdd 0 inp inn outp outn thp thn clk t0 t1 t2 t3 cmp_en cmp vcm pocband

.options interp chgtol=1e-13
.control
save clk outp outn inps inns t0 t1 t2 t3 cmp_en cmp cal_done cal_low cal_high
tran 2.5n 1456u
let clk = v(clk)
let bp = v(outp) - v(outn)
let in = v(inps) - v(inns)
let t0 = v(t0)
let t1 = v(t1)
let t2 = v(t2)
let t3 = v(t3)
let cmp_en = v(cmp_en)
let cmp = v(cmp)
let cal_done = v(cal_done)
let cal_low = v(cal_low)
let cal_high = v(cal_high)
set wr_singlescale
set wr_vecnames
wrdata calibrate.txt clk bp in t0 t1 t2 t3 cmp_en cmp cal_done cal_low cal_high
.endc
.end
