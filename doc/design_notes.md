# Design notes

Failures met while building the first cut, each with its symptom, cause and fix.

## Clock generator

**Phases stuck at power-up.** p1 sat high and no phase toggled. One inverter too many in the main path
inverted p1 at the NOR output. The delay resistor is now driven straight from the NOR output.

**Strobe of the wrong polarity.** pc rose 0.2 ns after p1 and ended 18 ns early, because the delayed copy
of p1 was inverted. One inverter was removed.

**Strobe missing at ss_1v62_m40c.** The delay RC was about 80 ns, longer than p1. The delay is now one
13 x 13 um MIM with a 120 um high-resistance poly resistor.

**Timing spread over corners.** With plain gate delays the non-overlap and the early lead spread by a
factor of about 2.3 from ss to ff. Poly-resistor and MIM delay stages replaced them, and p1 is driven
from p1b so that the non-overlap is timed from the last main edge.

**Early lead of the pfet halves.** p1b rose about 0.2 ns before p1 fell, so the pfet half of each
left-plate gate opened sooner than the lead read from p1 said. Read from both halves, the lead was
0.87 ns at ff_1v98_85c, under the 1 ns window. p1 and p2 are now driven one light stage behind p1b
and p2b through a last stage sized to catch up, and the delay resistors were lengthened to match. The
first stage of each main path is lvt, because standard devices at ss, 1.62 V and -40 C were both
nearly off over a third of the supply and stretched the lead on the slow RC edge. The lead is now
1.08 to 1.73 ns over both halves and the three corners (clock bench).

**Early lead over the passive corners.** At ss transistors with res and cap low the earlier half led by
0.92 ns, and at ff 1.98 V 85 C with res and cap high the lead reached 1.92 ns. The lead capacitors
were MIM, so the resistor and the capacitor of each delay moved together with the passive corner and
the RC spread 2:1, the whole window. They are now nfet gates of 3.5 by 2 um, which follow the
transistors that the lead races. The lead spans 1.07 to 1.77 ns and the non-overlap 2.33 to 4.26 ns
over the three sign-off corners and the four crossings (clock bench, `doc/crossings.md`).

**Early lead at skewed corners.** With the nfet lead capacitors p1b still leads by only 0.94 ns at fs
transistors with res and cap low, and p2 by 1.86 ns at sf with res and cap high. The resistor corner,
the skew of the first stage's trip point and the 0.1 to 0.3 ns lag of p1 behind p1b each widen the
spread. Wider stages before p1 and p2 and 27 um lead resistors gave 1.058 to 1.908 ns over 22
corners, but the tone bench then read 2.015 mW at tt_1v80_27c, over the power row, with 40 uA
more in the clock generator, and the change was undone (`doc/attempts/clock_lead_skew-1.md`). The
40 uA were not real (see the power reading under Benches). The pull-ups of the p1b and p2b drivers are
now 12 um instead of 16 um, so p1b and p2b rise level with p1 and p2, and the lead resistors are
25 um. The lead spans 1.064 to 1.877 ns and the non-overlap 2.141 to 4.264 ns over the three
sign-off corners and the six of `benches/crossings.toml` (`doc/attempts/clock_lead_skew-2.md`).

## Benches

**Power read from the output grid.** The tone bench took its power as the average of i(vsup) over
the points that `.options interp` puts on a 2.5 ns grid. The 125 ns clock period is exactly 50 of
those steps, so the sub-nanosecond supply spikes at the clock edges were sampled at the same instants
of every cycle. The reading depended on where the edges fell against the grid: it gave the clock
generator 81 uA against 56 uA averaged over every time step, and a few hundredths of a nanosecond of
edge shift moved the power by 0.01 to 0.05 mW. A current-controlled source now copies the supply
current into a 10 nF capacitor, which integrates it on the simulator's own steps, and the bench reads
the charge at both ends of the window. The capacitor is held empty by a switch until 0.5 us before the
window. Its first version had only a 1e15 Ohm leak, so the operating point's 45 nA left it at 45 MV,
the 1.35 V that the window adds vanished in the solver's tolerance, and the power row passed on
-0 mW (`build/sim/tone_fix`). The bench now prints no power figure when no charge was read, so the
row fails. The tone bench now reads 1.945 mW at tt_1v80_27c (`build/sim/tone_fix2`), against
1.961 mW from the grid.

**Trim capacitance read 1.4 % low.** Integrating the spiky switch current with `meas integ` over the
coarse output points gave Cin = 370.7 fF. A current-controlled current source now copies the current
into a 1 pF capacitor, and the bench reads its voltage (375.87 fF).

**Results lost in control loops.** Every `op`, `ac` or `tran` makes a new plot, so vectors kept in a
loop disappeared, and `.param` values cannot be read from a control block. Results are kept in a plot
made by `setplot new`, and parameters are read through dummy sources.

