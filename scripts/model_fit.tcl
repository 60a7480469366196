set pi [expr {acos(-1)}]

# FIGURES
# The figures that a log echoes as "name = number"; an error names any of $needed that is missing.
proc figures_of {lines needed} {
    set values {}
    foreach line $lines {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    foreach key $needed {
        if {![dict exists $values $key]} { error "no figure $key" }
    }
    return $values
}

# COMPLEX NUMBERS
# A complex number is a list {real imaginary}.
proc complex {values name} { list [dict get $values ${name}_re] [dict get $values ${name}_im] }
proc re {a} { lindex $a 0 }
proc im {a} { lindex $a 1 }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "division by complex zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc csub {a b} { list [expr {[re $a] - [re $b]}] [expr {[im $a] - [im $b]}] }

# PASS DEVICE
# From the drain current's response at 100 kHz to the gate (yog) and to the drain (yoo).
proc pass_fit {yog yoo omega} {
    dict create gm [expr {-[re $yog]}] gds [expr {-[re $yoo]}] \
        cgd [expr {[im $yog] / $omega}] cdb [expr {-([im $yoo] + [im $yog]) / $omega}]
}

# BOOSTER
# The gate current per volt of ve is y_hf + (y_dc - y_hf) / (1 + jf/booster_pole), behind the driver's
# pole. The driver's pole comes from the phase at 10 MHz, where the booster's path has faded, and the
# booster's pole and high-frequency level from the value at 100 kHz with the driver's pole divided out.
proc booster_fit {dc mid high} {
    set lag [expr {-atan2([im $high], [re $high])}]
    if {$lag <= 0 || $lag >= $::pi / 2} {
        error "the driver's phase at 10 MHz is [format %.1f [expr {-$lag * 180 / $::pi}]] degrees"
    }
    set driver_pole [expr {1e7 / tan($lag)}]
    set corrected [cmul $mid [list 1.0 [expr {1e5 / $driver_pole}]]]
    set x [expr {([re $corrected] - $dc) / [im $corrected]}]
    set hf [expr {[re $corrected] + [im $corrected] / $x}]
    if {$x <= 0 || $hf <= 0 || $hf >= $dc} {
        error "no booster pole below 100 kHz fits (dc $dc, level above it $hf)"
    }
    dict create booster_dc $dc booster_hf $hf booster_pole [expr {1e5 / $x}] driver_pole $driver_pole
}

# CURRENT BUFFER
# Cc's current per volt of vout is jwCc/(1 + jw tau); the share alpha of it reaches the gate beside Cgd's own.
proc buffer_fit {pin yvo cgd omega} {
    set inverse [cdiv {1.0 0.0} [cdiv $pin [list 0.0 $omega]]]
    set cc [expr {1.0 / [re $inverse]}]
    set tau [expr {[im $inverse] * $cc / $omega}]
    if {$cc <= 0 || $tau <= 0} { error "Cc's current does not lag at 100 kHz" }
    set share [cdiv [csub $yvo [list 0.0 [expr {$omega * $cgd}]]] $pin]
    dict create compensation_capacitance $cc buffer_pole [expr {1.0 / (2 * $::pi * $tau)}] buffer_gain [re $share]
}

# OUTPUT CAPACITOR
# Its impedance at 100 kHz is a resistor in series with the capacitor.
proc capacitor_fit {z omega} {
    if {[im $z] >= 0} { error "the output capacitor is not capacitive at 100 kHz" }
    dict create damping_resistance [re $z] load_capacitance [expr {-1.0 / ($omega * [im $z])}]
}

# SOFT START
# ramp = vin (1 - exp(-(t - ramp_delay)/tau)) from the times at which it crosses 0.1 and 0.3 V, after en.
proc ramp_fit {low high supply enable} {
    if {$high <= $low} { error "the ramp crosses 0.3 V before 0.1 V" }
    set tau [expr {($high - $low) / log(($supply - 0.1) / ($supply - 0.3))}]
    dict create ramp_time_constant $tau ramp_delay [expr {max(0.0, $low - $enable + $tau * log(1 - 0.1 / $supply))}]
}

# AGREEMENT
# The largest difference between two lists of figures in dB, taken pair by pair.
proc worst_difference {first second} {
    if {[llength $first] != [llength $second] || ![llength $first]} { error "the lists differ in length or are empty" }
    set worst 0.0
    foreach a $first b $second {
        if {![string is double -strict $a] || ![string is double -strict $b]} { error "not a number: $a, $b" }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}
