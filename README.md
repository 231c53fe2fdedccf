# vinpowertrip

vinpowertrip is an over-power trip for IHP SG13G2 3.3 V power-management chips. It multiplies a current sensed from the rail voltage (Ix) by a sensed load current (Iy) in a quarter-square current-mode multiplier and raises `flag` while the product is above IB/2, with IB = 10 uA from the reference pin. Every device is an sg13_hv MOS, and the block runs from 2.7 V to 3.6 V and -40 C to 125 C.

```
 iref --> bias --> IB sinks, IB/2 limit, cascode gates, vmid
 ix ----> buffer x --+-- 2k x_x legs --> sum and difference error nodes --+
 iy ----> buffer y --+-- 2k x_y legs --> sum error node                   +--> squarer_pair --> I3s, I3d --> subtractor --+--> comparator --> flag
                     +-- copies --> -2k x_y into the difference loop, 2k x_y and 2k x_y / 5 into the subtractor   +--> pmon
 code1, code0 --> both buffers (m = 2 code1 + code0, input divided by 1 + m)
```

Each squarer is an up-down PMOS translinear loop (M1 to M4, each in its own well) in which M1 and M2 are diodes on sinks of IBl = k^2 IB, so VSG1 + VSG2 = VSG3 + VSG4 and sqrt(I3) + sqrt(I4) = 2 sqrt(IBl). A servo drives s2 so that I4 - I3 = 2k x, which gives Isq = IBl + (k x)^2 / (4 IBl) = IBl + x^2 / (4 IB). With k = 1.25 the loops keep a margin over the input range, so the weak device of a loop still carries IB/16 at the corners of the input plane. Both loops share M1 and its source node s1, whose feed is a wide PMOS with its gate shifted below s1, and each s2 has a fixed 40 kohm conductance to a node that sits at s2's zero-input level. The subtractor forms I3s - I3d + 2k x_y - IB/2 = Ix Iy / (IB (1 + m)^2) - IB/2 at the comparator node, and a fifth-scale copy without the limit goes to `pmon`. The comparator is a push-pull current comparator whose hysteresis leg (IB/18) is switched in while `flag` is high. Every bias is a copy of iref, so a reference-good leg in the comparator cell compares a unit copy of iref with the current of a long PMOS (RP, 0.5u x 33u, gate at vss) and pulls the comparator's second stage low, and with it the flag high, while iref is below about 1.5 uA at typ. Without it an open iref left the flag held by leakage under overload.

## Ports

| Port | Kind | Range | Use |
|---|---|---|---|
| vdd, vss | supply | 2.7 V to 3.6 V | single supply |
| iref | current in | 10 uA into the pin | reference, master of the bias mirror |
| ix, iy | current in | +-(1 + m) 10 uA | rail-voltage and load-current sense |
| code1, code0 | logic in | 0 or vdd | m = 2 code1 + code0, static straps |
| flag | logic out | 0 or vdd | high while the product is above IB/2, drives one gate |
| pmon | current in | +-IB/5 | fifth-scale product, Ix Iy / (5 IB (1 + m)^2), held near vdd/2 |

## Results

The figures come from the CI run of commit 28d3d46 (`bash .ci/run` on a clean clone, which runs `signoff run` on all five configurations: 51 min 51 s of wall time and 393 min of CPU on this 8-core machine). Every cell is simulated from its extracted layout (capacitance only), so signoff calls the run extracted, and each of the five configurations reads SIGNOFF PASS. The model rows come from the model bench of the same run. The CI run of commit e35cf12, which changed only the docs, gave every row the same figure on a clean clone (47 min 33 s of wall time, 359 min of CPU), and the datasheet and the reference figures below are read from that run; `make model` and `make thd_curve` were run in its clone (Model). Inputs are fed from 20 Mohm, 1 pF Norton sources, and product errors and trip points are referred to the source currents, so the current that a source's own resistance takes at the pin counts as input; with a stiffer source the product error is larger, most at code 0. Mismatch rows use 30 fixed-seed samples and give mean - 3 sigma to mean + 3 sigma; they run at the first four lock corners. The [datasheet](doc/datasheet.rst) prints every figure of the same run with its tag, and the cells' DRC, LVS, LEF and own rows are in doc/layout.rst.

