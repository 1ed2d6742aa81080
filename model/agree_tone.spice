pocband tone at f0 for the agreement of model and transistors
.include $ROOT/spice/pocband.spice
.include $ROOT/benches/pocband_cal_cosim.inc

* tone from the rising clock edge of cycle 96, the start of p1, and 342 cycles to 54.76 us
.param ttone = {10n + 96*125n}

* supply ramp from zero
vsup vdd 0 pwl(0 0 1u {vdd})

* 8 MHz clock, 1 ns edges
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
rclk clks clk 50

* 100 kHz, 100 mV peak differential, centred on vcm, 1 kohm a side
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

.options interp chgtol=1e-13
.control
save clk outp outn inps inns
tran 2.5n 54.76u
let clk = v(clk)
let bp = v(outp) - v(outn)
let in = v(inps) - v(inns)
set wr_singlescale
set wr_vecnames
wrdata agree.txt clk bp in
.endc
.end
