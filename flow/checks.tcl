# Run with FINAL_ODB and REPORTS set. The final layout holds the filler cells and metal fill that
# were placed after detailed routing, so it is checked again here.
read_db $::env(FINAL_ODB)
drt::check_drc -output_file $::env(REPORTS)/final_drc.rpt
check_antennas -report_file $::env(REPORTS)/final_antennas.rpt
