# Settling at the levels of normal use, attempt 1: compensation capacitors out of the integrating phase

Rows: settle_int1_levels and settle_int2_levels (settle.int1_ns and settle.int2_ns with the tested
output at +-0.45 V differential, at most 50 ns at ss_1v62_m40c).

## Change

Each integrator's output carries a load that only its hold phase needs: 0.4 pF on each bandpass
output for OTA1's margin in p1 and 0.2 pF on each lowpass output for OTA2's margin in p2. Switched
onto the outputs in the hold phase alone, they would leave the integrating phase lighter. The upper
bound of that change was run: the capacitors removed from the extracted core altogether.

## Run

The settle deck that `signoff sim signoff/pocband.toml settle --corner ss_1v62_m40c --at lev=0.45`
writes, cut to the copy under test, with the untested integrator's virtual grounds held at vcmi
through 100 Ohm, extracted core, OTA schematic. Integrator 1: copy a at +0.45 V, the rising step at
the second p2e. Integrator 2: copy b at +0.45 V, the rising step at the fourth p1e. The capacitors
were removed from the extracted core netlist of that deck.

## Figure

Integrator 1 from 58.3 to 56.3 ns; integrator 2 from 54.8 to 53.8 ns. Not met, not kept: the
switches would add their channel charge to the outputs for 1 to 2 ns.
