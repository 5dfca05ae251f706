# ----------------------------------------------------------------------------
# model_fit.tcl : model parameters from block responses
# ----------------------------------------------------------------------------

namespace eval fit {
    # Conductances and transconductances are read well below the first
    # pole, capacitances near the loop crossovers
    variable low_hz    1e3
    variable high_hz   10e6
    variable cin_hz    1e6
    variable cf_start  100e3

    # Noise corner from two points of the input-referred spectrum
    variable noise_low_hz  1e3
    variable noise_high_hz 1e6

    # Model parameter, printed figure, scale to the figure's unit
    variable figures {
        gm1          gm1_us            1e6
        ro1          ro1_mohm          1e-6
        c1           c1_pf             1e12
        fmirror      fmirror_mhz       1e-6
        itrim        itrim_na          1e9
        cc           cc_pf             1e12
        rz           rz_kohm           1e-3
        gm2          gm2_us            1e6
        ro2          ro2_kohm          1e-3
        c2           c2_pf             1e12
        vol          vol_v             1
        voh          voh_v             1
        en           en_nv             1e9
        fcorner      fcorner_khz       1e-3
        rf_high      rf_high_kohm      1e-3
        cf_high      cf_high_pf        1e12
        rforce_high  rforce_high_ohm   1
        rsense_high  rsense_high_kohm  1e-3
        cin_high     cin_high_pf       1e12
        rf_low       rf_low_kohm       1e-3
        cf_low       cf_low_pf         1e12
        rforce_low   rforce_low_ohm    1
        rsense_low   rsense_low_kohm   1e-3
        cin_low      cin_low_pf        1e12
        cout         cout_pf           1e12
    }

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ============================================================================
# Complex numbers as {real imaginary}
# ============================================================================

source [file join [file dirname [file normalize [info script]]] complex.tcl]
source [file join [file dirname [file normalize [info script]]] figures.tcl]
namespace eval fit {
    namespace import ::complex::*
}

proc fit::phase {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0])}]
}

# ============================================================================
# Tables written by wrdata
# ============================================================================

# Table of a run written with wr_singlescale and wr_vecnames: a dict with
# the SCALE and each of NAMES, complex when COMPLEX is 1
proc fit::read_table {path names complex {scale frequency}} {
    set table [figures::read_table $path $names [expr {$complex ? $names : {}}] {} $scale]
    if {$scale ne "scale"} {
        dict set table $scale [dict get $table scale]
        dict unset table scale
    }
    return $table
}

# Value of NAME at FREQUENCY, interpolated in log frequency between the two
# points around it; each part of a complex value on its own
proc fit::at {table name frequency} {
    set frequencies [dict get $table frequency]
    set values [dict get $table $name]
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "$frequency Hz lies outside the table of $name"
    }
    set upper 1
    while {[lindex $frequencies $upper] < $frequency} {
        incr upper
    }
    set lower [expr {$upper - 1}]
    set f1 [lindex $frequencies $lower]
    set f2 [lindex $frequencies $upper]
    set weight [expr {log($frequency / $f1) / log($f2 / $f1)}]
    set result {}
    foreach a [lindex $values $lower] b [lindex $values $upper] {
        lappend result [expr {$a + $weight * ($b - $a)}]
    }
    return $result
}

# First frequency at which VALUES passes through LEVEL, in either direction,
# interpolated in log frequency
proc fit::crossing {frequencies values level} {
    for {set index 1} {$index < [llength $values]} {incr index} {
        set a [expr {double([lindex $values [expr {$index - 1}]]) - $level}]
        set b [expr {double([lindex $values $index]) - $level}]
        if {$a == 0} {
            return [lindex $frequencies [expr {$index - 1}]]
        }
        if {($a < 0) != ($b < 0) || $b == 0} {
            set f1 [lindex $frequencies [expr {$index - 1}]]
            set f2 [lindex $frequencies $index]
            return [expr {$f1 * pow($f2 / $f1, $a / ($a - $b))}]
        }
    }
    error "no crossing of $level"
}

# ============================================================================
# Responses
# ============================================================================

