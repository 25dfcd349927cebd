# The verdict of a signoff run, and what failed in it, in a few lines from its log
namespace eval verdict {}

# Lines for one configuration: its verdict line, and where it did not pass (a non-zero exit
# or a verdict other than PASS and OPEN), each failed or erred check with its items that are
# not on the pending list. A log with no verdict line gives its last lines instead.
proc verdict::summary {config text status} {
    set lines [split [string trimright $text] \n]
    set verdict [lsearch -inline -regexp $lines {^SIGNOFF }]
    if {$verdict eq ""} {
        return [list "$config: no verdict (exit $status); its log ends:" \
            {*}[lmap line [lrange $lines end-4 end] {string cat "  " $line}]]
    }
    set result [list "$config: $verdict"]
    if {!$status && [regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]} { return $result }
    foreach line $lines {
        if {[regexp {^(FAIL|ERROR)\s} $line]
                || ([regexp {^\s+(fail|error)\s} $line] && ![string match {*\[open: *} $line])} {
            lappend result "  [string trim $line]"
        }
    }
    return $result
}
