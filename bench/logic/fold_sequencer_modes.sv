// ---------------------------------------------------------------------------
// fold_sequencer_modes.sv  sequencer modes as the logic bench names them
// ---------------------------------------------------------------------------

package fold_sequencer_modes;
    typedef enum {IDLE, RESET, ALIGN, UP, DOWN, DONE} mode_t;
endpackage
