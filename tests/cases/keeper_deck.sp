* word bench cut to its control section
vdd vdd 0 1.2
.control
set wr_singlescale
save v(pre)
tran 20p 113n 0 200p uic
wrdata word.dat v(pre)
.endc
.end
