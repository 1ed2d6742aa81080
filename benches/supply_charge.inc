* supply charge on the simulator's own steps, because an average over the interp grid
* samples the clock edges at the same instants every cycle. the capacitor is held empty
* until tcharge, since the operating point would leave volts on it
fsup 0 qsup vsup 1
csup qsup 0 10n
ssup qsup 0 qreset 0 swreset
vqreset qreset 0 pwl(0 1 {tcharge} 1 {tcharge + 10n} 0)
.model swreset sw vt=0.5 vh=0.1 ron=1m roff=1e15
