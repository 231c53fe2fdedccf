* vinpowertrip THD on transistors: full-scale sine on Ix, Iy at full scale, read at pmon
.include ../cells/vinpowertrip.spice
.include fixture.inc
.param strap_rise = 10n
.param fs = {(1 + code) * 10u}

* Ix a full-scale sine at freq, Iy at full scale
vdd vdd 0 {vdd}
iix 0 ix sin(0 {fs} {freq})
iiy 0 iy {fs}
* No KLU: with it the runs at 10 kHz and 30 kHz stopped with a timestep too
* small on iref where the flag switched.
.options method=gear reltol=1e-4
.save i(vpmon)

* Four periods at 2000 steps a period (5 ns at 100 kHz). ngspice's fourier
* reads the last period only, so the first three let the start settle.
.csparam thd_freq = {freq}
.csparam thd_step = {1 / (2000 * freq)}
.csparam thd_stop = {4 / freq}

.control
tran $&thd_step $&thd_stop 0 $&thd_step
fourier $&thd_freq i(vpmon)
.endc
.end
