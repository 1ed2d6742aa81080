pocband sampling to integrating capacitor ratios, from the charge of one transfer

* Cs3 and Cs1 are read from two transfers of opposite sign, which removes the charge injected by
* the switches. C1 and C2 are read from a step of their output while no switch moves, so wiring
* from an output to its own virtual ground counts as part of the integrating capacitor.

.param vstep=0.1

vdd vdd 0 {vdd}
vref dref 0 {vstep}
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

* lowpass outputs, stepped in p2 while cs3 sits on vcm
vlpp lpp vcm pwl(0 0 220n 0 221n {vstep} 470n {vstep} 471n {-vstep})
vlpn lpn vcm pwl(0 0 220n 0 221n {-vstep} 470n {-vstep} 471n {vstep})

* bandpass outputs, held at vcm until the cs3 transfers are read, then stepped in p1
vbpp bpp vcm pwl(0 0 650n 0 651n {vstep} 900n {vstep} 901n {-vstep})
vbpn bpn vcm pwl(0 0 650n 0 651n {-vstep} 900n {-vstep} 901n {vstep})

* held virtual grounds
vg1p g1p vcmi 0
vg1n g1n vcmi 0
vg2p g2p vcmi 0
vg2n g2n vcmi 0
xcore vdd 0 vcm vcm bpp bpn lpp lpn g1p g1n g2p g2n vcm vcmi p1 p1b p2 p2b p1e p2e 0 0 0 0
+ pocband_core

* charge out of each held virtual ground, 1 mV a femtocoulomb
fq1p 0 q1p vg1p 1
fq1n 0 q1n vg1n 1
fq2p 0 q2p vg2p 1
fq2n 0 q2n vg2n 1
cq1p q1p 0 1p
cq1n q1n 0 1p
cq2p q2p 0 1p
cq2n q2n 0 1p
rq1p q1p 0 1e12
rq1n q1n 0 1e12
rq2p q2p 0 1e12
rq2n q2n 0 1e12

.option reltol=1e-5

.control
set num_threads=1
save v(q1p) v(q1n) v(q2p) v(q2n) v(dref)
tran 0.05n 1065n

* cs3 transfers in the second and fourth p2 after the lowpass step
meas tran x_a1p0 find v(q1p) at=313n
meas tran x_a1p1 find v(q1p) at=372n
meas tran x_a2p0 find v(q1p) at=563n
meas tran x_a2p1 find v(q1p) at=622n
meas tran x_a1n0 find v(q1n) at=313n
meas tran x_a1n1 find v(q1n) at=372n
meas tran x_a2n0 find v(q1n) at=563n
meas tran x_a2n1 find v(q1n) at=622n

* cs1 transfers in the first and third p1 after each bandpass step
meas tran x_b1p0 find v(q2p) at=751n
meas tran x_b1p1 find v(q2p) at=809n
meas tran x_b2p0 find v(q2p) at=1001n
meas tran x_b2p1 find v(q2p) at=1059n
meas tran x_b1n0 find v(q2n) at=751n
meas tran x_b1n1 find v(q2n) at=809n
meas tran x_b2n0 find v(q2n) at=1001n
meas tran x_b2n1 find v(q2n) at=1059n

* integrating capacitors from the reversing output steps
meas tran x_c2p0 find v(q2p) at=455n
meas tran x_c2p1 find v(q2p) at=495n
meas tran x_c2n0 find v(q2n) at=455n
meas tran x_c2n1 find v(q2n) at=495n
meas tran x_c1p0 find v(q1p) at=890n
meas tran x_c1p1 find v(q1p) at=930n
meas tran x_c1n0 find v(q1n) at=890n
meas tran x_c1n1 find v(q1n) at=930n
meas tran x_vstep find v(dref) at=10n

* capacitance in pF, the bottom plate of each capacitor moving by the signed step
let x_v = x_vstep
let x_cs3p = ((x_a2n1 - x_a2n0) - (x_a1n1 - x_a1n0))/(2*x_v)
let x_cs3n = ((x_a1p1 - x_a1p0) - (x_a2p1 - x_a2p0))/(2*x_v)
let x_cs1p = ((x_b2p1 - x_b2p0) - (x_b1p1 - x_b1p0))/(2*x_v)
let x_cs1n = ((x_b1n1 - x_b1n0) - (x_b2n1 - x_b2n0))/(2*x_v)
let x_c2p = (x_c2p1 - x_c2p0)/(-2*x_v)
let x_c2n = (x_c2n1 - x_c2n0)/(2*x_v)
let x_c1p = (x_c1p1 - x_c1p0)/(-2*x_v)
let x_c1n = (x_c1n1 - x_c1n0)/(2*x_v)

let cs1p_err_pct = 100*(127*x_cs1p/(10*x_c2p) - 1)
let cs1n_err_pct = 100*(127*x_cs1n/(10*x_c2n) - 1)
let cs3p_err_pct = 100*(127*x_cs3p/(10*x_c1n) - 1)
let cs3n_err_pct = 100*(127*x_cs3n/(10*x_c1p) - 1)
let c1p_pf = x_c1p
let cs3p_pf = x_cs3p
echo "c1p_pf = $&c1p_pf"
echo "cs3p_pf = $&cs3p_pf"
echo "cs1p_err_pct = $&cs1p_err_pct"
echo "cs1n_err_pct = $&cs1n_err_pct"
echo "cs3p_err_pct = $&cs3p_err_pct"
echo "cs3n_err_pct = $&cs3n_err_pct"
.endc
.end