**Tone gain read before it settled.** The 2,100-cycle tone run read 11.572 dB from half the
peak-to-peak of its last two periods. The envelope of a Q of 16 at 100 kHz settles with a 51 us time
constant, so the reading was still 0.04 dB low after 262 us. The reader now takes the phasor of every
tone period and extrapolates the geometric approach to its end value, which gave 11.615 dB within
0.002 dB for any run length from 700 to 2,196 cycles of the same run. The tone bench now runs 904
cycles.

**Tone run doubled with the extracted core.** With one device a unit in the arrays the 904-cycle tone
run took 21.5 minutes at tt_1v80_27c (`build/sim/tone_base`) and held CI near 40 minutes. Cut from
the same waveform, the reading is 11.5691 dB at 904 cycles after the tone starts, 11.5707 dB at 624
and 11.5714 dB at 544, and a maximum step of 5 ns instead of 2.5 ns saved only 10 % of the time. The
bench now ends at 90.01 us, 624 cycles after the tone starts, with six whole tone periods in the fit.

**Model bench slow.** The model bench took 9.3 minutes a corner, eight of them in its 30 comparator
samples, which ran one after the other, and the model fault reran it at two corners in turn. The
samples now run four at a time, with the same seeds and the same figures, and the bench takes 2.8
minutes at tt_1v80_27c.

**Bias current read by device name.** The bias bench read the beta multiplier's current as
`@m.xdut.xbias.xmir2...[id]`, which an extracted bias does not have, because its devices are
renumbered. The bench copies the drop across the degeneration resistor onto a replica of the same
size and reads the replica's current.

**Comparator load of 100 fF.** The ota, swing and settle benches loaded the bandpass outputs with 100 fF
for the comparator, which presents 9 to 15 fF. The lighter load lowers OTA1's hold-phase margin, so the
benches now carry the comparator itself, enabled with its latch in reset, its floating gates biased
through 1 GH. OTA1's margin at ss_1v62_m40c fell from 62.6 to 61.4 deg (ota bench, extracted core).

## OTA and bias

**Bias current falls with cold.** gm was 0.92 mS at ss_1v62_m40c with 0.56 mW an OTA at typical, because
the beta-multiplier current at ss, -40 C is 0.58 of its typical value. A shorter degeneration resistor
gives 1.23 mS at ss, at the cost of 0.67 mW an OTA at typical. A current that rises when cold (a
threshold-over-resistor branch) is the better fix.

**Input pair too wide.** Integrator 1 settled in 58 ns with a 300 um pair and in 38 ns with 200 um in
the same bench. The cause was not found.

**Input pair in triode at ff.** Gain fell to 40 dB at ff_1v98_85c. vbnc came from a diode lifted by a
resistor drop that tracks the bias current, so the folding node sat at 0.62 V. A long, narrow diode
(0.6 by 0.7 um) leaves 65 to 80 mV of sink margin at every corner.

**Output common-mode offset.** The output common mode sat about 20 mV low at typical, from the sink
mirror ratio and channel-length modulation. Both sink halves are now 16.5 um.

**Narrow mirror moved the tail.** Halving the vbp branch with a 1.5 um mirror moved the tail current by
15 to 27 %. It was reverted, and bias power was cut in the vbpc branch and the divider instead.

**Settle bench would not start.** The 1 GH bench inductors that give the operating point stopped the
transient with "timestep too small". Bench switches now open them at 2 ns.

**False operating point in the settle bench.** vcm came out at -0.68 V with switch junctions forward
biased, because bench drives referenced the vcm and vcmi pins. They now reference vdd/2 and vdd/4.

**Widths beyond the model bins.** The tail (195 um) and the input pair (300 um a side) loaded only with
the continuous models, because the kit's binned ngspice library has no bin above 100 um. Every wide
device is now a row of repeated instances within 100 um (tail five of 81 um, pair four of 75 um a
side), not `m=`, so that each instance keeps its own mismatch draw.

**Output common modes high.** The output common modes sat 11, 34 and 59 mV above vcm at ss, tt and ff
in the `ota` bench. Half of each folding sink was biased from vbn and carried 0.83 to 0.95 of the current
that it needed, and the common-mode feedback drove only the other half, so it ran out of range. The
whole sink now sits on the feedback node, the tail and its bias diode have the same 2 um length so that
the tail tracks over corners, and the sink width centres the output. The error is now +4.3, -8.0 and
+9.7 mV. A cascoded vbn replica, a cascoded tail, 2 um sinks and a 1/16 replica (-130 mV) were tried
and dropped.

