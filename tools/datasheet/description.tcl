# Opening of the datasheet: the design, its ports and its operating conditions

proc ::vptdatasheet::description {pending} {
    variable ib
    set text {vinpowertrip datasheet
======================

vinpowertrip is an over-power trip for the 3.3 V power-management chips of IHP SG13G2. It multiplies a current sensed from the rail voltage (Ix) by a sensed load current (Iy) and asserts ``flag`` while their product is above a limit of IB/2, where IB = 10 uA comes from the reference pin. Every device is an sg13_hv MOS.

The product is formed in current mode with the quarter-square identity. Two class-AB input buffers divide each input by 1 + m, where m = 2 code1 + code0, and feed the sum and the difference of the inputs to two up-down MOS translinear squarers, which share one biased device. A cascoded subtractor nets the squarer outputs against a bias-mirror copy of IB/2, and a push-pull current comparator, whose hysteresis leg is switched in while the flag is high, drives ``flag`` through an inverter. A fifth-scale copy of the product is brought out at ``pmon`` for test.

Full-scale input is (1 + m) IB and full-scale product is IB, so the product is Ix Iy / (IB (1 + m)^2), and every percentage in this datasheet is of the full-scale product. The trip point is the rising crossing with Iy at full scale and Ix ramped, and it lies at 100 Ix / ((1 + m) IB) per cent. For example, at code 3 and Iy = 40 uA the flag rises near Ix = 20 uA.

Ports
-----

}
    append text [list_table {Port Direction Range Use} {
        {"vdd, vss" supply "2.7 V to 3.6 V" "single supply"}
        {iref "current in" "10 uA into the pin" "reference, master of every bias"}
        {"ix, iy" "current in" "+-(1 + m) 10 uA" "rail-voltage and load-current sense inputs"}
        {"code1, code0" "logic in" "0 or vdd" "range code m = 2 code1 + code0, static straps"}
        {flag "logic out" "0 or vdd" "high while the product is above IB/2, drives one gate"}
        {pmon "current in" "+-IB/5" "fifth-scale product Ix Iy / (5 IB (1 + m)^2), positive into the pin, held near vdd/2"}
    }]
    append text {
Operating conditions
--------------------

}
    append text [list_table {Condition Range Typical} {
        {"supply, vdd to vss" "2.7 V to 3.6 V" "3.3 V"}
        {temperature "-40 C to 125 C" "27 C"}
        {"reference current into iref (IB)" "10 uA" "10 uA"}
    }]
    append text "\nEvery bias of the block, the limit and the hysteresis leg included, is a copy of the reference current, so the limit, the full scale and the hysteresis all scale with IB."
    foreach entry $pending {
        if {[lindex $entry 0] eq "reference_good_leg"} {
            append text " The reference-good leg is not built yet (open item reference_good_leg), so with iref open the flag is held by leakage alone and is not defined."
        }
    }
    append text " The input range is set by the code pins:\n\n"
    set rows {}
    foreach code {0 1 2 3} {
        set scale [expr {(1 + $code) * $ib * 1e6}]
        lappend rows [list [expr {$code >> 1}] [expr {$code & 1}] $code \
            "+-[fmt $scale]" [fmt [expr {$scale / 2}]]]
    }
    append text [list_table {code1 code0 m "Full-scale Ix and Iy (uA)" "Ix at the trip point, Iy at full scale (uA)"} $rows]
    return $text
}
