# ---------------------------------------------------------------------------
# pdn.tcl  Power grid on the npp rows
# ---------------------------------------------------------------------------

# Supplies and bulk pins
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# Follow-pins on the 4.08 um rows, straps on met4 and met5
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.600 -pitch 27.140 -offset 13.570
add_pdn_stripe -grid grid -layer met5 -width 1.600 -pitch 27.200 -offset 13.600
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