**Hold-phase margin unloaded.** Without the 0.5 pF next-stage load, integrator 1 held in p1 with 63.9
degrees at ss_1v62_m40c, because its crossover in the hold phase moves up towards the folding pole.
With the sinks on the feedback node and the estimated wire loads, the unloaded margin is 64.9 to 66.7
degrees over the corners and the loaded one 75.6 to 76.3. Shorter cascodes moved the folding pole out
but cost 3 to 6 dB of gain and slowed settling, so they were dropped. The drawn core's wiring adds
load at the outputs, and on the extracted core the unloaded margins are 76.7 to 79.7 degrees (ota
bench, every corner).

**Gain lost at full swing.** At ff, 1.62 V, 85 C the OTA gain fell from 51.8 dB at rest to 41.9 dB
with each output 0.3 V from vcm, because the pfet cascode went into triode. vbpc came from a replica
diode lifted by a resistor, whose drop rose 2.5 times from ss -40 C to ff 85 C while the top-source
vdsat rose 1.8 times, so no resistor served both ends. vbpc now comes from one lvt diode far above
the cascode density, both cascodes are five times wider and vbnc is lower. The gain at 0.3 V a side
is 50.6 and 50.3 dB at ff, 1.62 V, 85 C and 59.9 and 59.4 dB at ss_1v62_m40c (`swing` bench). The
fold node carries the larger cascodes, so the phase margin of integrator 1 at ss_1v62_m40c fell from
76.7 to 62.7 deg, under the 70 deg design target.

## Comparator

**Preamplifier drew current while idle.** The preamplifier and its reference drew about 63 uA while
the filter ran, because en gated only the output. A pfet switch now opens the reference resistor and a
pull-down holds its gate line low while en is low, so the tails follow it off. The comp bench reads
0.38 uA idle and 67.6 uA active at tt_1v80_27c, and the trip error at the third strobe after en rises
matches the error with en held high (30 samples at tt_1v80_27c: sigma 1.00 and 1.05 mV).

**Power over the limit while calibrating.** The whole circuit drew 2.064 mW at code 15 with the
comparator strobing, and the logic's clock tree another 0.028 mW, against 2.0 mW (supply current of each
block from a copy of the cm bench, tt_1v80_27c, schematic comparator). The preamplifier tails ran at twice
a 10 uA reference, far above what a decision every 125 ns needs. The reference now runs at about 4.5 uA
(180 um resistor) and each tail at half of it, with 225 um load resistors that keep pa and pb 0.7 V
below vdd. The preamplifier's gain rises from about 6 to about 10, because its input devices move into
weak inversion. The comparator draws 13.4 uA active (comp bench, tt_1v80_27c), and its trip error over
9 mismatch samples at tt stays within +- 1.5 mV, at the third strobe after en rises too. The logic's
clock tree was five clkbuf_16 cells for 32 flops, half the logic's power, and is now built of
clkbuf_2 cells (0.021 mW at the typical library). Drawn, the comparator draws 16.5 uA and the clock
generator more for its wiring, and the calibrating total came to 2.006 mW (cm bench, tt_1v80_27c, all
but the OTA extracted). The switch divider now runs at 15 uA (units of 6 um) and the vcm chain at 5 uA
(units of 90 um), which gives 1.965 mW while calibrating, 1.986 mW with the logic.

## Drawn blocks

**Non-overlap stretched by wiring.** The drawn clock generator gave 5.40 ns of non-overlap at
ss_1v62_m40c against 5 ns (4.06 ns on its schematic). The 0.42/0.84 um inverters of the delay loop
drove about 60 fF of NOR input and wire, which cost about 0.06 ns a fF at ss. Both inverters of each
delay are now twice as wide, which gives 2.63 to 4.34 ns over the three corners (extracted).

**Early lead stretched by wiring.** The drawn lead nodes carry about 15 fF of wire, which moves with
the resistor and spread the lead over the corner sweep to 1.30 to 2.20 ns. The lead capacitors (nfet
gates) are 3 um wide in place of 3.5 um, which gives 1.02 to 1.98 ns over the 40 corners
(`doc/attempts/clock_lead_drawn-1.md` and `-2.md`). A shorter resistor moved the whole spread and
missed at the low end.

**Comparator offset from the tail wires.** The first drawing of the comparator tripped 0.20 mV off
and moved 1.6 mV with a 10 mV threshold common mode, from 70 fF of wire on the tail nodes. The tails
now sit beside the pairs, and the drawn comparator trips within 0.08 mV at every corner.

**Phase edges on vcm.** With the drawn comparator both output common modes read about 5.5 mV higher
late in p2 (cm bench, tt_1v80_27c: +4.1 against -1.6 mV with the comparator on its schematic), and the
crossing ff_1v98_m40c_rclow read 12.1 mV. The comparator's vcm track ran beside p1 and took 10.3 fF
from it, against 3.2, 2.5 and 2.0 fF from p2, p1b and p2b, so every phase edge kicked vcm by about 3
mV, which its 3.6 pF decoupling holds for longer than a phase. vcm now runs between clr and vss, the
four couplings nearly cancel, and the p2 readings are 1.3 mV at tt_1v80_27c and 6.4 mV at ff_1v98_85c.

