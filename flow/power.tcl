# power at the typical corner with the activity of a steady-lock run
foreach lib $::env(VINSCO_LIBS) {
  read_liberty $lib
}
read_db $::env(VINSCO_ODB)

set ::clock_tree_built 1
read_sdc $::env(VINSCO_SDC)
read_spef $::env(VINSCO_SPEF)

read_vcd -scope $::env(VINSCO_SCOPE) $::env(VINSCO_VCD)
report_activity_annotation
report_power -digits 6
