.subckt peatag_timing CLK SEARCH WRITE PRE PREB EVAL WEN WLEN CAPTURE CAPTUREB CAPTUREM CAPTUREMB
+ LATCH LATCHB VDD VSS

* clock buffer
xclkbuf CK CLK VDD VSS sg13g2_buf_1 ; three gate inputs, a larger buffer only adds its own switching

* delay chain
* every tap delays both edges, and the gates below pick the edge they need
xdelay1 CK1 CK VDD VSS sg13g2_dlygate4sd1_1 ; starts capture and the evaluate window after the latch and decoder settle
xdelay2 CK2 CK1 VDD VSS sg13g2_dlygate4sd3_1 ; capture pulse width, the longest kit delay cell
xdelay3 CK3 CK2 VDD VSS sg13g2_dlygate4sd2_1 ; capture close to latch open and PRE rise, holds the 100 ps margin at ff_hot

* capture pulse
* CAPTUREPN starts straight from CK1 rising and CAPTUREP follows it through one inverter on both
* edges, so the two have the same width. A nor2b for CAPTUREP started it through its own inverter
* and a stacked pull-up, and the gated pulse reached only 0.92 VDD at ss_cold.
xcapturen CAPTUREPN CK2 CK1 VDD VSS sg13g2_nand2b_1 ; minimum, low from CK1 rising to CK2 rising, two gate inputs
xcapture CAPTUREP CAPTUREPN VDD VSS sg13g2_inv_1 ; minimum, two gate inputs

* capture clocks of the SEARCHQ latch, which sits beside this block
xcapturebuf CAPTURE CAPTUREPN VDD VSS sg13g2_inv_1 ; one latch and a short wire
xcapturebbuf CAPTUREB CAPTUREP VDD VSS sg13g2_inv_1 ; one latch and a short wire

* capture clocks of the MISS latches, only in a search
* CAPTUREMB lags CAPTUREM by one small inverter on both edges, and both close well before PRE rises.
xcapturemnand CAPTUREMN CAPTUREP SEARCH VDD VSS sg13g2_nand2_2 ; sharp edges into two inverters
xcapturembuf CAPTUREM CAPTUREMN VDD VSS sg13g2_inv_2 ; 16 latches and about 140 um of wire, full swing within the pulse at ss_cold
xcapturemninv CAPTUREMP CAPTUREMN VDD VSS sg13g2_inv_1 ; minimum, one inverter input
xcapturembbuf CAPTUREMB CAPTUREMP VDD VSS sg13g2_inv_2 ; as CAPTUREM

* input latch clocks
* LATCH falls and LATCHB rises straight from the CLK pin, bypassing the clock buffer, so the inputs
* close well before the 0.3 ns hold limit. LATCHB leads LATCH by one inverter on both edges, and the
* latches open only after the capture pulse.
xlatchbnand LATCHB CLK CK3 VDD VSS sg13g2_nand2_2 ; 16 latches and about 100 um of wire along them
xlatchnand LATCHN CLK CK3 VDD VSS sg13g2_nand2_1 ; drives one inverter input
xlatchbuf LATCH LATCHN VDD VSS sg13g2_inv_2 ; 16 latches, three kit gates and about 170 um of wire, falls 0.19 ns after CLK at ss_cold

* evaluate window
* high from CK1 falling to CK3 rising
xwindow WINDOW CK1 CK3 VDD VSS sg13g2_nand2_1 ; minimum, two gate loads

* precharge
* PREB rises as CK falls, a delay cell ahead of PRE, so only PRE sets when EVAL may rise. It
* falls only once PRE is high, so the SMLs are reset before the FML precharge turns on.
xprenand PRESET SEARCH WINDOW VDD VSS sg13g2_nand2_2 ; drives the buf_16 input
xprebuf PRE PRESET VDD VSS sg13g2_buf_16 ; about 50 fF of wire and 64 reset gates, a short fall tail leaves the ff_hot gap to EVAL above 0.1 ns
xsearchinv SEARCHN SEARCH VDD VSS sg13g2_inv_1 ; minimum, one gate load
xprebgate PREBI SEARCHN CK PRE VDD VSS sg13g2_o21ai_1 ; minimum, one buffer input
xprebbuf PREB PREBI VDD VSS sg13g2_buf_4 ; 33 fF of wire and 32 precharge gates, above 0.95 VDD before PRE is below 0.05 VDD

* evaluate
* EVAL waits for PRE low and PREB high and falls straight from CK. The PRE detector is a
* minimum inverter and nand, whose delay holds the ss_cold interlock under 0.40 ns and the ff_hot
* gap above 0.1 ns on the array's PRE and EVAL loads. The inverter switches near VDD/2.
xpreinv PREN PRE VDD VSS sg13g2_inv_1 ; minimum, one nand input
xprecheck PREREADYN PREN PREB VDD VSS sg13g2_nand2_1 ; minimum, drives the nor2_2 input
xevalnor EVALN CK PREREADYN VDD VSS sg13g2_nor2_2 ; drives the buf_8 input
xevalbuf EVAL EVALN VDD VSS sg13g2_buf_8 ; 32 nand inputs in the search-line drivers and about 100 um of wire

* write enable for the bitline drivers
* same window as PRE, so the bitlines hold until every word line is low
xwennand WENN WRITE WINDOW VDD VSS sg13g2_nand2_1 ; minimum, drives one inverter
xwenbuf WEN WENN VDD VSS sg13g2_inv_4 ; 32 nand inputs in the bitline drivers and about 100 um of wire

* word line enable
* rises after CK1 so the latched address and the predecoder have settled, falls straight from CK.
* WRITE goes into the same gate, so nothing here switches in a search.
xwriteinv WRITEN WRITE VDD VSS sg13g2_inv_1 ; minimum, one gate load
xwlennor WLENI CK CK1 WRITEN VDD VSS sg13g2_nor3_1 ; minimum, one buffer input
xwlenbuf WLEN WLENI VDD VSS sg13g2_buf_4 ; 16 nand3 inputs and about 60 um of wire

.ends