**vcm under vdd/2 while clocked.** In the clocked whole circuit vcm sits at 0.889 to 0.890 V at
tt_1v80_27c, 10 mV under vdd/2 (cm bench of the clean-clone run), because the 5 uA chain (90 kOhm
at vcm) carries the average charge of the sampling plates that switch onto it. Every loop and
threshold references vcm, so no row moves with it; the outputs' swing room moves by the same 10 mV.
The start-up waveform of the ring bench at tt shows both output common modes overshooting to
1.10 V at 2 us and settled on vcm by 5 us.

**Operating point of the ota bench at ff 1.62 V -40 C.** With the drawn comparator on the bandpass
outputs the ota and swing benches found no operating point at ff_1v62_m40c (ngspice: singular matrix at
OTA2's feedback sense node). The sense nodes float between their switches, and a 1 Tohm shunt at every
node (`.options rshunt`) gives them a path without moving a figure (OTA1 common mode -5.008 mV at
ss_1v62_m40c with and without it).

**OTA not drawn.** The two OTA instances differ in tail and sink width (95 and 48.2 um for OTA1, 81
and 43.7 um for OTA2), so one drawn cell cannot serve both. Either two cells are drawn, or OTA2
takes OTA1's sizes, which costs about 0.06 mW that the power budget does not have.

**Margin row missed after the bandpass compensation.** With 0.4 pF on each bandpass output,
integrator 1 settles in about 46 ns at ss_1v62_m40c (settle bench, extracted), inside the 50 ns
row but over the project's 45 ns margin row (stretch). The capacitors could be switched in during
p1 alone, where the margin needs them (design review, case 42).

## Whole circuit

**Common modes ring after power-up.** In the first ring run both output common modes overshot to
1.40 V and rang with a period of about 16 us, and vcm and vcmi rang with them. The 7.5 uA divider
(60 kOhm at vcm) is weak against the sampling capacitors, which move several pF of common-mode charge
between the outputs, vcm and vcmi every cycle. With the divider four times stiffer the ringing is gone,
but the output common modes still start near 1.1 V and settle with a time constant of about 2 us,
which is the rate at which the right-plate resets to vcmi pull the floating virtual grounds back (Cs/C
of 0.07 to 0.09 a cycle). The start-up row stays open (see `doc/attempts/`).

**Whole-circuit runs too slow.** A ring run of 396 cycles took 7.7 minutes (1.1 s a cycle, about 270
time points a cycle, most in the first 10 ns after each phase edge). A charge tolerance of 0.1 pC
(chgtol) halves it, and moved f0 by 0.008 % and the ring amplitude by 0.01 % in a comparison run at
typical, so the ring and tone decks use it.

**Settling against clock timing.** Doubling the Cs1 and Cs3 switches (16/48 um, virtual-ground switch
6 um) brought integrator 2 from 54.0 to 45.9 ns and integrator 1 from 60.6 to 53.8 ns at ss_1v62_m40c,
and pushed the non-overlap to 5.09 ns and the early lead to 2.19 ns there. The clock generator's delay
resistors were shortened to bring both back into their windows.

**Output common modes dragged their own reference.** With the stiffer divider the output common modes
still rose to 1.19 V at power-up and took 14.9 us to settle. A power-on reset of the virtual grounds
did not help, which showed that the outputs were following vcm. The sampling capacitors dumped their
common-mode charge into vcm, which was also the reference of both common-mode feedback loops. vcm now
has its own divider, and the sampling capacitors use vcms and vcmi. Start-up fell to 2.6 us at
typical.

**Integrator 1 slow.** Integrator 1 settled in 53.6 ns at ss_1v62_m40c against 50 ns. Its output
first jumps the wrong way by about 2.6 times the step through C1 and then settles with a 6.2 ns time
constant. A wider input pair with more tail current brought it to 48.3 ns. The higher transconductance
left integrator 2 with 60.3 degrees in its hold phase, and 0.2 pF on each lowpass output restored 69
degrees.

**Integrator 1 slow on the drawn core.** With the extracted core in place of the schematic, integrator 1
settled in 52.6 ns at ss_1v62_m40c (settle bench) against 50 ns, where the schematic with a wiring
allowance of 0.15 pF on each virtual ground and 0.3 pF on each output had given 47.8 ns. The
extraction puts 476 fF of bottom-plate and wiring capacitance on each bandpass output and 138 fF on
each virtual ground. The settling tail is one exponential of 6.1 ns, and it follows the tail current
of OTA1: 10 % less tail current cost 3.5 ns, while a wider input pair (375 and 450 um a side, 51.8
and 51.1 ns), 50 % more cascode current (51.8 ns) or current moved from the cascodes to the tail
(51.9 ns, and the output common mode 13.7 mV low) did little. OTA1 now has its own tail width of
5 x 95 um (17 % more current, 0.09 mW at typical) with its sinks at 42.5 um, and settles in 48.0 ns.
The 10 % margin that sign-off aims at (45 ns) would need about 35 % more tail current, 0.19 mW,
more than the power row leaves.

**Settle bench with the neighbour's virtual grounds floating.** With each tested output at +-0.45 V,
integrator 1 read 55.6 ns at +0.45 V and 41.9 ns at -0.45 V, a polarity split that the symmetric
circuit cannot make. In each copy the untested integrator's feedback capacitor hangs on a
bench-driven output, so its virtual grounds followed that drive, and the sampling capacitor that
dumps into them carried it back to the tested output. Those virtual grounds are held at vcmi through
100 Ohm, as the integrator's own loop holds them.

**Settling at the levels of normal use.** With the output at +-0.45 V differential, integrator 1
settled in 59.1 ns and integrator 2 in 55.5 ns at ss_1v62_m40c, against 50 ns. The next integrator's
sampling capacitor adds about a fifth of the output level to the jump through C1, the virtual ground
goes 211 mV off, the fold cascode of the rising side turns off, and that output rises on its top
source alone. The beta multiplier gave the OTAs only 0.59 of their typical current at this corner.
A threshold reference in the bias gives them 0.97 of it, and the integrators settle in 41.9 and
39.9 ns (attempt 4).

**Output common mode after the threshold reference.** With the threshold reference, the clocked
output common mode of OTA1 reached -10.66 mV at ss_1v62_m40c_rclow (crossings) and 9.99 mV at
ff_1v98_85c_rchigh, and the static one -10.16 mV at ss_1v62_85c_rclow (corner sweep). At ss the
static offset fell by about 0.1 mV for each percent of bias current. Each sink was one 44 um device,
which the kit's binned models make 8 to 18 % denser than the 3 um vbn diode, by an amount that
follows the gate drive, so the sinks' current at the vbn voltage moved with the bias current. The
beta multiplier, low at slow and cold, had hidden it. Each sink is now 15 fingers of about 3 um in
the diode's bin, and the sinks were resized to 48.2 um (OTA1) and 43.7 um (OTA2) to centre the
spread. The static offset spans -7.3 to +4.3 mV over the corner sweep, against -10.2 to +6.3 mV with
single devices. With m=15 alone the OTAs' input offset sigma doubled to 2.9 mV (model bench, 16
samples), because the kit draws one mismatch for the instance from the area of one finger. The
instances carry mult=15 as well, which gives the draw the area of all fifteen, and the sigma is 1.45
and 1.60 mV again.

