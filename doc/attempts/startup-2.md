# Start-up, attempt 2: a separate common-mode reference

Row: startup (ring.startup_us, at most 10 us), schematic, ring bench at tt_1v80_27c.

## Change

A power-on reset that held the four virtual grounds at vcmi and shorted each output pair for the
first 5 us was tried first in a copy of the netlist. It left the start-up at 14.3 us, because the
output common modes still rose to 1.13 V with the virtual grounds held. That showed that the output
common modes were following vcm itself: the sampling capacitors move their common-mode charge into the
node that is also the reference of both feedback loops, so the outputs drag their own target.

pocband_bias now has two dividers. vcm (7.5 uA chain, 3.6 pF) is the reference of the OTAs'
common-mode feedback and the comparator, and the vcm pin. vcms and vcmi (30 uA chain, 11 pF each)
take the left and right plates of the sampling capacitors. The power-on reset was not kept.

## Run

`signoff sim signoff/pocband.toml ring --corner tt_1v80_27c`

## Figure

startup_us from 14.9 us to 2.56 us in a copy of the netlist (`ring_fit.py` on that run); the run of the
committed netlist is in the README's table of results.