# DC gain, dominant pole, gain-bandwidth and second pole of an open-loop
# response with positive DC gain. The second pole comes from the -135 degree
# point, corrected for the dominant pole as a two-pole response would be.
proc fit::open_loop {table name} {
    set frequencies [dict get $table frequency]
    set values [dict get $table $name]
    set first [lindex $values 0]
    set a0 [magnitude $first]
    if {$a0 == 0 || abs([phase $first]) > 0.2} {
        error "the lowest frequency of $name is not below its first pole"
    }

    set magnitudes {}
    set phases {}
    set previous 0.0
    foreach value $values {
        set angle [phase $value]
        while {$angle - $previous > acos(-1)} {
            set angle [expr {$angle - 2 * acos(-1)}]
        }
        while {$previous - $angle > acos(-1)} {
            set angle [expr {$angle + 2 * acos(-1)}]
        }
        lappend magnitudes [magnitude $value]
        lappend phases $angle
        set previous $angle
    }

    set f1 [crossing $frequencies $magnitudes [expr {$a0 / sqrt(2)}]]
    set pi [expr {acos(-1)}]
    set f135 [crossing $frequencies $phases [expr {-0.75 * $pi}]]
    set rest [expr {0.75 * $pi - atan($f135 / $f1)}]
    if {$rest <= 0} {
        error "the -135 degree point of $name lies within the first pole"
    }
    set f2 [expr {$f135 / tan($rest)}]
    return [dict create a0 $a0 f1 $f1 gbw [expr {$a0 * $f1}] f2 $f2]
}

# Resistance and capacitance of a series RC branch from its admittance
proc fit::series_rc {admittance frequency} {
    lassign [div {1 0} $admittance] resistance reactance
    if {$reactance >= 0} {
        error "branch is not capacitive at $frequency Hz"
    }
    return [list $resistance [expr {-1 / (2 * acos(-1) * $frequency * $reactance)}]]
}

# Pole of a mirror that carries half of a transconductance, from its value
# at FREQUENCY against its value at low frequency, taken as
# gm (1 + 1/(1 + jf/fmirror))/2
proc fit::mirror_pole {high low frequency} {
    set ratio [div $high $low]
    set rest [sub [mul {2 0} $ratio] {1 0}]
    set part [lindex [div {1 0} $rest] 1]
    if {!($part > 0)} {
        error "transconductance shows no mirror pole at $frequency Hz"
    }
    return [expr {$frequency / $part}]
}

# Capacitance of an admittance
proc fit::capacitance {admittance frequency} {
    return [expr {[lindex $admittance 1] / (2 * acos(-1) * $frequency)}]
}

# White level and flicker corner of an input-referred noise density, taken
# as en^2 (1 + fcorner/f) through two points
proc fit::noise {table name} {
    variable noise_low_hz
    variable noise_high_hz
    set low [expr {[lindex [at $table $name $noise_low_hz] 0] ** 2}]
    set high [expr {[lindex [at $table $name $noise_high_hz] 0] ** 2}]
    set product [expr {($low - $high) / (1.0 / $noise_low_hz - 1.0 / $noise_high_hz)}]
    set white [expr {$high - $product / $noise_high_hz}]
    if {$white <= 0 || $product < 0} {
        error "noise of $name does not fall as 1/f toward a white level"
    }
    return [list [expr {sqrt($white)}] [expr {$product / $white}]]
}

# ============================================================================
# Blocks
# ============================================================================

proc fit::positive {parameters names} {
    foreach name $names {
        if {![dict exists $parameters $name] || !([dict get $parameters $name] > 0)} {
            error "the fit gave no positive $name"
        }
    }
}

# OTA parameters from the admittance table, the noise table and the
# operating-point figures (itrim_na, swing_low_v, swing_high_v)
proc fit::ota {table noise figures} {
    variable low_hz
    variable high_hz
    variable cin_hz
    set omega [expr {2 * acos(-1) * $high_hz}]

    set cc_low [at $table y_cc $low_hz]
    set cc_high [at $table y_cc $high_hz]
    lassign [series_rc $cc_high $high_hz] rz cc

    set p [dict create]
    set gm1 [at $table y_gm1 $low_hz]
    dict set p gm1 [lindex $gm1 0]
    dict set p fmirror [mirror_pole [at $table y_gm1 $high_hz] $gm1 $high_hz]
    dict set p rz  $rz
    dict set p cc  $cc
    dict set p ro1 [expr {1 / [lindex [sub [at $table y11 $low_hz] $cc_low] 0]}]
    dict set p c1  [capacitance [sub [at $table y11 $high_hz] $cc_high] $high_hz]
    dict set p gm2 [lindex [add [at $table y21 $low_hz] $cc_low] 0]
    dict set p ro2 [expr {1 / [lindex [sub [at $table y22 $low_hz] $cc_low] 0]}]
    dict set p c2  [capacitance [sub [at $table y22 $high_hz] $cc_high] $high_hz]
    dict set p cinn [capacitance [at $table y_inn $cin_hz] $cin_hz]

    lassign [noise $noise en] en fcorner
    dict set p en $en
    dict set p fcorner $fcorner

    dict set p itrim [expr {[figure $figures itrim_na] * 1e-9}]
    dict set p vol [figure $figures swing_low_v]
    dict set p voh [figure $figures swing_high_v]
    if {[dict get $p voh] <= [dict get $p vol]} {
        error "output swing is empty"
    }

    positive $p {gm1 fmirror ro1 c1 cc rz gm2 ro2 c2 cinn en}
    return $p
}