**Model bench stopped on a faulty part.** With the bias's cascode ports swapped (the planted
fault), the model bench stopped at ss_1v62_m40c and the yield row gave no value. OTA1's output
common mode sat 220 mV from vcm, and at that difference the comparator's trip points spread from
-212 to +135 mV, beyond the +-12 mV span of its search. The search now doubles its span, with one
more step, until the trip point lies inside it, up to +-384 mV, and stops with an error beyond that.
The healthy part needs only the first span.

**Top sources at the bias diode's length.** The OTA top sources (1 um) mirror the 2 um vbp diode and
carry 67 uA instead of 60 uA. At 2 um, sized for 60 uA, they gained 1 to 1.2 dB and 0.07 mW, but the
output common mode spread to -16.1 and +7.7 mV at ss and ff, which no sink width centres within 10 mV.
They were left at 1 um.

**False operating point in the ota bench.** At ff_1v98_85c in p2 the bench found vbn at -0.56 V. The
ideal drive that gives the cmfb node its DC went negative, turned on the off p1 switch of the cmfb
sampler through its source and pulled vbn down with it. The drive is now kept at or above ground.

**Comparator decisions lost in 2.5 ns time steps.** The first whole-circuit calibration run at
tt_1v80_27c ended at code 1 (11.49 dB) where the model predicts code 3: in its windows the comparator
held "above" after strobes with the output at 370 to 388 mV, and gave one-sample pulses at others
with the output as low as -356 mV. A replay of the recorded output into the comparator alone, with
the clock generator, decided every one of those strobes right. A 70 us run of the whole circuit at
code 2, comparator enabled, with a 200 mV tone that grows through the threshold (extracted core,
tt_1v80_27c, a copy of the calibration deck) decided 39 of its 543 strobes wrong, both ways and up
to 150 mV from the threshold. Its time points were 2.5 ns apart through the strobe: the latch went
from precharge to a full decision inside one step, and the solver, trapezoidal or Gear, landed in
either state of the latch. With a time-step breakpoint every 0.5 ns from 27.5 to 31 ns after each
rising clock edge (the strobe rises at 28.7 ns) the same run decided all 543 strobes right, with
the trip between 397.1 and 407.1 mV of sampled output, and took 5.4 minutes against 5.5. A run with
every step at most 0.25 ns (13 minutes) made the same decision at 542 of them; the other is the
first strobe after cmp_en rises, which the logic does not read. The calibration deck carries these
breakpoints, and its run ends at code 3 with 11.86 dB, the model's code.

