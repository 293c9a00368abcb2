# ============================================================================
# wire_estimates.tcl    Wire budgets of the compact tile
# ============================================================================

# Per cell pitch, from Magic's extraction of the drawn tile (4.81 um by
# 2.25 um) and column. STROBE and PCH_B take a whole column's wiring each,
# the sense stage's risers and tracks included.
set bitline_r   1       ;# ohm, Metal2 along one row pitch
set rbl_c       0.52f
set wbl_c       0.51f
set wordline_r  3       ;# ohm, Metal3 along one column pitch
set rwl_c       1.29f
set wwl_c       1.83f
set pch_c       1.0f
set strobe_c    6.8f

# Femtofarads of count pitches of a per-pitch estimate, as cparasitic text
proc wire_total {per_pitch count} {
    return [format %.1ff [expr {[string trimright $per_pitch f] * $count}]]
}
