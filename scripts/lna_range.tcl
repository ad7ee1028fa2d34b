# wac_lna over the specification's ranges, a study run outside CI: each request runs in a folder
# of its own and ends sized, refused at a named step, or crashed.

# Refused is a single line "wac_lna: step N: ..." on standard error; a wac_lna line without a
# step is an unnamed stop and counts as a crash.
proc Outcome {status stdout stderr} {
    set lines [split [string trim $stderr] \n]
    if {$status eq "0"} {
        if {[regexp {sizing\.json \(steps 1-7\): } $stdout]} {return [list sized "" ""]}
        return [list crashed "" "exit 0 without sizing.json"]
    }
    set last [lindex $lines end]
    if {[llength $lines] == 1 && [regexp {^wac_lna: step ([0-9]+): } $last -> step]} {
        return [list refused $step $last]
    }
    return [list crashed "" [expr {$last eq "" ? "exit $status with no message" : $last}]]
}

# M1's VDS against its characterisation
proc VdsDistance {stdout} {
    if {[regexp {M1's VDS at \S+ is ([0-9.]+) V; characterised at ([0-9.]+) V, [0-9]+ mV away(: the VDS loop cycled)?} $stdout -> vds1 vds cycle]} {
        return [list [format %.0f [expr {abs($vds1 - $vds) * 1e3}]] [expr {$cycle ne ""}]]
    }
    return [list "" ""]
}

# start one request
proc Launch {name request} {
    global out tclsh root running
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    # The shell runs the request in its folder and reports its exit status on the pipe.
    set command [list $tclsh [file join $root scripts wac_lna.tcl] {*}$request -out [file join $folder lna_core]]
    set channel [open |[list sh -c {cd "$1" && shift && "$@" >stdout.txt 2>stderr.txt; echo "status $?"} \
        sh $folder {*}$command] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list Finished $name $channel]
    dict set running $name [list $channel [clock milliseconds]]
}

# when a request's pipe closes
proc Finished {name channel} {
    global out running results
    append ::said($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel}] || ![regexp {status ([0-9]+)} $::said($name) -> status]} {
        set status "none"
    }
    set wall [expr {([clock milliseconds] - [lindex [dict get $running $name] 1]) / 1000.0}]
    dict unset running $name
    set folder [file join $out $name]
    set read [list apply {{path} {set c [open $path]; set t [read $c]; close $c; return $t}}]
    set stdout [{*}$read [file join $folder stdout.txt]]
    set stderr [{*}$read [file join $folder stderr.txt]]
    lassign [Outcome $status $stdout $stderr] outcome step message
    lassign [VdsDistance $stdout] mv cycle
    dict set results $name [list $outcome $step $wall $mv $cycle $message]
    puts [format "%-22s %-8s %5.1f s %s" $name $outcome $wall $message]
    set ::wake 1
}

# Stop here when sourced: the tests take only the procs above.
if {[file normalize [info script]] ne [file normalize $::argv0]} return

# options and defaults

set root [file dirname [file dirname [file normalize [info script]]]]
set options [dict create -out [file join $root build range] -jobs 3 -f0 {} \
    -vdd {1.10 1.20 1.30} -idd {2e-3 3.5e-3 5e-3}]
for {set k 0} {$k <= 20} {incr k} {dict lappend options -f0 [format %.4g [expr {1e9 + $k * 0.25e9}]]}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "lna_range: unknown option $key: expected [join [dict keys $options] {, }]"
        exit 2
    }
    dict set options $key $value
}
set out [file normalize [dict get $options -out]]
set jobs [dict get $options -jobs]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "lna_range: -jobs \"$jobs\" must be a whole number of 1 or more"
    exit 2
}
set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
file mkdir $out

# the request grid
set queue {}
foreach f0 [dict get $options -f0] {
    foreach vdd [dict get $options -vdd] {
        foreach idd [dict get $options -idd] {
            lappend queue [format "f%.2f_v%.2f_i%.1f" [expr {$f0 / 1e9}] $vdd [expr {$idd * 1e3}]] \
                [list -f0 $f0 -vdd $vdd -idd $idd -z0 50]
        }
    }
}

set tclsh [info nameofexecutable]
set running [dict create]
set results [dict create]
set start [clock milliseconds]

# run, JOBS at a time
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $jobs} {
        Launch [lindex $queue 0] [lindex $queue 1]
        set queue [lrange $queue 2 end]
    }
    vwait ::wake
}

# table and counts
set table [open [file join $out range.tsv] w]
puts $table "# written by scripts/lna_range.tcl: one wac_lna request a row"
puts $table [join {request outcome step wall_s vds_distance_mv vds_cycle message} \t]
set counts [dict create sized 0 refused 0 crashed 0]
set steps [dict create]
foreach name [lsort [dict keys $results]] {
    lassign [dict get $results $name] outcome step wall mv cycle message
    puts $table [join [list $name $outcome $step $wall $mv $cycle $message] \t]
    dict incr counts $outcome
    if {$outcome eq "refused"} {dict incr steps $step}
}
close $table
set total [dict size $results]
puts "\n$total requests in [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]] s, $jobs at a time: [join [lmap {k v} $counts {list $k $v}] {, }]"
dict for {step n} $steps {puts "  refused at step $step: $n"}
set distances [lmap {name r} $results {expr {[lindex $r 3] eq "" ? [continue] : [lindex $r 3]}}]
if {[llength $distances]} {
    puts "  M1's VDS against its characterisation: at most [tcl::mathfunc::max {*}$distances] mV; [llength [lmap {n r} $results {expr {[lindex $r 4] eq 1 ? 1 : [continue]}}]] ended on a cycle"
}
puts "table: [file join $out range.tsv]"
exit [expr {[dict get $counts crashed] > 0}]