| Row | Limit | typ | slow_cold | fast_hot | fast_hot_low | slow_cold_fast_cap | From | Status |
|---|---|---|---|---|---|---|---|---|
| trip_point, code 3 (%) | 40 to 60 | 44.82 to 55.48 | 43.63 to 55.33 | 44.22 to 53.36 | 43.84 to 52.88 | not run | extracted | met |
| trip_point_code0 (%) | 40 to 60 | 45.33 to 56.82 | 43.86 to 56.43 | 43.04 to 53.16 | 42.65 to 52.58 | not run | extracted | met |
| trip_delay (ns) | at most 300 | 233.3 | 188.8 | 273.0 | 229.3 | 183.6 | extracted | met |
| hysteresis (%) | 3 to 8 | 4.8 | 4.7 | 5.0 | 5.0 | 4.7 | extracted | met |
| supply_shift (%) | at most 2 | 0.65 | 0.7 | 0.4 | 0.4 | 0.7 | extracted | met |
| bandwidth, Ix at zero, Iy at full scale, least of the corner and -40 C, 3.6 V (MHz) | at least 5 | 8.327 | 8.608 | 7.189 | 7.135 | 10.43 | extracted | met |
| quiescent_current (uA) | at most 280 | 267.6 | | | | | extracted | met |
| function_typical, worst code (%) | at most 4 | 2.168 (code 3) | | | | | extracted | met |
| function_corners, worst code (%) | at most 6 | 2.168 | 2.573 | 3.923 | 4.157 | 2.573 | extracted | met |
| loop_stability, least of the corner and, in the fast process, -40 C, 3.6 V (deg) | at least 45 | 53.00 | 53.55 | 51.80 | 51.80 | 52.13 | extracted | met |
| current_source_margin, codes 0 and 3 (mV) | at least 150 | | 178.7 / 178.7 | | | | extracted | met |
| model_trip_match (%) | at most 2 | 0.0001 | 0.0001 | 0.0001 | 0.0001 | 0.0001 | model | met |
| trip_sigma, code 3 (stretch, %) | at most 1.5 | 1.777 | 1.951 | 1.522 | 1.507 | not run | extracted | missed at every corner |
| trip sigma, code 0 (no row, %) | | 1.915 | 2.095 | 1.686 | 1.656 | not run | extracted, trip_point_code0 / 6 | |
| thd (stretch, %) | at most 1 | 0.373 | 0.267 | 0.796 | 0.758 | 0.267 | model | met |
| overload (own row), codes 0 and 3 | 0 wrong points | 0 | 0 | 0 | 0 | 0 | extracted | met |
| powerup (own row) | 0 mismatched cases | 0 | 0 | 0 | 0 | 0 | extracted | met |
| reference (own row) | 0 wrong states | 0 | 0 | 0 | 0 | 0 | extracted | met |
| thd_transistors (own row, %) | at most 1 | 0.558 | 0.572 | 0.948 | 0.806 | 0.436 | extracted, thd bench | met |
| model_trip_match_code0_iref (own row, %) | at most 2 | 0.403 | 0.400 | 0.00016 | 0.400 | 0.400 | model | met |
| core_function, core configuration (%) | at most 6 | 2.366 | 2.715 | 4.193 | 4.567 | | extracted | met |
| bias_copy_error, bias configuration (%) | at most 5 | 0.308 | 0.447 | 0.547 | 0.229 | | extracted | met |
| buffer_function, buffer configuration, codes 0 / 3 (%) | at most 6 | 1.421 / 0.536 | 0.845 / 0.269 | 5.882 / 2.806 | 5.591 / 2.758 | | extracted | met |
| comparator_hysteresis, comparator configuration (%) | 3 to 8 | 4.9 | 4.75 | 5.1 | 5.1 | | extracted | met |

The cell configurations run at the four corners of their lock files. The code-0 sigma has no row; it is the width of the trip_point_code0 row divided by six.

Four figures keep little in hand. The bandwidth falls under the plan's target of 8 MHz at fast_hot and fast_hot_low (7.19 and 7.14 MHz, the least of the corner and -40 C, 3.6 V), while the row's limit of 5 MHz is met. At fast_hot the trip delay keeps 27 ns to its limit, the THD of the transistors 0.05 % and the buffer's row at code 0 0.12 % (doc/layout.rst gives its cause). trip_sigma, a stretch row, is missed at every corner, by 0.5 % of its limit at fast_hot_low and by 30 % at slow_cold (doc/error_budget.rst gives the error budget by cell).

Against the last whole run with only the squarer pair and the subtractor drawn, drawing the bias, buffer and comparator cost the multiplier 1.9 to 3.6 MHz of bandwidth and added 29 ns to 39 ns of trip delay; the loop margins stayed above 50 degrees at every corner. doc/layout.rst sets both runs side by side, row by row at all five corners, with each cell's area and wiring capacitance, and Design failures, F92, gives the row orders of the buffer and comparator that brought the trip delay at fast_hot from 321.6 ns back under its limit.

The reference bench also gives figures for the datasheet, which are not rows. The leg's threshold is the pin current at which its output (lowref) crosses vdd/2, and the flag rise is the pin current at which the flag rises with zero inputs. Both come from a DC sweep of the pin from 10 uA down to zero, in the CI run of commit e35cf12:

| Figure (uA) | typ | slow_cold | fast_hot | fast_hot_low | slow_cold_fast_cap |
|---|---|---|---|---|---|
| leg threshold at the corner | 1.52 | 1.06 | 1.56 | 0.91 | 1.06 |
| leg threshold at -40 C, 3.6 V | 2.05 | 1.91 | 2.19 | 2.19 | 1.91 |
| leg threshold at 125 C, 2.7 V | 0.84 | 0.77 | 0.91 | 0.91 | 0.77 |
| flag rise at the corner, zero inputs | 2.81 | 1.11 | 5.99 | 1.87 | 1.11 |
| flag rise at -40 C, 3.6 V, zero inputs | 4.25 | 2.97 | 5.91 | 5.91 | 2.97 |
| flag rise at 125 C, 2.7 V, zero inputs | 1.29 | 0.87 | 1.87 | 1.87 | 0.87 |

