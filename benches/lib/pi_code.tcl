# Interpolator controls for a code from 0 to 63. Returns a dict of logic levels keyed by
# control net: even_s0 even_s1 odd_s0 odd_s1 wa1..wa8 wb1..wb8.
proc pi_code {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "pi_code: code must be an integer from 0 to 63, got '$code'"
    }
    set segment [expr {$code / 8}]
    set k [expr {$code % 8}]

    if {$segment % 2 == 0} {
        set even [expr {$segment / 2}]
        set odd [expr {$segment / 2}]
        set weight_b $k
    } else {
        set odd [expr {($segment - 1) / 2}]
        set even [expr {(($segment + 1) / 2) % 4}]
        set weight_b [expr {8 - $k}]
    }
    set weight_a [expr {8 - $weight_b}]

    set controls [dict create \
        even_s0 [expr {$even & 1}] even_s1 [expr {$even >> 1}] \
        odd_s0 [expr {$odd & 1}] odd_s1 [expr {$odd >> 1}]]
    for {set unit 1} {$unit <= 8} {incr unit} {
        dict set controls wa$unit [expr {$unit <= $weight_a}]
        dict set controls wb$unit [expr {$unit <= $weight_b}]
    }
    return $controls
}
