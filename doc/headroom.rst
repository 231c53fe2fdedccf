Headroom at 2.7 V, -40 C, ss
============================

Each stack of a cell at slow_cold (ss, 2.7 V, -40 C): what it needs between the rails, and what the operating points give. A current source needs VDS - Vdsat >= 150 mV (row current_source_margin). The margins come from the margin bench, which takes every plane point (each input at -FS, 0 and +FS) and the trip point:

    signoff sim signoff/vinpowertrip.toml margin --corner slow_cold --at code=0 --samples 0 -j 1 --out /tmp/buffer/m0
    signoff sim signoff/vinpowertrip.toml margin --corner slow_cold --at code=3 --samples 0 -j 1 --out /tmp/buffer/m3

(margins.txt and margin.log in the run folder give every device at every point). The voltages below are the y buffer's operating points at Iy = -FS, 0 and +FS with Ix = 0. The x buffer reads the same at the same input.

Buffer
------

Each buffer has three stacks. The core units (XD11 NMOS, XD10 PMOS, and the code legs that join them) are low-voltage diodes. The drain of a unit (dn, dp) is no longer its gate. A follower of the same type, XNC or XPC, has its source on the units' drains and its drain on their gate line (gn, gp). The follower's gate is the gate line shifted by Ib R (Ib = IB/10 from XNB or XPB, R = 16 x 50u of rppd, about 0.4 V), so dn = gn - (VGS of XNC - Ib RN) and dp = gp + (VSG of XPC - Ib RP). The follower's VGS falls with temperature by about 2 mV/K and Ib R does not. The shift is therefore about 0.45 V at -40 C, where it is needed, and near zero at 125 C, where the units' VGS - Vdsat at low current is only about 0.3 V. The units then stay saturated at every corner of the hot crossings too (sf, fs and ff at 125 C and 2.7 V, checked on operating points at the three Iy points).

.. list-table:: Buffer stacks at slow_cold
   :header-rows: 1

   * - Stack
     - Between the rails
     - Needs
     - Gives (code 0 / code 3)
   * - class-AB input stack, +FS (FP carries the input)
     - VSD of XD10 at its low current, VDS of XFN and XFP, VDS of XD11 at full current
     - XD11 and XFP each Vdsat + 0.15 V: 0.65 V and 0.30 V (code 0), 0.61 V and 0.38 V (code 3)
     - XD11 0.88 V against Vdsat 0.50 V, XFP 0.57 V against 0.15 V (code 0); XD11 0.83 V against 0.46 V, XFP 0.78 V against 0.23 V (code 3)
   * - class-AB input stack, -FS (FN carries the input)
     - VSD of XD10 at full current, VDS of XFN and XFP, VDS of XD11 at its low current
     - XD10 and XFN each Vdsat + 0.15 V: 0.41 V and 0.30 V (code 0), 0.38 V and 0.37 V (code 3)
     - XD10 0.57 V against 0.26 V, XFN 0.81 V against 0.15 V (code 0); XD10 0.54 V against 0.23 V, XFN 0.97 V against 0.22 V (code 3)
   * - low-voltage diode at the units' lowest current (code 3, the follower of the other side carries 0.06 uA)
     - unit VDS = VGS - shift; follower VDS = shift
     - unit Vdsat + 0.15 V (0.28 V); follower Vdsat + 0.15 V (0.24 V)
     - XD11 0.39 V against 0.13 V, XNC 0.37 V against 0.09 V; XD10 0.31 V against 0.09 V at +FS, XPC 0.47 V against 0.09 V
   * - class-AB bias stack (unchanged)
     - XBT (IB/2 source), XBN diode, XBP diode, XBB (IB/2 sink), vmid at 1.378 V
     - XBT 0.41 V, XBB 0.49 V
     - XBT 0.54 V against Vdsat 0.26 V (282 mV), XBB 0.52 V against 0.34 V (179 mV)
   * - leg outputs (O1P over O1CP into es, O2P over O2CP into ed or ncmp, O1N and O2N from es, ed or ysn)
     - PMOS leg and its vcp cascode over the error node or ncmp; NMOS leg under it
     - each Vdsat + 0.15 V
     - least XO2N 208.3 mV (code 0) and 249.6 mV (code 3), XO2CP 244.8 mV (code 3, y buffer at (-FS, +FS)), XO1N 241.9 mV

The least margin of every buffer device at slow_cold is 178.7 mV (XBB, the bias stack, which did not change). Before the change the followers read -22.0 mV (XFP, code 0), 83.7 mV (XFP, code 3) and 109.0 mV (XFN, code 0), and the y buffer's XO2CP 130.1 mV (code 3). XO2CP gains because O2P now always carries 2.5 Ib over the units, so the cascode's VSG and with it o2q rise. The bias stack's XBB, at 179 mV, leaves 29 mV for any move of vmid downwards.

The shift cannot be a plain VGS, as the plan's source follower was. A unit at 10 nA (code 3, the off side of the class-AB pair) has VGS - Vdsat of 0.53 V at slow_cold and 0.17 V at fast_hot, so a shift must stay under about 0.38 V cold and near zero hot, while a PMOS follower's VSG is 0.8 V to 0.9 V cold. A diode-connected NMOS in place of the resistor gives a shift that is the difference of two VGS. That meets slow_cold, but it does not fall with temperature, and on operating points the units went 65 mV to 195 mV into triode at low current at 125 C (ff, sf and fs at 2.7 V).