With zero inputs the comparator raises the flag by itself before the leg takes over. On the second revision at fast_hot, its gain stage output (a) rose from 1.13 V to 1.43 V as iref fell from 10 uA to 6 uA, and the second stage's QN then sank more than QT supplied; we have not read those nodes again on this circuit, whose flag rise at fast_hot is the same 5.99 uA. That errs on the safe side, but there a reference 40 % low raises the flag at zero input.

Everything not met is listed with its reason in `signoff/pending`, which CI prints; it is empty now, and a stretch row such as trip_sigma is printed and gates nothing. The error budget, the quiescent current by branch, the layout, the corners and crossings, the review table and the notes on design failures are in `doc/`.

## Benches of our own

| Bench | Row | What it shows |
|---|---|---|
| loop | loop_stability | least phase margin of the two s2 servos and the four buffer loops (each side's low-voltage diode) at the nine plane points, at the corner and, in the fast process, at -40 C and 3.6 V too; a point without an operating point, with the flag on the side its product does not ask for, or with a dead loop is run again on the same path with another node shunt (1e10, 1e12, 1e11 ohm) and fails the bench after the last |
| bandwidth | bandwidth | -3 dB bandwidth from a 5 % step of Ix after a supply ramp, at the corner and at -40 C, 3.6 V, and the worst droop below 1 MHz |
| margin | current_source_margin | least VDS - Vdsat of every current source, at the nine plane points (each input at -FS, 0 and +FS) and the trip point (FS/2, FS), read at the end of a 4 us transient from each point's operating point, with the current, VDS and Vdsat of the device that sets it |
| core | core_function (core configuration) | the squarer pair and the subtractor through Norton sources and bench mirrors, worst product error over the 9 x 9 grid |
| bias | bias_copy_error (bias configuration) | a unit NMOS copy on iref and a unit PMOS copy on vbp, cascoded by vcn or vcp into vdd/2, against the 10 uA pin current |
| buffer | buffer_function (buffer configuration) | one buffer on the bias cell, each leg into a bench diode at the error nodes' level, leg current against 2k Iin / (1 + m) over +-FS in FS/20 steps at codes 0 and 3, in % of 2k IB |
| comparator | comparator_hysteresis (comparator configuration) | the comparator on the bias cell fed by a Norton current at ncmp, rising and falling thresholds of DC sweeps in 0.05 % steps, their difference in % of IB |
| overload | overload | flag high from 60 % of full scale (the top of the trip window) out to 2 FS on either input, with both inputs positive and both negative, and low over both quadrants of negative product within full scale |
| powerup | powerup | state after a 10 us supply ramp against a fresh DC operating point, inputs at zero and at the four plane corners, with the flag at the level the product asks for |
| reference | reference | flag after a supply ramp with a good iref (10 uA) and zero inputs (low), and with the pin open at zero and at full-scale inputs (high), at the corner and at -40 C, 3.6 V and 125 C, 2.7 V in the corner's process; the leg's threshold and the iref at which the flag rises, from a DC sweep of the pin down to zero |
| code_change | none | flag pulse width and product overshoot at pmon when code1 falls (code 3 to code 1) at Ix = 8 uA, Iy = 20 uA |
| thd | thd_transistors | THD of pmon with a full-scale sine on Ix (100 kHz for the row, the parameter freq) and Iy at full scale, over four periods at 2000 steps a period, from ngspice's fourier over the last period; the post script fails without a report, on a THD that is not a number, or on a fundamental away from the run's frequency or more than 20 % from IB/5 |

The margin bench reads the netlists and finds the current sources by one rule. A current source is a MOS whose gate is a mirror line or a bias line, and whose drain is not its gate. A mirror line is a net on which a diode-connected device of the same type sits anywhere in the block, and the bias lines are iref, vbn, vbp, vcn and vcp under whatever name each cell gives them. Cascodes are current sources by this rule. Code switches, inverters and the comparator's gain stages are not, and the bench lists every device it left out with the reason. A source that feeds nothing but the source of a device outside the rule (the comparator's starving sources, its hysteresis sink and the reference-good leg's iref copy RC, which feeds the source of its cascode RN) only carries current while that stage conducts, so it is judged only at points where that device is on and its drain sits more than a fifth of vdd from either rail (the comparator's decided high state sits about 0.4 V below vdd at 2.7 V).

The kit's operating point gives VDS and Vdsat as positive numbers for either device type, measured in the direction of conduction, and sets sdint to -1 for a device that conducts backwards. The bench takes VDS with that sign, so a reversed source reads far below zero.

The drawn cells are simulated extracted, where Magic names every finger as a device of its own (X0, X1, ...), in either order of drain and source, and adds dummies. The bench therefore gives each extracted device the drain and source of the schematic device of the same type on the same gate and pair of nets (build/netlist), drops a device whose drain and source are one net, and fails on a device that no schematic device matches. It prints the nets of the device that sets the figure, because its name no longer says which it is. The loop bench breaks the s2 feeds of the extracted squarer pair the same way, by gate and pair of nets.

