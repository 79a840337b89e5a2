# Ports, nets, models and sizes of a leaf netlist, for the family scripts
# that draw a cell from it.

namespace eval netlist {
    namespace export load size
}

# The model loses the kit's sky130_fd_pr__ prefix, and parameter names are
# lower case. Device names are upper case, as xschem writes them.
proc netlist::load {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set ports {}
    set devices [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
            set ports [regexp -all -inline {\S+} $names]
            continue
        }
        if {![regexp {^[Xx](\S+)\s+(.*)$} $line -> name rest]} continue
        set nets {}
        set model ""
        set params [dict create]
        foreach field [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=(.*)$} $field -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {$model eq "" && [string match sky130_fd_pr__* $field]} {
                set model [string range $field 14 end]
            } elseif {$model eq ""} {
                lappend nets $field
            }
        }
        dict set devices [string toupper $name] [dict create nets $nets model $model params $params]
    }
    if {[dict size $devices] == 0} {error "$path: no device"}
    return [dict create ports $ports devices $devices]
}

# nets, model, or any parameter of one device
proc netlist::size {devices name key} {
    if {$key in {nets model}} {return [dict get $devices $name $key]}
    return [dict get $devices $name params $key]
}
