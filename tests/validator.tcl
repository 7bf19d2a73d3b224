# ----------------------------------------------------------------------
# validator.tcl   description checks through the synthesiser
# ----------------------------------------------------------------------

namespace eval tests::validator {
    variable stale "stale file left by the test setup\n"

    # Expected outcome of each description in tests/cases: reject KEY RULE,
    # accept (gets past the validator), built MESSAGE, or drawn
    variable cases {
        latch_no_topology   {reject topology  missing}
        latch_no_itail      {reject itail_ua  missing}
        latch_no_swing      {reject swing_mv  missing}
        latch_no_pt         {reject pt        missing}
        latch_no_drive      {reject drive     missing}
        latch_pt_zero       {reject pt        {'0' must lie in 0 < pt <= 1}}
        latch_pt_above_1    {reject pt        {'1.01' must lie in 0 < pt <= 1}}
        latch_swing_149     {reject swing_mv  {149 is outside 150 to 350}}
        latch_swing_150     {accept}
        latch_swing_350     {accept}
        latch_swing_351     {reject swing_mv  {351 is outside 150 to 350}}
        latch_ptswing_99    {reject pt        {is below 100}}
        latch_ptswing_100   {accept}
        latch_itail_249     {reject itail_ua  {249 is outside 250 to 25000}}
        latch_itail_25001   {reject itail_ua  {25001 is outside 250 to 25000}}
        latch_drive_0       {reject drive     {0 is outside 1 to inf}}
        latch_unknown_key   {reject colour    {unknown key}}
        latch_pt_half       {drawn}
        latch_nx_unknown_role {reject nx      {'gain' is not a device role}}
        latch_nx_select     {reject nx        {topology latch has no select devices}}
        latch_nx_0          {reject nx        {hold '0' is not a whole number from 1 to 10}}
        latch_nx_11         {reject nx        {clock '11' is not a whole number from 1 to 10}}
        latch_nx_word       {reject nx        {hold 'two' is not a whole number}}
        latch_nx_fraction   {reject nx        {hold '2.5' is not a whole number}}
        latch_nx_odd        {reject nx        {is not a list of roles and emitter counts}}
        latch_nx_twice      {reject nx        {names a role twice}}
        latch_nx_1_10       {accept}
        latch_hold_clock_0  {reject nx        {hold_clock '0' is not a whole number from 1 to 10}}
        latch_hold_clock_11 {reject nx        {hold_clock '11' is not a whole number from 1 to 10}}
        latch_nx_roles      {drawn}
        mux_pt              {reject pt        {only latches take a PT ratio}}
        mux_nx_hold         {reject nx        {topology mux has no hold devices}}
        mux_nx_hold_clock   {reject nx        {topology mux has no hold_clock devices}}
        mux_nx_roles        {drawn}
        efpair_nx_0         {reject ef_nx     {'0' is outside 1 to 10}}
        efpair_nx_11        {reject ef_nx     {'11' is outside 1 to 10}}
        efpair_nx_1_10      {drawn}
        efpair_nx_three     {reject ef_nx     {needs 2 entries, one per follower}}
        efpair_no_sink      {reject ef_sink   missing}
        efpair_sink_other   {reject ef_sink   {'current' is not one of source, resistor}}
        efpair_nx_tail      {reject nx        {topology efpair has no tail devices}}
        efpair_resistors    {drawn}
        latch_ef_nx         {reject ef_nx     {topology latch has no emitter followers}}
        driver_no_itail     {reject itail_ua  missing}
        driver_nx_hold      {reject nx        {topology driver has no hold devices}}
        driver_pt           {reject pt        {only latches take a PT ratio}}
        driver_half_current {drawn}
        unknown_topology    {reject topology  {'flipflop' is not one of}}
        garbled_braces      {reject file      {not a readable Tcl description}}
        no_dict             {reject file      {does not return a dict}}
        absent              {reject file      {no description at}}
    }
}

proc tests::validator::cases {} {
    variable cases
    dict for {name expected} $cases {
        tests::declare $name
        if {[catch {queue $name $expected} reason]} {
            tests::record $name "setup: $reason" 1
        }
    }
}

# ----------------------------------------------------------------------
# Setup and run
# ----------------------------------------------------------------------

