# Start-up, attempt 1: a stiffer common-mode divider

Row: startup (ring.startup_us, at most 10 us), schematic, ring bench at tt_1v80_27c.

## Change

The vcm and vcmi divider of pocband_bias went from sixteen 15 kOhm units (7.5 uA, 60 kOhm at vcm) to
sixteen 3.75 kOhm units (30 uA, 15 kOhm at vcm), and the decoupling on each node from 3.7 pF to 11 pF.

## Run

`signoff sim signoff/pocband.toml ring --corner tt_1v80_27c`, with the input step at 20 us so that
start-up can be read up to 18 us.

## Figure

Before the change, the output common modes overshot to 1.40 V and were still ringing with a period
of about 16 us at the input step (12 us at the time), so no start-up figure could be read. After it,
startup_us = 14.9 us. The output common modes still start near 1.19 V and return through a slow,
damped swing (0.87 V at 10 us, within 5 mV of 0.911 V from 14.9 us).

## Reading

Every cycle the sampling capacitors switch about 7 pF between the output common modes and vcm and about
7 pF between the virtual grounds and vcmi, which at 8 MHz is about 56 uS on each node. Against that,
a divider within the power budget (15 kOhm, 67 uS) lets vcm follow the outputs halfway, and vcmi the
virtual grounds by 40 %. The virtual grounds float up with the outputs through C1 at power-up, which
cuts off the lvt input pairs, and they return only through the right-plate resets at Cs/C of 0.07 to
0.09 a cycle. A power-on reset of the virtual grounds to vcmi, or buffered vcm and vcmi, are the next
candidates.
