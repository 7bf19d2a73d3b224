# ----------------------------------------------------------------------
# pt.tcl   study cell, latch pair and PT-ratio study cases
# ----------------------------------------------------------------------

namespace eval tests::pt {
    variable script [file join $tests::root tests test_pt.py]
}

proc tests::pt::cases {} {
    variable script
    tests::python_cases pt_study $script
}
