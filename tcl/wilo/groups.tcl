# Matched group lists

package require json::write

namespace eval wilo::groups {}

# Write the matched groups of a cell as JSON
#
# Each group is a dict of name, ring (p or n) and rows, and each row is a
# list of units {role {x1 y1 x2 y2}} in um, where role D marks a dummy.
proc wilo::groups::write {path cell groups} {
    json::write indented false
    set entries {}
    foreach group $groups {
        set rows {}
        foreach row [dict get $group rows] {
            set units {}
            foreach unit $row {
                lassign $unit role box
                set numbers [lmap value $box {format %.3f $value}]
                lappend units [json::write object role [json::write string $role] box [json::write array {*}$numbers]]
            }
            lappend rows [json::write array {*}$units]
        }
        lappend entries [json::write object \
            name [json::write string [dict get $group name]] \
            ring [json::write string [dict get $group ring]] \
            rows [json::write array {*}$rows]]
    }
    set channel [open $path w]
    puts $channel [json::write object cell [json::write string $cell] groups [json::write array {*}$entries]]
    close $channel
}
