# ----------------------------------------------------------------------
# wiring.tcl   node capacitance split cases
# ----------------------------------------------------------------------

namespace eval tests::wiring {}

proc tests::wiring::cases {} {
    tests::python::cases wiring [file join $tests::root tests test_wiring.py]
}
