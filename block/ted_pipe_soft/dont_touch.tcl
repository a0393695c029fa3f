# ============================================================================
# dont_touch.tcl    keep the ibslicegen row cells as drawn
# ============================================================================

set kept 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {[string match ted_* $master]} {
        $inst setDoNotTouch 1
        incr kept
    }
}
puts "dont_touch: $kept row cells"
if {$kept == 0} {
    error "dont_touch: no row cell found"
}
