word-style deck for the model bench's deck preparation

.include spice/peatag_word.spice
.include spice/peatag_timing.spice

xword
+ bl0 blb0 sl0 slb0 wl pre preb miss vdd 0
+ peatag_word
.ic v(xword.xcell0.d)=0 v(xword.xcell0.db)={vdd} v(xother.xcell0.d)=0
.end
