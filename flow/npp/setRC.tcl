# ---------------------------------------------------------------------------
# setRC.tcl  Layer parasitics of the sky130hd platform
# ---------------------------------------------------------------------------
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
