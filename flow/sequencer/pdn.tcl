# supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# The platform's grid of TopMetal rings and straps needs a core of at least 53.6 um a side, so
# this block inside the macro takes Metal1 rails and Metal4 straps that become its pins.
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.84 -pitch 15.36 -offset 3.84
add_pdn_connect -grid grid -layers {Metal1 Metal4}