# Open-loop figures of the OTA, measured and as the fitted model gives them
proc fit::ota_check {table parameters} {
    set measured [open_loop $table gain]
    dict with parameters {
        set a0 [expr {$gm1 * $ro1 * $gm2 * $ro2}]
        set gbw [expr {$gm1 / (2 * acos(-1) * $cc)}]
    }
    return [dict create \
        ota_a0_db    [expr {20 * log10([dict get $measured a0])}] \
        ota_gbw_mhz  [expr {[dict get $measured gbw] / 1e6}] \
        ota_p2_mhz   [expr {[dict get $measured f2] / 1e6}] \
        model_a0_db  [expr {20 * log10($a0)}] \
        model_gbw_mhz [expr {$gbw / 1e6}]]
}

# Feedback network of both ranges from its admittance table
proc fit::feedback {table} {
    variable low_hz
    variable cin_hz
    variable cf_start
    set p [dict create]
    foreach range {high low} {
        set current [at $table i_in_$range $low_hz]
        set node [at $table v_rng_$range $low_hz]
        set rf [lindex [div $node $current] 0]
        set rforce [lindex [div [sub {1 0} $node] [at $table i_force_$range $low_hz]] 0]

        # Cf is read at the corner of Rf and Cf, where it sets the bandwidth
        set start [capacitance [div [at $table i_in_$range $cf_start] [at $table v_rng_$range $cf_start]] $cf_start]
        if {!($start > 0) || !($rf > 0)} {
            error "the $range range has no positive Rf and Cf"
        }
        set corner [expr {1 / (2 * acos(-1) * $rf * $start)}]
        set cf [capacitance [div [at $table i_in_$range $corner] [at $table v_rng_$range $corner]] $corner]

        set sense_node [at $table v_sense_$range $low_hz]
        set rsense [lindex [div [sub {1 0} $sense_node] [at $table i_sense_$range $low_hz]] 0]
        set cin [capacitance [sub [at $table y_in_$range $cin_hz] [at $table i_return_$range $cin_hz]] $cin_hz]

        dict set p rf_$range $rf
        dict set p cf_$range $cf
        dict set p rforce_$range $rforce
        dict set p rsense_$range $rsense
        dict set p cin_$range $cin
        positive $p [list rf_$range cf_$range rforce_$range rsense_$range cin_$range]
    }
    return $p
}

# ============================================================================
# Figures
# ============================================================================

# Value of figure NAME in a list of "name = value" lines; missing or not a
# number is an error
proc fit::figure {figures name} {
    variable number_pattern
    set found [lsearch -inline -glob $figures "$name = *"]
    if {$found eq ""} {
        error "no figure $name"
    }
    set value [string trim [lindex [split $found =] 1]]
    if {![regexp $number_pattern $value]} {
        error "figure $name is not a number: $value"
    }
    return [expr {double($value)}]
}

# Model parameters as printed figures
proc fit::format_parameters {parameters} {
    variable figures
    set lines {}
    foreach {name figure scale} $figures {
        if {![dict exists $parameters $name]} {
            error "no parameter $name"
        }
        lappend lines [format "%s = %.6g" $figure [expr {[dict get $parameters $name] * $scale}]]
    }
    return $lines
}

# Model parameters read back from printed figures
proc fit::parse_parameters {figure_lines} {
    variable figures
    set parameters [dict create]
    foreach {name figure scale} $figures {
        dict set parameters $name [expr {[fit::figure $figure_lines $figure] / $scale}]
    }
    return $parameters
}

# Model card for one range
proc fit::card {name range parameters} {
    variable figures
    set lines [list ".model $name tia_channel range=$range"]
    foreach {parameter figure scale} $figures {
        lappend lines [format "+ %s=%.9g" $parameter [dict get $parameters $parameter]]
    }
    return [join $lines \n]
}

# Largest distance of YS from their least-squares line against XS
proc fit::line_deviation {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "a line needs three or more points in pairs"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread == 0} {
        error "the points share one abscissa"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $offset - $slope * $x))}]
    }
    return $worst
}

# Relative difference as a magnitude in percent
proc fit::error_pct {model transistor} {
    if {!($transistor > 0)} {
        error "transistor figure $transistor is not positive"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}
