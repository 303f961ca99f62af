# Cell pictures

Each CELL.png here is drawn by `make pictures` (which runs `python -m nipipe.views.picture`) with KLayout in batch from the flat top cell CELL of build/gds/CELL.gds. The colours come from the kit's layer properties, $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp, read at run time.

The two waveform pictures hold_npp_dor4_1.png and keeper_npp_dor4_1.png are drawn by `make margin-plots` (doc/studies/margin_plots.py) with matplotlib from reruns of the hold and keeper benches of npp_dor4_1 at ss_075C_1v80, and each names in its corner the commit it was drawn at.

The block picture cla8.png is drawn by `nipipe block cla8 --util 0.70`, which writes it with reports/cla8.md through `draw_block` of nipipe.views.picture, from the top cell cla8 of the routed build/cla8/cla8.gds, with the cell outlines in grey and the run named under the die.
