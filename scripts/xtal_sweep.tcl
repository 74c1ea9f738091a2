# Model start-up against injection error and against the crystal's motional parameters

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/xtal_sweep.tcl PARAMETER_FILE"
    exit 2
}
set parameters [model::read_parameters [lindex $argv 0]]

set crystal [dict create]
foreach argument $parameters {
    regexp {^\+(\w+)=(.*)$} $argument -> name value
    dict set crystal $name $value
}
foreach name {lm cm rm} {
    if {![dict exists $crystal $name]} {
        error "the parameter file must give the bench crystal's $name"
    }
}

set output [file join $root build xtal-sweep]
file mkdir $output
model::build

# The file's own max_cycles, if any, wins over this one
set base [list +max_cycles=10000 {*}$parameters +noiseless=1]
set max_cycles 10000
foreach argument [model::arguments {*}$base] {
    regexp {^\+max_cycles=(.*)$} $argument -> max_cycles
}

proc write_csv {path header rows} {
    set channel [open $path w]
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

# Injection error
set errors {}
for {set error -6000} {$error <= 6000} {incr error 500} {
    lappend errors $error
}
set lists {}
foreach error $errors {
    lappend lists [list {*}$base +force_error_ppm=$error]
}
set rows {}
foreach error $errors figures [model::run_all $lists] {
    lappend rows [list $error [dict get $figures startup_cycles] [dict get $figures im_end_ua] \
        [dict get $figures energy_nj]]
}
write_csv [file join $output error.csv] {error_ppm startup_cycles im_end_ua energy_nj} $rows
puts "injection error: [llength $rows] points"

# Motional parameters, each from half to twice the bench crystal, with the line's own period
# and with the error forced to either end of the widened range
set factors {0.5 0.71 1 1.41 2}
set cases {{} +force_error_ppm=5800 +force_error_ppm=-5800}
foreach name {lm cm rm} {
    set lists {}
    foreach factor $factors {
        set value [expr {$factor * [dict get $crystal $name]}]
        foreach case $cases {
            lappend lists [list {*}$base +$name=$value {*}$case]
        }
    }
    set runs [model::run_all $lists]
    set rows {}
    foreach factor $factors {
        set value [expr {$factor * [dict get $crystal $name]}]
        set line [lindex $runs 0]
        set row [list $factor $value [dict get $line code_error]]
        if {[dict exists $line inj_error_ppm]} {
            lappend row [dict get $line inj_error_ppm]
        } else {
            lappend row NaN
        }
        foreach figures [lrange $runs 0 2] {
            lappend row [dict get $figures startup_cycles]
        }
        lappend rows $row
        set runs [lrange $runs 3 end]
    }
    write_csv [file join $output $name.csv] \
        {factor value code_error inj_error_ppm startup_line startup_plus_5800 startup_minus_5800} $rows
    puts "$name: [llength $rows] points"
}

set picture [file join $root doc xtal_sweep.png]
exec gnuplot -e "data='$output'; picture='$picture'; max_cycles=$max_cycles" \
    [file join $root scripts xtal_sweep.gp]
puts "wrote $picture"