proc tests::validator::queue {name expected} {
    variable stale
    set root $tests::root
    set description [file join $root tests cases $name.tcl]
    set present [file exists $description]
    if {$name eq "absent" && $present} {
        error "$description must not exist"
    }
    if {$name ne "absent" && !$present} {
        error "no case file $description"
    }

    # Stale views that the synthesiser must remove
    set folder [tests::scratch $name]
    file mkdir [file join $folder build mag] [file join $folder build lef]
    tests::write_file [file join $folder build mag $name.mag] $stale
    tests::write_file [file join $folder build lef $name.lef] $stale

    # Accepted descriptions may go on to draw, with the built devices
    if {[lindex $expected 0] in {accept built}} {
        set devices [file join $root build devices]
        if {[file isdirectory $devices]} {
            file copy $devices [file join $folder build devices]
            foreach mag [glob -nocomplain -directory [file join $root build mag] npn13G2_*.mag sutrak_rppd_*.mag] {
                file copy $mag [file join $folder build mag]
            }
        }
    }

    set magic [list timeout 300 magic -dnull -noconsole -rcfile $tests::magicrc [file join $root sutrak sutrak.tcl]]
    set command [list env SUTRAK_STEP=cell SUTRAK_CELLS=$description {*}$magic]

    # A drawn case makes its own devices, because the library's device
    # step covers only the library's descriptions
    if {[lindex $expected 0] eq "drawn"} {
        set steps [list \
            [list env SUTRAK_STEP=devices SUTRAK_CELLS=$description {*}$magic] \
            [list mkdir -p tmp] \
            [list env TMPDIR=[file join $folder tmp] timeout 300 klayout -zz -r [file join $root sutrak devices.py] -rd folder=build/devices] \
            [list env SUTRAK_STEP=mags SUTRAK_CELLS=$description {*}$magic] \
            $command]
        set command [list sh -c [join [lmap step $steps {join $step}] " && "]]
    }
    tests::job $name $folder magic $command [list tests::validator::judge $name $folder $expected]
}

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

proc tests::validator::judge {name folder expected status} {
    set problem [tests::status_problem $status Magic]
    if {$problem ne ""} {
        tests::record $name $problem 1
    } else {
        tests::record $name [[lindex $expected 0] $name $folder $status {*}[lrange $expected 1 end]]
    }
}

# The first line the synthesiser's own error handler printed
proc tests::validator::message {folder} {
    set path [file join $folder magic.err]
    if {![file readable $path]} {
        return ""
    }
    foreach line [split [tests::read_file $path] "\n"] {
        if {[string match "sutrak: *" $line]} {
            return $line
        }
    }
    return ""
}

proc tests::validator::reject {name folder status key rule} {
    if {$status == 0} {
        return "exit status 0, a rejection was expected"
    }
    set line [message $folder]
    if {$line eq ""} {
        return "exit $status without a sutrak message: [tests::tail [file join $folder magic.err]]"
    }
    if {![string match "sutrak: description *" $line]} {
        return "no validator message (exit $status): $line"
    }
    if {[string first "sutrak: description $name: key '$key': " $line] != 0} {
        return "message names another key: $line"
    }
    if {[string first $rule $line] < 0} {
        return "message lacks '$rule': $line"
    }

    # Nothing left in build/mag
    set mags [glob -nocomplain -directory [file join $folder build mag] *.mag]
    if {[llength $mags] > 0} {
        return "left [join [lmap path $mags {file tail $path}] {, }] in build/mag"
    }
    if {[file exists [file join $folder build lef $name.lef]]} {
        return "kept the stale $name.lef"
    }
    return ""
}

proc tests::validator::accept {name folder status} {
    if {$status == 0} {
        return [fresh $name $folder]
    }
    set line [message $folder]
    if {$line eq ""} {
        return "exit $status without a sutrak message: [tests::tail [file join $folder magic.err]]"
    }
    if {[string match "sutrak: description *" $line]} {
        return "rejected by the validator: $line"
    }
    return ""
}

proc tests::validator::built {name folder status text} {
    set line [message $folder]
    if {$status == 0 || [string first $text $line] < 0} {
        return "expected '$text' (exit $status): $line"
    }
    return ""
}

proc tests::validator::drawn {name folder status} {
    if {$status != 0} {
        return "exit $status: [message $folder]"
    }
    return [fresh $name $folder]
}

# The .mag and .lef must be new, not the stale ones
proc tests::validator::fresh {name folder} {
    variable stale
    foreach view [list mag/$name.mag lef/$name.lef] {
        set path [file join $folder build $view]
        if {![file exists $path]} {
            return "exit 0 but no build/$view"
        }
        if {[tests::read_file $path] eq $stale} {
            return "exit 0 but build/$view is the stale file"
        }
    }
    return ""
}
