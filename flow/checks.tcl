read_db $::env(FINAL_ODB)

# Filler cells and metal fill went in after detailed routing, so the final layout is checked again.
drt::check_drc -output_file $::env(REPORTS)/final_drc.rpt
check_antennas -report_file $::env(REPORTS)/final_antennas.rpt
