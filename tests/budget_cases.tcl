# Netlists and operating points of the budget suites, every device at a known size and point

# every device the budget reads, in five netlists of 10u x 10u devices
proc write_netlists {dir} {
    file mkdir $dir
    set table {
        bias {n xmn0 n xmn1 p xmp0}
        buffer {n xd11 n xl0n n xl1na n xl1nb n xo1n n xo2n
                p xd10 p xl0p p xl1pa p xl1pb p xo1p p xo2p p xnb n xpb}
        squarer_pair {n xn1 n xn2s n xn2d n xd3s n xc3s n xd3d n xc3d
                      p xm1 p xm2s p xm3s p xm4s p xm2d p xm3d p xm4d}
        subtractor {n xs1 n xi1 n xyn1 n xynd n xyno
                    p xpi p xp1 p xlim p xypd p xypo p xyp1}
        comparator {n xgb}
    }
    dict for {cell list} $table {
        set text ".subckt $cell a b\n"
        foreach {type name} $list {
            append text "[string toupper $name] a b a a sg13_hv_${type}mos w=10u l=10u ng=1 m=1\n"
        }
        append text ".ends\n"
        set path [file join $dir $cell.spice]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        lappend ::written $path
    }
}

# every device at 10 uA and 50 uS, so gm/I is 5 everywhere and both loops
# split evenly (g3 / (g3 + g4) = 0.5, g3 || g4 = 25 uS)
proc op_table {{skip {}} {override {}}} {
    set text "# synthetic\ncode 3\n"
    foreach inst {xbias xbx xby xsq xsub} list {
        {xmn0 xmn1 xmp0}
        {xd11 xl0n xl1na xl1nb xo1n xo2n xd10 xl0p xl1pa xl1pb xo1p xo2p}
        {xd11 xl0n xl1na xl1nb xo1n xo2n xd10 xl0p xl1pa xl1pb xo1p xo2p}
        {xn1 xn2s xn2d xd3s xc3s xd3d xc3d xm1 xm2s xm3s xm4s xm2d xm3d xm4d}
        {xs1 xi1 xyn1 xynd xyno xpi xp1 xlim xypd xypo xyp1}} {
        foreach dev $list {
            foreach {kind value} {ids 1e-05 gm 5e-05} {
                set name ${kind}_${inst}_$dev
                if {$name in $skip} {
                    continue
                }
                if {[dict exists $override $name]} {
                    set value [dict get $override $name]
                }
                append text "$name $value\n"
            }
        }
    }
    return $text
}
