pocband ring after an input step
.include $ROOT/spice/pocband.spice
.include $ROOT/benches/pocband_cal_cosim.inc

* input step at 20 us, then 300 cycles to 57.5 us
.param tstep_in = 20u

* supply ramp from zero
vsup vdd 0 pwl(0 0 1u {vdd})

* 8 MHz clock, 1 ns edges, first rising edge at 10 ns
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
rclk clks clk 50

* input step from -100 mV to +100 mV differential, centred on vcm, 1 kohm a side
vsig sig 0 pwl(0 -0.1 {tstep_in} -0.1 {tstep_in + 1n} 0.1)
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
save clk outp outn inps inns xdut.lpp xdut.lpn xdut.vbn
tran 2.5n 57.5u
let clk = v(clk)
let bp = v(outp) - v(outn)
let in = v(inps) - v(inns)
let bpcm = (v(outp) + v(outn))/2
let lpcm = (v(xdut.lpp) + v(xdut.lpn))/2
let vbn = v(xdut.vbn)
set wr_singlescale
set wr_vecnames
wrdata ring.txt clk bp in bpcm lpcm vbn
.endc
.end
