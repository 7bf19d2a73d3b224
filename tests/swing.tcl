# ----------------------------------------------------------------------
# swing.tcl   swing study cases
# ----------------------------------------------------------------------

namespace eval tests::swing {}

proc tests::swing::cases {} {
    tests::python::cases swing [file join $tests::root tests test_swing.py]
}
