# ----------------------------------------------------------------------
# divide.tcl   divide rule and bench cross-checks
# ----------------------------------------------------------------------

namespace eval tests::divide {}

# The cross group runs signoff sim on the latch benches, so it needs
# the built cells
proc tests::divide::cases {} {
    tests::python::cases divide [file join $tests::root tests test_divide.py] {rule cross}
}