## Model

model/vinpowertrip.va is an event-free Verilog-A model of the whole block, with the block's pins, for chip simulations and for records too long to run on transistors. Its scale IB is the current into iref. The product is a bicubic polynomial P(u, v) of the normalised pin currents behind one pole, and the decision is a bistable state s that runs from -1 (flag low) to +1 (flag high):

```
IB     = smooth maximum of Iref and ib/10
u, v   = sat(Ix / ((1 + m) IB)), sat(Iy / ((1 + m) IB))
dp/dt  = ((IB/ib)^-alpha P(u, v) - p) / tau_p                      p = Ip / IB
lim    = (Ilim/ib) (1 - exp((Irise - IB) / wrise))
ds/dt  = (tanh(k ib (p - lim + (Ihys/ib) (1 + s)/2)) - s) / tau_s
good   = (1 + tanh((Iref - Igood) / wgood)) / 2
flag   = vdd (1 - good (1 - s)/2)
```

Here ib is the pin current at which the model was fitted (9.99 uA from the fixture's 10 uA source), and sat(x) = x / (1 + (x/2)^8)^(1/8) is the identity within 0.05 % up to full scale and tends to 2 beyond twice full scale, because the polynomial is fitted only out to full scale. The floor keeps an open pin from dividing by zero. The limit and the hysteresis scale with IB, as every bias of the block does.

The product's gain rises slowly as IB falls (alpha is 0.04 to 0.08), so the trip falls by 1.4 % to 2.8 % of full scale from 10 uA to 5 uA (the model's own trips in the table below; at fast_hot the flag is high at 5 uA). Below that the comparator raises the flag by itself, which the limit's exponential carries. At typ, with zero inputs, the flag rises at 2.78 uA, and at 3 uA the trip has fallen to 26 %. At fast_hot the flag rises at 5.98 uA, so a reference 40 % low already raises it. At slow_cold the comparator keeps its limit until the reference-good leg takes over at 1.05 uA, and Irise is then zero. The reference-good term acts on the flag alone, so below Igood the flag is high whatever the product.

The hysteresis term only acts in the high state, as the comparator's switched leg does, so the rising crossing stays at the limit. Written as Ihys s it would centre the window on the limit, and at typ the model's rising crossing then moves from 50.2 % to 55.8 %. The model uses no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them and gets them wrong.

| Pin | In the model |
|---|---|
| ix, iy | a resistance rin to a voltage vin; the current that flows in, (V - vin)/rin, is the input |
| iref | a resistance rin_ref to a voltage vin_ref; the current that flows in is Iref |
| code1, code0 | read smoothly (tanh over 50 mV about half the supply), m = 2 code1 + code0 divides both inputs by 1 + m; 1 Gohm to vss |
| flag | vdd (1 - good (1 - s)/2) through 2 kohm |
| pmon | sinks IB p/5, as the block does, with 1 Gohm to half the supply |
| vdd | the quiescent current as a conductance, idd/vdd of the corner at IB = ib, scaled by IB/ib |

The polynomial is fitted at code 3 (c3_ij) and at code 0 (c0_ij). Codes 1 and 2 interpolate between the two fits linearly in 1/(1 + m), with weight 4m/(3(1 + m)) on the code-3 fit, which is 2/3 at code 1 and 8/9 at code 2. The code is read from the pins, so a code change during a run works. In a grid sweep of the block at codes 1 and 2 at typ, the interpolated model was within 0.13 % and 0.09 % of IB of pmon at every grid point, against 0.39 % and 0.22 % for an interpolation linear in m (Design failures, F56).

### Fit

The bench `model` (benches/model.tcl, with the fits in tools/fit.tcl) runs the block on transistors at one corner through the bench fixture, fits the model, compiles it with OpenVAF into its run folder and runs it through the same fixture. It fits codes 3 and 0 itself, so it must be run at code 3. Every parameter comes from that corner's runs:

| Parameter | From |
|---|---|
| c3_ij, c0_ij | least squares over the four-quadrant grid at codes 3 and 0 (9 x 9 points of pmon times 5), in the pin currents over (1 + m) ib, saturated as the model saturates them |
| rin, vin | a straight line through each input pin's voltage against its current over the code-3 grid |
| Ilim, Ihys, k | the product at the block's rising and falling crossings, from DC sweeps with 0.05 % steps near each crossing |
| tau_p | the -3 dB bandwidth with Ix at zero and Iy at full scale, first from the input node's pole, then over three model runs |
| tau_s | the 30 % to 70 % trip delay, over the same three model runs |
| ib, rin_ref, vin_ref | the pin current at the fit, and a straight line through the pin's voltage against its current from 10 uA down to 3 uA in the pin sweep with zero inputs |
| alpha | pmon against IB with Ix at half and Iy at all of the reference's full scale (the trip's operating point), from 10 uA down to 3 uA, relative to 10 uA, by least squares on logarithms |
| Irise, wrise | the pin current at which the flag rises in two DC sweeps of the pin from 10 uA down to 0.5 uA, one with zero inputs and one with Ix at a quarter and Iy at all of the reference's full scale, solved in closed form; where both rises lie within two steps (25 nA each) the leg sets them, and Irise is zero |
| Igood, wgood | the pin current at which the leg's output (lowref) crosses half the supply in the sweep with zero inputs, and its span from a quarter to three quarters of the supply |
| idd | the supply current at zero input |

