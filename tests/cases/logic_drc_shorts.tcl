# ---------------------------------------------------------------------------
# logic_drc_shorts.tcl  DRC report of a damaged routed sequencer
# ---------------------------------------------------------------------------

# Makes logic_drc_shorts.rpt: the first two registers of the final layout of
# scripts/logic_flow.py move 460 nm to the right over their routed wires.
# FINAL_ODB=build/logic_flow/orfs/results/sky130hd/fold_sequencer/base/6_final.odb \
#     openroad -exit -no_init -threads 1 tests/cases/logic_drc_shorts.tcl

read_db $::env(FINAL_ODB)

set moved 0
foreach inst [[ord::get_db_block] getInsts] {
    if {$moved < 2 && [string match "*dfrtp*" [[$inst getMaster] getName]]} {
        set location [$inst getLocation]
        $inst setLocation [expr {[lindex $location 0] + 460}] [lindex $location 1]
        incr moved
    }
}

drt::check_drc -output_file tests/cases/logic_drc_shorts.rpt
