# odblef.tcl -- LEF read by OpenROAD's odb, for the QA kit run inside
# openroad (qa/gcgqa.tcl).  Only for OpenROAD: it needs the odb commands.
#
#   gcg::odblef::read TECHLEF LEF
#       reads both files into the (empty) odb database of this openroad,
#       the technology under its own library name (read_lef names both
#       libraries after the file, so a tech LEF and a cell LEF of one name,
#       as sky130_fd_sc_hd.tlef and sky130_fd_sc_hd.lef, would collide)
#       -> dict tech TECH lib LIB dbu N
#   gcg::odblef::macros LIB DBU ?CELLS?
#       -> the macros in the form of gcg::lef::read (qa/lef.tcl): name ->
#          class size origin site symmetry foreign pins obs, microns
#   gcg::odblef::site NAME  -> the dbSite of that name in any library, or ""
#
# Errors: GCG-QA-003 a LEF odb cannot read (or one without a MACRO).
namespace eval gcg::odblef {}

proc gcg::odblef::read {techlef lef} {
    set db [ord::get_db]
    if {[catch {
        ord::read_lef_cmd $techlef gcgqa_tech gcgqa_tech 1 1
    } msg]} {
        return -code error "GCG-QA-003 the technology LEF '$techlef' cannot be read: $msg"
    }
    set tech [$db getTech]
    if {$tech eq "NULL" || [llength [$tech getLayers]] == 0} {
        return -code error "GCG-QA-003 the technology LEF '$techlef' defines no layer"
    }
    if {[catch {
        ord::read_lef_cmd $lef gcgqa_cells "" 0 1
    } msg]} {
        return -code error "GCG-QA-003 the cell LEF '$lef' cannot be read: $msg"
    }
    set lib [$db findLib gcgqa_cells]
    if {$lib eq "NULL" || $lib eq ""} {
        return -code error "GCG-QA-003 the cell LEF '$lef' cannot be read"
    }
    if {[llength [$lib getMasters]] == 0} {
        return -code error "GCG-QA-003 the cell LEF '$lef' holds no MACRO"
    }
    return [dict create tech $tech lib $lib dbu [$tech getDbUnitsPerMicron]]
}

proc gcg::odblef::site {name} {
    foreach lib [[ord::get_db] getLibs] {
        set s [$lib findSite $name]
        if {$s ne "NULL" && $s ne ""} { return $s }
    }
    return ""
}

# rectangle of a dbBox in microns
proc gcg::odblef::rect {box dbu} {
    set u [expr {double($dbu)}]
    return [list [expr {[$box xMin] / $u}] [expr {[$box yMin] / $u}] \
                 [expr {[$box xMax] / $u}] [expr {[$box yMax] / $u}]]
}

# shapes BOXES DBU -> {layer rect} of the boxes on a layer (a via box of a
# port or OBS has no layer of its own and is left out)
proc gcg::odblef::shapes {boxes dbu} {
    set out {}
    foreach b $boxes {
        if {[$b isVia]} continue
        set l [$b getTechLayer]
        if {$l eq "NULL" || $l eq ""} continue
        lappend out [list [$l getName] [rect $b $dbu]]
    }
    return $out
}

proc gcg::odblef::macros {lib dbu {cells {}}} {
    set u [expr {double($dbu)}]
    set out [dict create]
    foreach m [$lib getMasters] {
        set name [$m getName]
        if {[llength $cells] && $name ni $cells} continue
        set site [$m getSite]
        set sym {}
        if {[$m getSymmetryX]} { lappend sym X }
        if {[$m getSymmetryY]} { lappend sym Y }
        if {[$m getSymmetryR90]} { lappend sym R90 }
        set origin [$m getOrigin]
        set pins [dict create]
        foreach mt [$m getMTerms] {
            set ports {}
            foreach mp [$mt getMPins] {
                lappend ports {*}[shapes [$mp getGeometry] $dbu]
            }
            dict set pins [$mt getName] [dict create direction [$mt getIoType] \
                use [$mt getSigType] shape "" ports $ports]
        }
        dict set out $name [dict create \
            class [string map {_ { }} [$m getType]] \
            size [list [expr {[$m getWidth] / $u}] [expr {[$m getHeight] / $u}]] \
            origin [lmap v $origin {expr {$v / $u}}] \
            site [expr {$site eq "NULL" || $site eq "" ? "" : [$site getName]}] \
            symmetry $sym foreign $name pins $pins \
            obs [shapes [$m getObstructions] $dbu]]
    }
    return $out
}