We hold k Ihys at 40 at every corner, so the decision is bistable with plenty of margin. The tanh folds over slightly before Ip reaches the limit, and the limit and hysteresis are corrected for it in closed form, so the model's DC crossings land on the block's. The bench fails if the model's bandwidth or delay is still more than 2 % from the block's after the three runs, and if the model's flag is not high with the pin open (at zero and at full-scale inputs) or with 3 uA on the pin and Ix and Iy at 40 uA, 3.3 times that reference's full scale, where the block's flag is high too.

The bench then compares the model with the block at conditions it fits only in part:

| Figure | Condition, code 3 unless stated |
|---|---|
| trip_match_pct | the rising crossing, 10 uA into iref, in % of full scale (the locked row model_trip_match) |
| trip_match_code0_pct | the rising crossing at code 0, in % of its full scale |
| trip_match_iref5_pct, trip_match_iref3_pct | the rising crossing with 5 uA and 3 uA into iref, Iy at that reference's full scale (4 Iref) and Ix swept in 0.2 % steps, in % of that full scale; a flag already high at zero input reads 0 % |
| trip_match_worst_pct | the worst of the three above (our row model_trip_match_code0_iref, at most 2 %) |
| block_flag_rise_ua, model_flag_rise_ua | the pin current at which the flag rises with zero inputs |
| thd_pct | THD of the model's pmon with a full-scale 100 kHz sine on Ix and Iy at full scale (harmonics 2 to 10 over the last two whole periods, after 10 us; the stretch row thd) |

The trips at other references are checks at the reference's own full scale, because with Iy held at 40 uA the inputs of a 3 uA reference are 3.3 times its full scale, beyond the squarer loops, and the block's flag is then high from zero Ix at every corner (Design failures, F55). The model also prints its own trip at 2, 3, 5, 7, 10 and 12 uA (model_iref2_trip_pct to model_iref12_trip_pct), from which `make model` writes doc/model_trip_iref.rst and doc/model_trip_iref.png.

The bench writes every figure and the fitted parameters to parameters.txt in its run folder. One run took 78 s to 95 s of CPU at the lock corners with the core extracted (up to 125 s while the machine was shared), nearly all of it on transistors: the grids and trip sweeps at codes 3 and 0, the bandwidth, the two trips at other references, the three pin sweeps and the delay.

`make model` runs the bench at the five lock corners and writes build/model/parameters.md, a model card for each corner (build/model/vinpowertrip_CORNER.spice), the compiled model (build/model/vinpowertrip.osdi) and the table and plot of the trip against iref. Its last run was made on the circuit of commit 28d3d46 with every cell drawn, in the clean clone of the CI run of commit e35cf12, which changed only the docs (14.7 min of wall time with `JOBS=2`, beside `make thd_curve` for its first 4 min), and gave the figures below. The transistors' THD comes from the thd bench in that CI run, whose model rows (Results) are the same figures as this run's.

