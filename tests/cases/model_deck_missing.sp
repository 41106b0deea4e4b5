deck whose include is not in the project

.include header.spice
.include cells.spice
.include spice/peatag_nothing.spice
.end