**Output common mode higher when clocked.** The 70 us copy of the calibration deck (code 2,
extracted core, tt_1v80_27c) put the OTA1 output common mode +11.9 to +13.5 mV above vcm late in p1
and +7.4 to +9.2 mV late in p2, where the ota bench, with the phases held static, read at most 9.44
mV over the three corners. The first cm bench, which holds the whole circuit at code 15 with the
comparator strobing and the output at its full swing of 513 mV peak differential, read +13.9 mV late
in p1 at tt_1v80_27c with the former feedback switches (a copy of the bench that also saved vbn and
cmfb, `build/sim/cmx_tt`, at the 0.1 pC charge tolerance of the time). The offset of the output
common mode from vcm ought to equal that of cmfb from vbn, since the feedback capacitors carry vcm -
vbn from p1 into p2. It exceeded it by +9.1 mV late in p1 at tt_1v80_27c, +7.3 mV at ss_1v62_m40c
and -7.0 mV at ff_1v98_85c, and by 3.7 mV at tt_1v80_27c with the 34 mV output of the ring bench, so
most of the difference grew with the swing. Two causes were found. The sink-side switches sat near
vbn, where their pfet halves conduct little, and turned off later than the output-side switches,
whose nfets see less gate drive at 0.9 V. The output-side channel charge, which depends on the
output voltage, therefore reached the sampled charge before the sink side opened. The p2 switches
also left their channel charge on cmfb, which the loop answers through p1 by lifting the output
common mode, by 11 mV at ff_1v98_85c. The sink-side switches are now single 1 um nfets on the early
phases, so they open first, and a dummy on cmfb takes up the charge. A 1 um dummy, the two half
channels, left the late-p1 reading 2.5 mV above the late-p2 one at ff_1v98_m40c_rclow and 0.9 mV
below it at fs_1v62_85c_rchigh, because cmfb takes more than half of each channel at high gate
drive, and the dummy is 1.2 um. Switches and dummy of 0.42 um would have cut every switch charge by
2.4, but the feedback stopped at fs_1v62_m40c_rclow (-38.8 mV), where vbn is 0.84 V and a 0.42 um
switch has 280 kOhm. Without the dummy the late-p1 reading at ff_1v98_85c is 17.9 mV, so the drawn
OTA must match the dummy to the two p2e switches.

**Common-mode error read four times too large.** The ota and swing benches took the signed worst of
four readings with `compose w values $a $b $c $d`. compose evaluates its list as one expression, so
a negative value after the first was subtracted: four readings of -2.03 mV at ss_1v62_m40c printed
-8.13 mV, and four of -2.79 mV at ss_1v62_m40c_rclow printed -11.16 mV. Positive readings, the gains
and the phase margins came out right. Each value now stands in parentheses. The three recorded
attempts at the output common mode over the crossings judged their cold corners with this reading.

**Sink width centred over the corners.** Read correctly, the static offset of the output common mode
ran from -2.8 mV (ss_1v62_m40c_rclow) to +10.2 mV (ff_1v98_m40c_rclow) over the ten corners of
sign-off and `benches/crossings.toml`, all on one side because the sinks had been sized for zero at
one corner. 2, 3 and 4 % wider sinks moved the whole spread down by about 1 mV a percent, and at 4 %
(OTA1 44.2 um, OTA2 39.5 um) it runs from -6.1 to +6.2 mV (ota bench). Integrator 1 then settles in
44.4 ns at ss_1v62_m40c, 0.1 ns faster, and the gain at 0.3 V a side at ff, 1.62 V, 85 C falls by
0.1 dB to 50.5 and 50.2 dB. The cm bench reads -8.9 to +9.7 mV over the same ten corners, both OTAs,
late in p1 and late in p2, and -6.3 to +6.6 mV at the three sign-off corners (`doc/crossings.md`).
Most of the remaining spread follows the supply: at tt_1v80_27c the static offset moves from -2.8 mV
at 1.62 V to +1.4 mV at 1.98 V, because the bias current itself rises by 17 % over that range and
the vbp mirror (xnbp, 1 um long) and the tails, whose drains follow the supply, gain about 4 % more
current than the vbn diode that sets the sinks. A cascode on xnbp would take most of that out, and
the clocked switch charge adds about 2 mV more at 1.98 V than at 1.62 V.

