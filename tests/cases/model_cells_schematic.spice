* a netlist that holds the row as its schematic, with no flat names
.subckt peatag_word BL0 BLB0 SL0 SLB0 WL PRE PREB MISS VDD VSS
xcell0 BL0 BLB0 WL SL0 SLB0 MML SML0 VDD VSS cam_cell
.ends peatag_word
