# ----------------------------------------------------------------------------
# range_plot.tcl : range change plot of the typical channel
# ----------------------------------------------------------------------------
# Runs the range bench at tt and writes doc/plots/range_change_tt.png with
# gnuplot (make range-plot). An argument names the folder of an earlier
# `signoff sim signoff/tia.toml range --corner tt --out FOLDER` run instead.

if {[llength $argv] > 0} {
    set out [lindex $argv 0]
} else {
    set out build/range_plot
    file delete -force $out
    exec signoff sim signoff/tia.toml range --corner tt --samples 0 --out $out >@ stdout 2>@ stderr
}
set found [glob -nocomplain [file join $out spec range tt range_wave.dat]]
if {[llength $found] != 1} {
    error "no range_wave.dat of a tt run under $out"
}
set data [lindex $found 0]
file mkdir doc/plots

# Column of each signal, from the wrdata header
set channel [open $data r]
set header [gets $channel]
close $channel
set index 0
foreach name [regexp -all -inline {\S+} $header] {
    regsub {^v\((.*)\)$} $name {\1} name
    set column($name) [incr index]
}
foreach name {range ready fhi flo shi slo out2} {
    if {![info exists column($name)]} {
        error "no $name in $data"
    }
}

# Logic traces stacked, each scaled to its 1.8 V level
set traces {}
set labels {}
set offset 0
foreach name {slo shi flo fhi ready range} {
    lappend traces "'$data' using (\$1*1e6):(\$$column($name)/1.8*0.8+$offset) skip 1 with lines lw 2 notitle"
    lappend labels "'[string toupper $name]' $offset.4"
    incr offset
}

exec gnuplot << "
set terminal pngcairo size 640,400 font ',10'
set output 'doc/plots/range_change_tt.png'
set multiplot layout 2,1 title 'Range changes at 5 uA driven by range\\_ctrl, tt, 1.8 V, 27 C'
set grid
set xrange \[0:8.1\]
set lmargin 10
set rmargin 3
set ylabel 'OUT (V)'
set format x ''
plot '$data' using (\$1*1e6):$column(out2) skip 1 with lines lw 2 notitle
set format x '%g'
set xlabel 'time (us)'
unset ylabel
set yrange \[-0.2:6\]
set ytics ([join $labels {, }])
plot [join $traces {, }]
unset multiplot
"
puts "wrote doc/plots/range_change_tt.png"
