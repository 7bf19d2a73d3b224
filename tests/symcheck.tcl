# ----------------------------------------------------------------------
# symcheck.tcl   mirror check cases on small .mag inputs
# ----------------------------------------------------------------------

namespace eval tests::symcheck {
    variable script [file join $tests::root symcheck symcheck.py]
    variable cases  [file join $tests::root tests cases]

    # Case, input and the texts its output must hold. A case with no
    # texts must pass with no finding.
    variable table {
        symcheck_clean          symcheck_clean.mag          {}
        symcheck_moved          symcheck_moved.mag          {"rule 1: metal2 shape of CLK at (1.295, 0.500; 1.305, 1.500) has no mirror image" "1 finding"}
        symcheck_wrong_net      symcheck_wrong_net.mag      {"rule 1: metal2 shape of A at" "mirrors onto B_N, where the map asks for A_N"}
        symcheck_third_net      symcheck_third_net.mag      {"rule 2: crossing box 0" "holds CLK on metal2" "1 finding"}
        symcheck_extra_via      symcheck_extra_via.mag      {"rule 3: A has 2 via1 cuts and A_N 1"}
        symcheck_extra_via_n    symcheck_extra_via_n.mag    {"rule 3: A has 1 via1 cuts and A_N 2"}
        symcheck_longer         symcheck_longer.mag         {"rule 3: A has 1.985 um of wire and A_N 1.980 um"}
        symcheck_devices        symcheck_devices.mag        {}
        symcheck_device_shift   symcheck_device_shift.mag   {"rule 1: symcheck_device at (1.805, 1.500) m90 has no mirror image" "2 findings"}
        symcheck_off_axis       symcheck_off_axis.mag       {"rule 1: symcheck_device at (1.205, 2.500) r0 has no mirror image" "1 finding"}
        symcheck_renamed_device symcheck_renamed_device.mag {}
        symcheck_other_device   symcheck_other_device.mag   {"rule 1: symcheck_device_wide at (1.800, 1.500) m90 has no mirror image" "2 findings"}
        symcheck_missing_mag    symcheck_absent.mag         {"missing .mag" "1 finding"}
        symcheck_no_section     symcheck_no_section.mag     {"missing property sutrak_section_0" "1 finding"}
        symcheck_unknown_layer  symcheck_unknown_layer.mag  {"unknown layer metal4" "1 finding"}
        symcheck_unnamed        symcheck_unnamed.mag        {"a net it cannot name" "1 finding"}
        symcheck_even           symcheck_even.mag           {"not an odd number of 0.480 um sites" "1 finding"}
        symcheck_pair_boxed     symcheck_pair_boxed.mag     {}
        symcheck_pair_unboxed   symcheck_pair_unboxed.mag   {"rule 1: metal3 shape of P at (1.580, 2.400; 2.400, 2.600) has no mirror image" "rule 1: via2 shape of P_N at (3.020, 1.900; 3.220, 2.100) has no mirror image" "10 findings"}
        symcheck_pair_pin_order symcheck_pair_pin_order.mag {"rule 3: P has 7.640 um of wire and P_N 9.560 um" "1 finding"}
        symcheck_pair_box_metal2    symcheck_pair_box_metal2.mag    {"rule 1: metal2 shape of P at (1.780, 3.000; 2.100, 3.200) has no mirror image"}
        symcheck_pair_box_other_net symcheck_pair_box_other_net.mag {"rule 2: crossing box 0 (0.620, 1.900; 2.400, 2.600) over metal3 and via2 holds Q on metal3" "1 finding"}
        symcheck_pair_extra_via     symcheck_pair_extra_via.mag     {"rule 1: via2 shape of P at (1.580, 0.900; 1.780, 1.100) has no mirror image" "rule 3: P has 3 via2 cuts and P_N 2"}
        symcheck_pair_box_poly      symcheck_pair_box_poly.mag      {"names layer poly, which is no metal or via layer" "1 finding"}
        symcheck_pair_box_empty     symcheck_pair_box_empty.mag     {"names an empty list of layers" "1 finding"}
    }
}

proc tests::symcheck::cases {} {
    variable script
    variable cases
    variable table
    foreach {name input texts} $table {
        tests::declare $name
        if {[catch {tests::scratch $name} folder]} {
            tests::record $name "setup: $folder" 1
            continue
        }
        tests::job $name $folder symcheck [list python3 $script [file join $cases $input]] \
            [list tests::symcheck::judge $name $folder $texts]
    }
    gds_cases
    unboxed_mux4
}

