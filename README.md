# Pocband

Pocband is a self-calibrating, fully differential switched-capacitor bandpass biquad for SKY130. It
picks the 100 kHz pilot tone out of the monitor-photodiode path of an optical-link transceiver. From an
8 MHz clock it has a centre frequency of 100 kHz, a Q of 16 and a peak gain of 12.0 dB, and it trims its
own gain at start-up against a threshold. Supply is 1.62 to 1.98 V and temperature -40 to 85 C.

```
            +--------------------- Cs3 (lowpass feedback, crossed) ---------------+
            |                                                                     |
 inp/inn -->+-- Cin 376 fF + trim 8/16/32/64 fF --> [ OTA1, C1 20 pF ] --+--> Cs1 --> [ OTA2, C2 20 pF ] --> lp
                    ^ t0..t3                          Cs2 damping        |
                                                                         +--> outp/outn (bandpass)
                                                                         +--> comparator (thp/thn) --> cmp
 clk --> clock generator --> p1 p1b p2 p2b p1e p2e pc         bias --> vbn vbp vbpc vbnc vcm vcmi
 cmp --> calibration logic (successive approximation) --> t0..t3, cmp_en, cal_done, cal_low, cal_high
```

The filter is a state-variable biquad of two stray-insensitive integrators. Integrator 1 integrates
in p2 and holds in p1, integrator 2 integrates in p1 and holds in p2, and each output is sampled by the
other integrator while it settles, so the loop is a lossless discrete integrator pair with one clock of
delay. The sampling capacitors Cs1 and Cs3 are 10, and C1 and C2 127, of one 157.5 fF MIM unit. The
ratio is 0.25 % above the ideal so that f0 sits at 100 kHz at the typical OTA gain. Cs2 = 98.2 fF sets
Q, and Cin sets the peak gain at Cin/Cs2.

## Results

RESULTS_TABLE

## Set-up

The project needs the tools of this machine: `signoff` (the sign-off command), ngspice 45 with
d_cosim, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs the Python packages
(`requirements.txt`) and any missing system package.

| Command | What it does |
|---|---|
| `make tone` | builds the calibration logic and runs the whole circuit on transistors with a 100 kHz tone at the typical corner (about 40 minutes), printing gain_db and power_mw |
| `make test` | builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`, which CI prints. `make ring` runs the ring bench at
the typical corner, and `make plots` redraws the PNG plots in `doc/` from the last ring and tone runs.

## Blocks

One block a file in `spice/`, each a hand-written subcircuit. The top level `pocband` connects them and
is included by the benches. The calibration logic is SystemVerilog, simulated in the whole-circuit
benches through ngspice's d_cosim with Icarus.

BLOCK_TABLE

## Benches

BENCH_TABLE

## Calibration

At start-up the host applies the 100 kHz tone of 100 mV peak differential and a threshold of 400 mV peak
differential on thp/thn, centred on the vcm pin, and raises cal_start. One search runs per synchronised
rising edge of cal_start. For each trim bit from the MSB down the logic sets the bit, waits 2048 clock
cycles for the Q = 16 envelope to settle, then enables the comparator strobe for 128 cycles. Decisions
count from the third cycle after cmp_en rises, and any "above" clears the bit. A search that ends at
code 0 runs a fifth trial there, which sets cal_high when the output is still above the threshold.
cal_low marks code 15 with its trial still below the threshold (no tone, or a gain short by more than
the trim range). Trim code, cal_done and the flags hold until the next rising edge of cal_start or reset.
The code after reset is 2 (392 fF), the code nearest the nominal 393 fF. A search takes 8,715 cycles
(1.09 ms), or 10,893 with the fifth trial.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, hand-written |
| benches/ | ngspice decks, one a bench, and the d_cosim hook-up of the logic |
| rtl/ | calibration logic |
| tools/ | measurements that the benches' `meas` lines cannot make, and the plot generator |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | design review table, design notes, PNG plots |
| tests/ | unit tests of the measurements, with their cases |
