# ----------------------------------------------------------------------
# window.tcl   hold and toggle window study cases
# ----------------------------------------------------------------------

namespace eval tests::window {}

proc tests::window::cases {} {
    tests::python::cases window [file join $tests::root tests test_window.py]
}