| Figure | typ | slow_cold | fast_hot | fast_hot_low | slow_cold_fast_cap |
|---|---|---|---|---|---|
| trip, block / model (%) | 49.98 / 49.97 | 49.27 / 49.27 | 48.62 / 48.62 | 48.23 / 48.22 | 49.27 / 49.27 |
| trip_match (%) | 0.0001 | 0.0001 | 0.0001 | 0.0001 | 0.0001 |
| trip at code 0, block / model (%) | 50.98 / 50.97 | 50.02 / 50.02 | 48.02 / 48.02 | 47.58 / 47.57 | 50.02 / 50.02 |
| trip at 5 uA, block / model (%), high: flag high from zero input | 47.50 / 47.50 | 46.50 / 46.50 | high / high | 47.10 / 46.90 | 46.50 / 46.50 |
| trip at 3 uA, block / model (%) | 25.50 / 25.90 | 44.50 / 44.90 | high / high | 45.70 / 46.10 | 44.50 / 44.90 |
| trip_match at code 0 (%) | 0.0001 | 0.0001 | 0.0002 | 0.0002 | 0.0001 |
| trip_match at 5 uA (%) | 0.0002 | 0.0000 | 0.0000 | 0.2001 | 0.0000 |
| trip_match at 3 uA (%) | 0.4034 | 0.3996 | 0.0000 | 0.3998 | 0.3996 |
| flag rise at zero input, block / model (uA) | 2.78 / 2.78 | 1.10 / 1.05 | 5.98 / 5.98 | 1.86 / 1.86 | 1.10 / 1.05 |
| hysteresis, block and model (%) | 4.85 | 4.75 | 5.00 | 4.95 | 4.75 |
| bandwidth at the corner, block and model (MHz) | 8.38 | 8.59 | 7.26 | 7.20 | 10.55 |
| trip delay, block and model (ns) | 233.3 | 188.8 | 273.0 | 229.2 | 183.6 |
| pmon, model against block, worst grid point, code 3 / code 0 (% of IB) | 0.05 / 0.04 | 0.05 / 0.03 | 0.28 / 0.20 | 0.26 / 0.21 | 0.05 / 0.03 |
| THD at 100 kHz, model (%) | 0.37 | 0.27 | 0.80 | 0.76 | 0.27 |
| THD at 100 kHz, transistors (%) | 0.56 | 0.57 | 0.95 | 0.81 | 0.44 |
| Ilim (uA) | 5.215 | 5.196 | 5.221 | 5.208 | 5.196 |
| Ihys (uA) | 0.567 | 0.554 | 0.584 | 0.582 | 0.554 |
| k (1/uA) | 70.55 | 72.24 | 68.51 | 68.69 | 72.24 |
| tau_p (ns) | 17.11 | 16.92 | 19.64 | 19.77 | 13.17 |
| tau_s (ns) | 302.4 | 238.4 | 358.0 | 294.9 | 235.1 |
| rin (kohm) | 6.11 | 5.55 | 7.24 | 7.33 | 5.55 |
| vin (V) | 1.688 | 1.390 | 1.844 | 1.392 | 1.390 |
| rin_ref (kohm) | 30.5 | 27.9 | 35.9 | 35.9 | 27.9 |
| vin_ref (V) | 0.755 | 0.848 | 0.631 | 0.631 | 0.848 |
| alpha | 0.079 | 0.083 | 0.038 | 0.043 | 0.083 |
| Irise / wrise (uA) | 2.779 / 0.251 | 0 | 5.977 / 0.447 | 1.858 / 0.182 | 0 |
| Igood / wgood (uA) | 1.509 / 0.477 | 1.049 / 0.269 | 1.556 / 0.541 | 0.903 / 0.272 | 1.049 / 0.269 |
| idd (uA) | 267.6 | 263.2 | 270.4 | 265.3 | 263.2 |

The trip match at 10 uA is close to zero by construction, because Ilim is placed on the block's crossing. That row catches a model whose equations, pins or fixture differ from the block's, such as the symmetric hysteresis above. The matches at code 0 and at other references lie within two steps of their sweeps (0.05 % and 0.2 %), so alpha, the code-0 fit and the limit's exponential hold there. slow_cold and slow_cold_fast_cap differ only in their capacitors, so every DC figure is the same at both. At slow_cold the model's flag rises with zero input at the leg's own threshold (1.05 uA), 0.05 uA before the block's, which the leg pulls before its output reaches half the supply.

In the CI run of commit 28d3d46 the model reads 0.37 % THD at typ where the transistors read 0.56 %, because the polynomial carries only the block's DC curve, and at fast_hot the model reads 0.80 % and the transistors 0.95 %. The thd_transistors row judges the transistors at 1 % at every corner. `make thd_curve` runs the thd bench at typ from 10 kHz to 2 MHz (doc/thd_curve.rst and doc/thd_curve.png). On the circuit of commit 28d3d46, with every cell drawn (`make thd_curve` in the clean clone of the CI run of commit e35cf12, which changed only the docs), it reads 0.40 % at 10 kHz, 0.56 % at 100 kHz and 1.45 % at 300 kHz, while at 1 MHz and 2 MHz the fundamental at pmon collapses to 0.15 uA and 0.64 uA of the product's 2 uA and no THD is read (Design failures, F91). The second revision read 3.2 % at 1 MHz with the fundamental in place. No row judges THD above 100 kHz, but a full-scale input faster than about 300 kHz is not multiplied by this revision.

### In a chip simulation

Run `make model` once. Include the card of the corner you want, which defines a subcircuit `vinpowertrip` with the block's pins, so it takes the place of the transistor netlist unchanged. Load the compiled model before the circuit is read, with `pre_osdi build/model/vinpowertrip.osdi` in a `.control` block or `osdi` in `.spiceinit`. Feed ix, iy and iref from Norton sources (the benches use 20 Mohm and 1 pF on the inputs, 100 Mohm and 1 pF on iref), never from ideal voltage sources, because the pins are resistances (about 6 kohm to about 1.7 V on the inputs, about 30 kohm to about 0.75 V on iref) and the model reads the current that flows in. A reference that falls or ramps moves the trip and, below the corner's flag rise, holds the flag high, as on transistors. model/example.sp is a whole deck that can be copied. It ramps Ix to full scale in 40 us with Iy at full scale and printed `trip_pct = 50.79` at typ with the card of the circuit of commit 28d3d46 (every cell drawn), where the block's DC trip is 49.98 %; the card of the second revision gave 50.71 % against a DC trip of 50.17 %. Near the crossing the state moves slowly, so a ramp runs on by about 0.2 uA before the flag switches, which is why the trip benches use DC sweeps.

## Sign-off

The project needs `signoff`, the group's sign-off tool, which must be on the PATH. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stay in `signoff/pending` the verdict is `SIGNOFF OPEN`.

