# ---------------------------------------------------------------------------
# tapcell.tcl  Well taps and row ends of the npp rows
# ---------------------------------------------------------------------------
# A logic cell at a row end would lose the nwell enclosure of its p diffusion,
# which its neighbour gives it inside the row. The tap cell keeps its own, so
# it closes every row as well.
tapcell \
  -distance $::env(NPP_TAP_DISTANCE) \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -endcap_master $::env(TAP_CELL_NAME)
