# ----------------------------------------------------------------------
# pt.tcl   study cell, latch pair and PT-ratio study cases
# ----------------------------------------------------------------------

namespace eval tests::pt {}

proc tests::pt::cases {} {
    tests::python::cases pt [file join $tests::root tests test_pt.py]
}