### Planted faults

The faults check of each configuration plants a deliberate bug in a copy of the project, rebuilds what the bug touches and reruns one row or check at every corner, and the bug must turn an item that passes into one that fails. Each bug is a patch under tests/faults/. Every cell is simulated from its extraction, so a circuit fault makes the same slip in the cell's schematic and in its Magic script, LVS still matches, and the row has to catch it.

| Fault | Slip | Caught by | With the fault | Without |
|---|---|---|---|---|
| hysteresis_sink_width | the comparator's hysteresis sink XHS 2 um wide, the width of its switch XHW, in place of 1 um, in the schematic and the drawing | hysteresis, trip bench at the five lock corners | 10.4 % at typ (checked by hand with the trip bench; the faults check reruns it) | 4.8 % to 5.0 % (3 % to 8 %) |
| iref_master_finger | the bias cell's iref master diode XMN0 as one 5 um finger in place of two, in the schematic and the drawing, so every copy of iref doubles | quiescent_current, typ | 526.8 uA (checked by hand) | 267.6 uA (at most 280 uA) |
| loop_well_net | the well of the difference loop's M3 (XM3d) tapped to s2s in layout/squarer_pair.tcl in place of its own source s2d | LVS of the core configuration | s2s and s2d unmatched | clean |
| hysteresis_switch_gate | the gate of the comparator's hysteresis switch XHW drawn on the second stage's node b in place of flag, in layout/comparator.tcl | LVS of the comparator configuration | unmatched | clean |

The hysteresis fault moves a figure that the Verilog-A model carries (Ihys), and the trip point stays at 50.2 % at typ. The first two faults are entries of signoff/vinpowertrip.toml, the third of signoff/vinpowertrip_core.toml and the fourth of signoff/vinpowertrip_comparator.toml. They run with the rest of the sign-off, which is how CI runs them.

In a whole sign-off the faults check takes the items without a fault from the spec check's own results. Run with `--only faults`, the block's configuration must first run its whole specification without a fault on its share of the cores, and on 2 cores (`-j 2`, schematic cells, before the trip sweeps were shortened) that stopped at the tool's 60 min time-out. So the block's faults are run together with the spec check when they are run alone:

```
signoff run signoff/vinpowertrip.toml --only spec,faults
signoff run signoff/vinpowertrip_core.toml --only faults
```

A patch is applied by context, so it must be made again when the lines around its own change.

## Use

On a fresh machine with the chip image (ngspice, xschem, signoff and the IHP PDK under `$PDK_ROOT`):

```
make typ          # the whole block at typical: sweep at every code, then the trip
bash .ci/run      # installs what it needs, builds the netlists, runs the Tcl tests and the whole sign-off
```

`make test` is the test command that CI calls: it builds the netlists and the layout, runs the Tcl tests and our own kit-rule check, prints signoff/pending and runs the whole sign-off of all five configurations (the block, the core, the bias, the buffer and the comparator). The other targets, with what they write and their wall time on this 8-core machine:

| Target | Writes | Time |
|---|---|---|
| `make netlist` | build/netlist, the leaf netlists from the xschem schematics | seconds |
| `make layout` | build/layout, the five drawn cells from their Magic scripts, each with its LEF abstract (tools/lef.py) | 14 s |
| `make typ` | build/typ, the sweep at every code and the trip with 30 mismatch samples, at typ | 4.6 min |
| `make corners` | build/corners/table.md, every bench of the block at the five lock corners, one run folder each | 43.5 min with `JOBS=4` at four corners, on the second revision |
| `make core` | our own LU.b and wide-metal spacing check on every drawn cell, then the four cell configurations (core, bias, buffer, comparator): DRC, LVS, LEF, extraction, each one's bench and faults | about 2 min |
| `make signoff` | build/signoff, the whole sign-off of all five configurations (the block, the core, the bias, the buffer and the comparator) | about 52 min (51 min 51 s for the whole CI run of commit 28d3d46) |
| `make model` | build/model, the model fitted at the five lock corners, its parameter table, cards and compiled model, and doc/model_trip_iref.rst and .png (see Model) | 14.7 min with `JOBS=2` and every cell drawn, beside `make thd_curve` |
| `make thd_curve` | build/thd_curve, the thd bench at typ from 10 kHz to 2 MHz, and doc/thd_curve.rst and .png | 4.0 min with every cell drawn, two runs at a time |
| `make datasheet` | doc/datasheet.rst and its plots, from the last `make signoff` (see Datasheet) | 2.1 min at the five lock corners |
| `make pictures` | a picture of each drawn cell and one of all five at one scale, in doc/ | seconds |
| `make budget` | the error budget from the budget_op bench, on the schematic | under a minute |
| `make attribution` | the trip at typ with mismatch on one cell at a time, on the schematic | 19.0 min with `ATTRIBUTION_JOBS=3` |

