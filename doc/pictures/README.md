# Cell pictures

Each CELL.png here is drawn by `make pictures` (which runs `python -m nipipe.views.picture`) with KLayout in batch from the flat top cell CELL of build/gds/CELL.gds. The colours come from the kit's layer properties, $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp, read at run time.
