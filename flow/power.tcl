# power at the typical corner on the synthesized netlist, with the activity of a steady-lock run.
# There is no clock tree and no parasitics are read, so each net carries only its pin loads.
foreach lib $::env(VINSCO_LIBS) {
  read_liberty $lib
}
read_db $::env(VINSCO_ODB)
read_sdc $::env(VINSCO_SDC)

read_vcd -scope $::env(VINSCO_SCOPE) $::env(VINSCO_VCD)
report_activity_annotation
report_power -digits 6
