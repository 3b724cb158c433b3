# Batch ngspice runs

namespace eval ::ngspice {}

# Run NAME.sp of a folder, keep NAME.log beside it, and return the log.
# ngspice exits with 0 when a control-section command fails, so an error
# line in the log fails the run too.
proc ::ngspice::run {folder name} {
    set status [catch {exec ngspice -b [file join $folder $name.sp] </dev/null 2>@1} log]
    set channel [open [file join $folder $name.log] w]
    puts $channel $log
    close $channel
    if {$status} {
        error "ngspice failed on $name.sp, see $name.log"
    }
    if {[regexp -nocase -line {^error\y.*$} $log line]} {
        error "$name.log: $line"
    }
    return $log
}