# The built mux4 without its crossing boxes: every route between its
# sections must break rule 1
proc tests::symcheck::unboxed_mux4 {} {
    variable script
    set name symcheck_mux4_unboxed
    tests::declare $name
    set built [file join $tests::root build mag sutrak_mux4_1.mag]
    if {[catch {tests::scratch $name} folder]} {
        tests::record $name "setup: $folder" 1
        return
    }
    if {![file readable $built]} {
        tests::record $name "no $built; run make cells first" 1
        return
    }
    set lines [lsearch -all -inline -not -regexp [split [tests::read_file $built] "\n"] {^string sutrak_crossing_}]
    tests::write_file [file join $folder sutrak_mux4_1.mag] [join $lines "\n"]
    set command [list python3 $script --path [file dirname $built] \
        --gds [file join $tests::root build gds sutrak_mux4_1.gds] [file join $folder sutrak_mux4_1.mag]]
    tests::job $name $folder symcheck $command [list tests::symcheck::judge $name $folder \
        {"rule 1: metal3 shape of Y0 at" "rule 1: metal3 shape of Y1" "rule 1: via2 shape of Y0_N at" "rule 1: metal3 shape of S0 at"}]
}

# Why a run's output does not match, or ""
proc tests::symcheck::mismatch {folder status texts} {
    set output [tests::read_file [file join $folder symcheck.out]]
    set wanted [expr {[llength $texts] == 0 ? 0 : 1}]
    if {$status != $wanted} {
        return "exit $status, not $wanted: [tests::tail [file join $folder symcheck.out]]"
    }
    foreach text $texts {
        if {[string first $text $output] < 0} {
            return "output lacks '$text': [tests::tail [file join $folder symcheck.out]]"
        }
    }
    return ""
}

proc tests::symcheck::judge {name folder texts status} {
    set problem [tests::status_problem $status python3]
    if {$problem eq "" && $status > 1} {
        set problem "symcheck stopped (exit $status): [tests::tail [file join $folder symcheck.err]]"
    }
    if {$problem ne ""} {
        tests::record $name $problem 1
        return
    }
    tests::record $name [mismatch $folder $status $texts]
}

# ----------------------------------------------------------------------
# Cases read from the GDS that Magic writes
# ----------------------------------------------------------------------

proc tests::symcheck::gds_cases {} {
    variable cases
    set names {symcheck_gds_fallback symcheck_bare_device}
    foreach name $names {
        tests::declare $name
    }
    if {[catch {tests::scratch symcheck_gds} folder]} {
        foreach name $names {
            tests::record $name "setup: $folder" 1
        }
        return
    }
    set command [list timeout 300 magic -dnull -noconsole -rcfile $tests::magicrc \
        [file join $cases symcheck_gds.tcl]]
    tests::job symcheck_gds $folder magic $command [list tests::symcheck::gds_written $folder $names]
}

# A clean case with a line KLayout cannot read beside its GDS, and a
# device .mag that holds only its GDS reference
proc tests::symcheck::gds_written {folder names status} {
    variable script
    variable cases
    set problem [tests::status_problem $status Magic]
    foreach cell {symcheck_clean symcheck_device} {
        set gds [file join $folder $cell.gds]
        if {$problem eq "" && ($status != 0 || ![file exists $gds] || [file size $gds] == 0)} {
            set problem "Magic wrote no $cell.gds (exit $status): [tests::tail [file join $folder magic.err]]"
        }
    }
    if {$problem ne ""} {
        foreach name $names {
            tests::record $name $problem 1
        }
        return
    }

    set clean [tests::read_file [file join $cases symcheck_clean.mag]]
    set broken [string map [list "rect 0 -20 480 20\n" "rect 0 -20 480 20\nrect 0 0 10\n"] $clean]
    set fallback [file join $folder fallback]
    file mkdir $fallback
    tests::write_file [file join $fallback symcheck_clean.mag] $broken
    tests::job symcheck_gds_fallback $fallback symcheck \
        [list python3 $script --gds [file join $folder symcheck_clean.gds] symcheck_clean.mag] \
        [list tests::symcheck::judge symcheck_gds_fallback $fallback \
            {"so the GDS" "unparsed line 7 of symcheck_clean.mag" "1 finding"}]

    set bare [file join $folder bare]
    file mkdir $bare
    file copy [file join $cases symcheck_devices.mag] [file join $folder symcheck_device.gds] $bare
    tests::write_file [file join $bare symcheck_device.mag] \
        "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0\n<< properties >>\nstring GDS_FILE symcheck_device.gds\n<< end >>\n"
    tests::job symcheck_bare_device $bare symcheck [list python3 $script symcheck_devices.mag] \
        [list tests::symcheck::bare_judged $bare]
}

# The bare device must be read from its GDS, say so, and pass
proc tests::symcheck::bare_judged {folder status} {
    judge symcheck_bare_device $folder {} $status
    set output [tests::read_file [file join $folder symcheck.out]]
    if {$status == 0 && [string first "holds no geometry, so its GDS" $output] < 0} {
        tests::record symcheck_bare_device "no note that the device's GDS was read"
    }
}
