# Integrator 1 settling, attempt 1: wider Cs1 and Cs3 switches

Row: settle_int1 (settle.int1_ns, at most 50 ns at ss_1v62_m40c), schematic.

## Change

The transmission gates of the Cs1 and Cs3 paths in pocband_core went from 8/24 um to 16/48 um
(nfet_01v8_lvt/pfet_01v8_lvt) and their virtual-ground switches from 3 to 6 um. The delay resistors
of pocband_clkgen were shortened (non-overlap 27 to 11 um, early lead 16 to 13 um) to keep the
non-overlap and the early lead in their windows with the heavier switch load.

## Run

`signoff sim signoff/pocband.toml settle --corner ss_1v62_m40c`

## Figure

int1_ns from 60.6 ns to 53.5 ns (row at most 50 ns). int2_ns went from 54.0 ns to 45.7 ns and now
meets its row.

## Reading

Integrator 1 carries Cin at code 15, Cs3 and Cs2 on its virtual ground and Cs1, the comparator and
0.5 pF on its output, so its loop is slower than integrator 2's. Its settling also depends on the
state from which the settle bench starts (38.6 ns and 60.7 ns from two starting points), so the bench
needs a defined run-in before the next attempt is judged.