`make corners` runs the sweep at every code, the trip at codes 3 and 0 with 30 mismatch samples, and the delay, supply, bandwidth, loop, margin, overload, powerup and reference benches at the five lock corners (margin and overload at codes 0 and 3, the others at code 3), each run in its own folder under build/corners with one thread. `CORNERS=slow_cold` narrows it to one corner, and `JOBS=2` limits the runs at once (the default is `nproc`). Its last whole run, on the second revision, and the last whole sign-off with only the core drawn are in doc/corners.rst.

The crossings outside the lock corners (ss hot at 2.7 V, ff cold at 3.6 V, ss cold at 3.6 V, the MIM capacitors at the opposite corner to the transistors, sf and fs) are in signoff/crossings.toml, which CI never reads. They are run by hand, for example `signoff sim signoff/crossings.toml overload --corner slow_hot --at code=3 --samples 0`.

## Datasheet

`make datasheet` writes doc/datasheet.rst and its plots (doc/datasheet_product.png, doc/datasheet_trip.png and doc/datasheet_bandwidth.png) from the last sign-off, so run `make signoff` first. The code_change bench has no row, so the sign-off skips it, and the target runs it at the five lock corners on the same netlists, two at a time (the whole target took 2.1 min with every cell drawn). The plots need gnuplot, which the target installs from Debian's gnuplot-nox when it is missing. The datasheet and its plots are committed, and each is made again whenever the sign-off changes.

The generator is tools/datasheet.tcl, which loads the shared readers in tools/datasheet/read.tcl and one file a section beside it. The readers take report.json, spec/values.csv and spec/table.md of a run, the configuration and the files it includes, signoff/pending and the figures that a bench printed into its run folder, and they give every figure its tag (model, schematic or extracted) and its printed form. The sections read:

| Section | File | Reads, in the block run unless stated |
|---|---|---|
| opening, ports and conditions | description.tcl | signoff/pending |
| Results | results.tcl | the rows of the block and core runs, at every corner of each |
| Bandwidth and loop stability | dynamics.tcl | bandwidth/CORNER_code_3/post.log and loop/CORNER_code_3/command.log |
| Current-source margin | margin.tcl | margin/CORNER_code_CODE/command.log at the corners and codes of current_source_margin |
| Distortion | distortion.tcl | the rows thd_transistors and thd, and doc/thd_curve.rst and .png |
| Error budget | budget.tcl | the trip-point sigma row, build/netlist and the committed budget operating points |
| Code change | code_change.tcl | the code_change runs of the target, with delay/CORNER_code_3/cells.spice for their netlists |
| Overload | overload.tcl | the row overload |
| Reference | reference.tcl | reference/CORNER_code_3/post.log |
| Model parameters, Trip against the reference | model.tcl | model/CORNER_code_3/parameters.txt, the model rows, and doc/model_trip_iref.rst and .png |
| Plots | plots.tcl | trip/typ_code_3/post.log and the plots of tools/plots.tcl |
| Layout | layout.tcl | the DRC and LVS items of the core run and doc/layout_CELL.png |

Each file has its own tcltest suite (tests/datasheet_read.test, tests/datasheet_results.test and so on, and tests/datasheet_write.test for the whole datasheet on a small project of three corners), which writes its reports into tests/cases.

The generator stops with a message and writes nothing when a report, a section of it or a figure it needs is missing or cannot be parsed, and when build/netlist is no longer what the sign-off simulated. It also stops where a bench disagrees with itself or with its row. The bandwidth and the phase margin must be the least of the conditions that the bench ran (the corner, and -40 C, 3.6 V, which the loop bench runs in the fast process only), the worst droop the most, the margin VDS - Vdsat of the device that sets it, and each of them the figure of its row.

Two more tables with their plots are made by tools/curves.tcl for the datasheet: doc/thd_curve.rst and doc/thd_curve.png from `make thd_curve`, and doc/model_trip_iref.rst and doc/model_trip_iref.png from `make model`. They are committed as well, and each says which target wrote it. The datasheet copies both tables and shows both plots, and it fails when either is missing, does not start with the line of its target, or gives the trip against iref at other corners than the block run. `make datasheet` does not run those targets, so run them again whenever a change moves the THD or the model.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/*.sch | the five leaf cells (xschem), each device with the reason for its size beside it |
| cells/vinpowertrip.spice | hand-written top level with the wiring estimates |
| layout/ | Magic Tcl scripts of the five leaf cells, one a cell, and their shared row procedures |
| benches/ | ngspice benches and their fixtures, and the command benches (loop, margin, model) and the attribution runs in Tcl |
| model/ | the Verilog-A model and an example deck |
| tools/ | Tcl measurement code, the model fit, the error budget, the datasheet (a file a section in tools/datasheet/) and its plots, the THD and trip-against-iref curves, and the KLayout scripts (EXTBlock, LEF abstracts, kit rules, layout pictures and the floorplan) |
| tests/ | tcltest suites; tests/cases holds the inputs they write, and tests/faults the planted faults |
| signoff/ | the locked limits, the block's configuration (kind models), one of kind analog for the core (squarer pair and subtractor), the bias, the buffer and the comparator, the crossings' and the pending list |
| doc/ | the datasheet (generated), error budget, quiescent current, layout, corners and crossings, design review, review runs and failure notes |