**Common-mode reading moved by the charge tolerance.** The first cm bench used the 0.1 pC charge
tolerance of the other whole-circuit decks. With a 1 um dummy on cmfb its late-p1 reading at
ff_1v98_m40c_rclow was 3.5 mV, and 10.9 mV with a tolerance of 1 fC. At ff_1v98_85c the readings
were 5.6, 8.5 and 8.7 mV at 0.1 pC, the default 10 fC and 1 fC, and at tt_1v80_27c 0.9, 2.6 and 2.4
mV. The feedback switches move about 1 fC a cycle, which a 0.1 pC tolerance does not resolve, and at
0.1 pC the output common mode at ff also showed steps of 2 to 3 mV every ninth cycle or so, which
shrank with the tolerance. The cm bench now runs at 1 fC (4.5 minutes a corner against 2.5). The
ring and tone benches keep 0.1 pC, which moved f0 and the ring amplitude by 0.01 % in their
comparison run.

## Model and agreement

**Ringing left by the supply ramp.** The ring bench shows about 25 mV of ringing at f0 before its input
step, so the agreement read at cycle 300 was first planned as the difference of a run with the tone and
one without. In the tone deck the ringing at the tone's start is only 0.3 mV (the ring bench's ringing
comes from its -100 mV input held through the ramp), and the run without the tone read 0.13 mV at cycle
300 against 204 mV with it (agree bench, tt_1v80_27c, extracted core). The agree bench runs the tone
alone.

**Amplitude read in the middle of its window.** A fit of a sine with a linear envelope over the tone
period around cycle 300 read a synthetic ring-up 0.23 % low, because the envelope bends over 80 cycles.
The fit takes a quadratic envelope (`tools/amplitude_read.py`), which reads it within 0.1 %.

**Wiring across the MIM plates.** The extracted core carries a capacitor across the plates of every
MIM array, about 5 % of its value (1.0 pF beside the 20.0 pF of C1), which may count the edge that the
kit's MIM model already holds a second time. Ratios of equal units do not move. Cin and Cs2 differ in
shape, so their ratio moves, by an amount not yet separated from the real wiring. The model takes the
capacitors from the same extracted netlist as the transistor benches, so the two agree (gain at code 2:
11.590 dB model, 11.571 dB tone bench, tt_1v80_27c), and calibration removes the difference on silicon.

**Calibration absorbs a 12 dB loss of OTA gain.** With the former vbpc bias, a slip that shortened its resistor from 48
to 4.8 um cost both OTAs 12 dB (46.5 and 45.7 dB at tt_1v80_27c, ota bench) and moves the output
common mode to -31 mV. The model still calibrated every one of 200 draws into 12.0 +- 0.4 dB at tt, ss
and ff (codes near 11), with f0 at 99.63 to 99.67 kHz. A pfet cascode whose gate is on vbp instead of vbpc on one side,
and one on vbnc, cost less (55 to 59 dB, and 51 dB) and also calibrate into the window in every draw.
The model's planted fault is therefore a slip that the trim range cannot absorb: the port list of
pocband_bias with vbnc and vbpc swapped, which left both OTAs at about 37 dB, f0 at 98.8 kHz in the
model and every draw at code 15 with cal_low (model bench, tt_1v80_27c, patched copy). Since vbpc
comes from one lvt diode it sits close to vbnc at tt_1v80_27c, and the swap is caught at
ss_1v62_m40c instead. With the threshold reference it gives both OTAs about 25 dB there, f0 95.1 kHz
and 198 of 200 draws at code 15 with cal_low (model bench, patched copy). A second circuit fault
reverses the trim pins at the top level, which the model, measuring its trim on the core itself,
does not see: the agree bench reads 0.36 dB at cycle 300 (patched copy, tt_1v80_27c).

**OTA offset left out of the draws.** OTA2's input offset stands at the bandpass output as a DC offset,
because Cs1's charge balance holds bp against OTA2's virtual ground, and the comparator reads it as a
trip error of either sign. The model bench runs 16 fixed-seed mismatch samples of both OTAs in unity
gain at each corner and adds a draw of OTA2's spread to every comparator draw. OTA1's offset moves
only the lowpass output. At tt_1v80_27c the spreads are 1.85 mV (OTA1) and 1.23 mV (OTA2), and the
yield stays at 100 % (model bench, tt_1v80_27c, extracted core).

**Vector lost between two operating points.** The OTA offset deck printed only OTA2's offset, because
a vector made after the first `op` belongs to that plot and the second `op` starts another. Both
vectors are made before the first analysis.

## Attempts

