# ACCESS POINTS
proc pins_without_access {} {
    set missing {}
    foreach inst [[ord::get_db_block] getInsts] {
        foreach iterm [$inst getITerms] {
            set net [$iterm getNet]
            if {$net eq "NULL" || [$net isSpecial] || [$iterm getSigType] in {POWER GROUND}} continue
            if {![llength [$iterm getPrefAccessPoints]]} {
                lappend missing "[$inst getName]/[[$iterm getMTerm] getName]"
            }
        }
    }
    return $missing
}

# The global route step stored an access point on every pin it routed, and the router reuses them. A cell
# placed after that step's pin access, such as an antenna diode, has none and would stop the router with
# DRT-0218, so the router then computes pin access itself. Every call is checked, because the antenna
# repair after the first route can insert diodes.
rename detailed_route stock_detailed_route
proc detailed_route {args} {
    set args [lsearch -all -inline -not -exact $args -no_pin_access]
    set missing [pins_without_access]
    if {[llength $missing]} {
        puts "pin access: computed again, [llength $missing] connected pins have no stored access point\
              ([join [lrange $missing 0 4] {, }][expr {[llength $missing] > 5 ? ", ..." : ""}])"
    } else {
        puts "pin access: stored access points reused"
        lappend args -no_pin_access
    }
    stock_detailed_route {*}$args
}

# FIRST ROUTE
# The flag also goes into the arguments, so that the logged command shows it.
if {[env_var_exists_and_non_empty DETAILED_ROUTE_ARGS] && ![llength [pins_without_access]]} {
    append ::env(DETAILED_ROUTE_ARGS) " -no_pin_access"
}
