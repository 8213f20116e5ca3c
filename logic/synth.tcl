proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# The flow platform's don't-use list, read as its config.mk writes it: one
# "export DONT_USE_CELLS +=" or "=" line continued by backslashes.
proc dont_use_cells {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cells {}
    set inside 0
    foreach line [split $text "\n"] {
        if {!$inside && [regexp {^\s*(export\s+)?DONT_USE_CELLS\s*\+?=(.*)$} $line -> _ rest]} {
            set inside 1
            set line $rest
        }
        if {$inside} {
            set continued [regexp {\\\s*$} $line]
            regsub {\\\s*$} $line "" line
            foreach word $line {
                lappend cells $word
            }
            if {!$continued} {
                set inside 0
            }
        }
    }
    if {[llength $cells] == 0} {
        error "$path: no DONT_USE_CELLS"
    }
    return $cells
}

set liberty [require_env PDK_ROOT]/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set platform [require_env FLOW_HOME]/platforms/sky130hd/config.mk
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(LOGIC_NETLIST)]} {
    set netlist $::env(LOGIC_NETLIST)
} else {
    set netlist $root/build/logic/gazelle_mdac_logic.v
}
foreach path [list $liberty $platform] {
    if {![file isfile $path]} {
        error "$path missing"
    }
}
# abc hangs under a long TMPDIR.
set ::env(TMPDIR) /tmp
file mkdir [file dirname $netlist]

set excluded {}
set dont_use [dont_use_cells $platform]
foreach cell $dont_use {
    lappend excluded -dont_use $cell
}
yosys log "Excluded [llength $dont_use] cells named in $platform"

# READ
yosys read_liberty -lib $liberty
yosys read_verilog -sv $root/logic/gazelle_mdac_logic.sv
yosys hierarchy -check -top gazelle_mdac_logic

# MAP
yosys synth -top gazelle_mdac_logic -flatten
yosys dfflibmap -liberty $liberty {*}$excluded
yosys abc -liberty $liberty {*}$excluded
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# CHECK AND WRITE
yosys check -assert -mapped
yosys tee -o [file rootname $netlist].stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