| Row | Attempt | Record | Figure |
|---|---|---|---|
| startup | 1, stiffer common-mode divider | doc/attempts/startup-1.md | 14.9 us (schematic, ring, tt_1v80_27c) |
| startup | 2, separate common-mode reference | doc/attempts/startup-2.md | 2.56 us (schematic, ring, tt_1v80_27c), met |
| settle_int1 | 1, wider Cs1 and Cs3 switches | doc/attempts/settle_int1-1.md | 53.6 ns (schematic, settle, ss_1v62_m40c) |
| settle_int1 | 2, wider input pair and more tail current, 0.2 pF on the lowpass outputs | doc/attempts/settle_int1-2.md | 48.3 ns (schematic, settle, ss_1v62_m40c), met |
| clock_early_lead at fs_1v62_m40c_rclow | 1, p1 level with p1b, lead resistor re-centred | doc/attempts/clock_lead_skew-1.md | 1.058 ns (extracted core, clock, fs_1v62_m40c_rclow), met, but power 2.015 mW (tone, tt_1v80_27c), undone |
| clock_early_lead at fs_1v62_m40c_rclow | 2, p1b and p2b pull-ups 12 um, lead resistors 25 um | doc/attempts/clock_lead_skew-2.md | 1.064 ns (extracted core, clock, fs_1v62_m40c_rclow), met; power 1.945 mW (tone with the charge reading, tt_1v80_27c), kept |
| clock_early_lead at fs_1v62_m40c_rclow | 3, p1b and p2b pull-ups 12 um, lead resistors 24 um | doc/attempts/clock_lead_skew-3.md | 1.033 ns (extracted core, clock, fs_1v62_m40c_rclow), met with 0.03 ns of margin, not kept |
| ota_swing, gain at 0.3 V a side at ff_1v62_85c | 1, half the top-source current, wider cascodes | doc/attempts/ota_swing-1.md | 48.8 dB (extracted core, ota copy), settling 53.5 ns, not met |
| ota_swing | 2, wider cascodes, vbpc resistor 30 um | doc/attempts/ota_swing-2.md | 46.3 dB (extracted core, ota copy), top sources in triode at ss, not met |
| ota_swing | 3, vbpc from one lvt diode, cascodes five times wider, vbnc lower | doc/attempts/ota_swing-3.md | 50.6 dB (extracted core, swing, ff_1v98_85c at 1.62 V), met; phase margin 62.7 deg at ss_1v62_m40c, kept |
| ota_cm_crossing | 1, vbn from a 1/40 replica of the OTA half | doc/attempts/ota_cm_crossing-1.md | -79 to +21 mV over nine corners (extracted core, ota), not met |
| ota_cm_crossing | 2, 1/20 replica | doc/attempts/ota_cm_crossing-2.md | -9.7 to +21.1 mV over nine corners, not met |
| ota_cm_crossing | 3, 1/5.4 replica in the OTA's model bins | doc/attempts/ota_cm_crossing-3.md | +1.1 to +7.4 mV over nine corners, met, but 40 uA more and about 2.02 mW, not kept |
| clock_early_lead over the corner sweep | 1, lead resistors 21 um | doc/attempts/clock_lead_drawn-1.md | 0.979 ns at fs_1v62_m40c_rclow (extracted, clock), not met |
| clock_early_lead over the corner sweep | 2, lead capacitors 3 um | doc/attempts/clock_lead_drawn-2.md | 1.019 to 1.981 ns over 40 corners (extracted, clock), met |
| calibrate_transistors | 1, time-step breakpoints through the comparator strobe in the deck | doc/attempts/calibrate_transistors-1.md | code 3, no flag, 11.86 dB (extracted core, make calibrate, tt_1v80_27c; code 1 and 11.49 dB before), met |
| settle_int1_levels, settle_int2_levels | 1, hold-phase compensation out of the integrating phase (removed, the upper bound) | doc/attempts/settle_levels-1.md | 56.3 and 53.8 ns (extracted core, settle copy, ss_1v62_m40c at +0.45 V), not met |
| settle_int1_levels, settle_int2_levels | 2, OTA current moved from the tail to the top sources, or added | doc/attempts/settle_levels-2.md | 58.7 ns at equal current; 53.0 and 49.5 ns with 67 uA more a OTA, over the power row, not met |
| settle_int1_levels, settle_int2_levels | 3, sampling capacitor charged in the non-overlap by two added phases | doc/attempts/settle_levels-3.md | 54.3 and 50.7 ns (extracted core, settle copy, ideal phases), not met |
| settle_int1_levels, settle_int2_levels | 4, threshold reference in the bias in place of the beta multiplier | doc/attempts/settle_levels-4.md | 41.9 and 39.9 ns (extracted, settle, ss_1v62_m40c at -0.45 V), met |
