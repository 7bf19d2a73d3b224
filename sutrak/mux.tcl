# ----------------------------------------------------------------------
# mux.tcl   CML 2:1 mux on the latch's stack
# ----------------------------------------------------------------------

# The A pair takes the tracking pair's place and the B pair the latching
# pair's. S_N's device feeds the A pair, so Y = S ? B : A.
namespace eval sutrak::mux {
    variable pins {
        upper   {A A_N}
        lower   {B B_N}
        select  {S_N S}
        out     {Y Y_N}
        inner   {APAIR BPAIR}
    }
}

proc sutrak::mux::devices {description library} {
    set result [sutrak::latch::resistors $description $library]
    set data [sutrak::devices::npn [sutrak::devices::role $description data $library]]
    dict set result track $data
    dict set result hold $data
    dict set result clock [sutrak::devices::npn [sutrak::devices::role $description select $library]]
    dict set result hold_clock [dict get $result clock]
    dict set result tail [sutrak::devices::npn [sutrak::devices::role $description tail $library]]
    return $result
}

proc sutrak::mux::draw {name description library figures} {
    variable pins
    return [dict get [sutrak::latch::stack mux [devices $description $library] $description $figures $pins] width]
}
