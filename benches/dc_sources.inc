* steady supply and zero inputs for the DC and AC benches; the deck alters iix and iiy
.param strap_rise = 10n
vdd vdd 0 {vdd}
iix 0 ix 0
iiy 0 iy 0
