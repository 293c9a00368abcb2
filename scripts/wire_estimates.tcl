# ============================================================================
# wire_estimates.tcl    Wire budgets of the compact tile
# ============================================================================

# Per cell pitch, until the extraction of the drawn blocks replaces them.
# PCH_B and STROBE cross each column on a track like a read wordline's.
set bitline_r   1       ;# ohm, Metal2 along one row pitch
set rbl_c       0.40f
set wbl_c       0.50f
set wordline_r  3       ;# ohm, Metal3 along one column pitch
set rwl_c       1.0f
set wwl_c       1.0f
set pch_c       1.0f
set strobe_c    1.0f

# Femtofarads of count pitches of a per-pitch estimate, as cparasitic text
proc wire_total {per_pitch count} {
    return [format %.1ff [expr {[string trimright $per_pitch f] * $count}]]
}
