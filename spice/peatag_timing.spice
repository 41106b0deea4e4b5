.subckt peatag_timing CLK SEARCH WRITE PRE PREB EVAL WEN WLEN CAPTURE LATCH VDD VSS

* clock buffer
xclkbuf CK CLK VDD VSS sg13g2_buf_4 ; CK feeds two gates and the first delay cell with sharp edges

* delay chain
* every tap delays both edges, and the gates below pick the edge they need
xdelay1 CK1 CK VDD VSS sg13g2_dlygate4sd1_1 ; starts capture and the evaluate window after the latch and decoder settle
xdelay2 CK2 CK1 VDD VSS sg13g2_dlygate4sd3_1 ; capture pulse width, the longest kit delay cell
xdelay3 CK3 CK2 VDD VSS sg13g2_dlygate4sd2_1 ; capture close to latch open and PRE rise, holds the 100 ps margin at ff_hot

* capture pulse
xcapture CAPTUREN CK2 CK1 VDD VSS sg13g2_nor2b_1 ; minimum, drives one buffer
xcapturebuf CAPTURE CAPTUREN VDD VSS sg13g2_buf_4 ; 16 latch gates and about 100 um of wire, full swing in a 0.3 ns pulse

* input latch gate
* falls straight from the CLK pin, bypassing the clock buffer, so the inputs close well before the
* 0.3 ns hold limit. It rises after the capture pulse.
xlatchnand LATCHN CLK CK3 VDD VSS sg13g2_nand2_2 ; drives the inv_4 input quickly
xlatchbuf LATCH LATCHN VDD VSS sg13g2_inv_4 ; 22 latch gates and about 100 um of wire

* evaluate window
* high from CK1 falling to CK3 rising
xwindow WINDOW CK1 CK3 VDD VSS sg13g2_nand2_1 ; minimum, two gate loads

* precharge
xprenand PRESET SEARCH WINDOW VDD VSS sg13g2_nand2_2 ; drives the buf_8 input and an inverter
xprebuf PRE PRESET VDD VSS sg13g2_buf_8 ; about 200 fF of row wire and 64 reset gates, still 100 ps before EVAL at the far word at ff_hot
xpreinv PRESETN PRESET VDD VSS sg13g2_inv_1 ; minimum, one buf_4 input
xprebbuf PREB PRESETN VDD VSS sg13g2_buf_4 ; PREB runs only to the row ends, 22 fF of wire and 32 precharge gates

* evaluate
* EVAL waits for PRE low and PREB high at the drivers and then for one delay cell, which covers the
* far word's slower edges and the 100 ps gap. It falls straight from CK, ahead of everything else.
xprecheck PREREADYN PRE PREB VDD VSS sg13g2_nand2b_1 ; minimum, a light load on PRE and PREB
xpredelay PREREADYD PREREADYN VDD VSS sg13g2_dlygate4sd1_1 ; shortest kit delay cell that keeps 100 ps at ff_hot
xevalnor EVALN CK PREREADYD VDD VSS sg13g2_nor2_1 ; minimum, drives one buffer
xevalbuf EVAL EVALN VDD VSS sg13g2_buf_4 ; 32 nand inputs in the search-line drivers and about 100 um of wire

* write enable for the bitline drivers
* same window as PRE, so the bitlines hold until every word line is low
xwennand WENN WRITE WINDOW VDD VSS sg13g2_nand2_1 ; minimum, drives one inverter
xwenbuf WEN WENN VDD VSS sg13g2_inv_4 ; 32 nand inputs in the bitline drivers and about 100 um of wire

* word line enable
* rises after CK1 so the latched address and the predecoder have settled, falls straight from CK
xwlennor WLENWINDOW CK CK1 VDD VSS sg13g2_nor2_1 ; minimum, one gate load
xwlennand WLENN WRITE WLENWINDOW VDD VSS sg13g2_nand2_1 ; minimum, drives one inverter
xwlenbuf WLEN WLENN VDD VSS sg13g2_inv_4 ; 16 nand3 inputs and about 60 um of wire

.ends
