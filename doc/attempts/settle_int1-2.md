# Integrator 1 settling, attempt 2: more transconductance in the OTA

Row: settle_int1 (settle.int1_ns, at most 50 ns at ss_1v62_m40c), schematic.

## Change

The output of integrator 1 first jumps the wrong way by about 2.6 times the step, through C1, when
the sampling capacitors join its virtual ground, and then settles with a time constant of 6.2 ns, so
the loop itself had to be faster. In copies of the netlist, a narrower input pair (140 um) gave
55.4 ns, a wider one 52.5 ns (260 um) and 51.3 ns (360 um), and a wider pair with more tail current
50.1 ns (260 um, tail 185 um), 49.0 ns (300 um, 190 um) and 47.9 ns (300 um, 200 um).

pocband_ota now has a 300 um input pair and a 195 um tail (about 290 uA at typical). That took the
hold-phase margin of integrator 2 down to 60.3 degrees at ss_1v62_m40c, so pocband_core now loads each
lowpass output with 0.2 pF, which brought it back to 69.0 degrees.

## Run

`signoff sim signoff/pocband.toml settle --corner ss_1v62_m40c` and
`signoff sim signoff/pocband.toml ota --corner ss_1v62_m40c`

## Figure

int1_ns from 53.6 ns to 48.3 ns, met. int2_ns 43.2 ns. OTA power 0.74 mW each at typical.
