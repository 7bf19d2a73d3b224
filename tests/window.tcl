# ----------------------------------------------------------------------
# window.tcl   hold and toggle window study cases
# ----------------------------------------------------------------------

namespace eval tests::window {
    variable script [file join $tests::root tests test_window.py]
}

proc tests::window::cases {} {
    variable script
    tests::python_cases window_study $script
}
