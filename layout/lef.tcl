# ================================================================================================
# lef.tcl   LEF abstract of a drawn cell, written by Magic
# ================================================================================================
# CELL=poibias GDS=build/layout/poibias.gds LEF=build/lef/poibias.lef \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl
crashbackups stop
drc off
if {[catch {
    gds read $::env(GDS)
    if {[cellname list exists $::env(CELL)] eq 0} { error "no cell $::env(CELL) in $::env(GDS)" }
    load $::env(CELL)
    select top cell

    # Every label on a pin shape becomes a port; everything else is covered by obstructions.
    port makeall
    foreach {name class use} {
        PD    input  signal    RDY   output signal
        EN0   input  signal    EN1   input  signal    EN2   input  signal    EN3   input  signal
        TRIM0 input  signal    TRIM1 input  signal    TRIM2 input  signal    TRIM3 input  signal
        TRIM4 input  signal
        IOUT0 output analog    IOUT1 output analog    IOUT2 output analog    IOUT3 output analog
        VDD   inout  power     VSS   inout  ground
    } {
        if {[port $name index] ne ""} {
            port $name class $class
            port $name use $use
        }
    }
    lef write $::env(LEF) -hide
} problem]} {
    puts stderr "lef.tcl: $problem"
    exit 1
}
quit -noprompt
