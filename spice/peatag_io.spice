.subckt peatag_io
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 ADDR0 ADDR1
+ ADDR2 ADDR3 WE SE RST_N LATCH LATCHB WLEN CAPTURE CAPTUREB CAPTUREM CAPTUREMB MISS0 MISS1 MISS2
+ MISS3 MISS4 MISS5 MISS6 MISS7 MISS8 MISS9 MISS10 MISS11 MISS12 MISS13 MISS14 MISS15 D0 D1 D2 D3 D4
+ D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 SEARCH WRITE MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9
+ MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 VDD VSS

* data latches
* each one is placed below its own column beside its two drivers, so its D line is about 10 um long
xdin0 DIN0 LATCH LATCHB D0 VDD VSS data_latch
xdin1 DIN1 LATCH LATCHB D1 VDD VSS data_latch
xdin2 DIN2 LATCH LATCHB D2 VDD VSS data_latch
xdin3 DIN3 LATCH LATCHB D3 VDD VSS data_latch
xdin4 DIN4 LATCH LATCHB D4 VDD VSS data_latch
xdin5 DIN5 LATCH LATCHB D5 VDD VSS data_latch
xdin6 DIN6 LATCH LATCHB D6 VDD VSS data_latch
xdin7 DIN7 LATCH LATCHB D7 VDD VSS data_latch
xdin8 DIN8 LATCH LATCHB D8 VDD VSS data_latch
xdin9 DIN9 LATCH LATCHB D9 VDD VSS data_latch
xdin10 DIN10 LATCH LATCHB D10 VDD VSS data_latch
xdin11 DIN11 LATCH LATCHB D11 VDD VSS data_latch
xdin12 DIN12 LATCH LATCHB D12 VDD VSS data_latch
xdin13 DIN13 LATCH LATCHB D13 VDD VSS data_latch
xdin14 DIN14 LATCH LATCHB D14 VDD VSS data_latch
xdin15 DIN15 LATCH LATCHB D15 VDD VSS data_latch

* address latches
* The address matters only in a write, so these latches open only while the WE pin is high as well
* and stay shut through searches. The nand adds one gate delay to their closing, against the 0.3 ns
* hold limit.
xaddrgate ADDRGATEN LATCH WE VDD VSS sg13g2_nand2_1 ; minimum, four latch gates close by
xaddr0 A0 ADDR0 ADDRGATEN VDD VDD VSS sg13g2_dllrq_1 ; smallest low-gated latch, one inverter and two predecoder inputs
xaddr1 A1 ADDR1 ADDRGATEN VDD VDD VSS sg13g2_dllrq_1 ; as xaddr0
xaddr2 A2 ADDR2 ADDRGATEN VDD VDD VSS sg13g2_dllrq_1 ; as xaddr0
xaddr3 A3 ADDR3 ADDRGATEN VDD VDD VSS sg13g2_dllrq_1 ; as xaddr0

* control latches
xwe WRITE WE LATCH RST_N VDD VSS sg13g2_dlhrq_1 ; smallest latch with clear, light load
xse SEQ SE LATCH RST_N VDD VSS sg13g2_dlhrq_1 ; smallest latch with clear, one gate load

* a write wins over a search
xsearch SEARCHI WRITE SEQ VDD VSS sg13g2_nor2b_1 ; drives only the buffer
xsearchbuf SEARCH SEARCHI VDD VSS sg13g2_buf_2 ; about 100 um of wire to the precharge gate and the SEARCHQ latch

* predecoder
* minimum gates, each drives four nand3 inputs
xaddrinv0 AN0 A0 VDD VSS sg13g2_inv_1
xaddrinv1 AN1 A1 VDD VSS sg13g2_inv_1
xaddrinv2 AN2 A2 VDD VSS sg13g2_inv_1
xaddrinv3 AN3 A3 VDD VSS sg13g2_inv_1
xlow0 LOW0 A1 A0 VDD VSS sg13g2_nor2_1
xlow1 LOW1 A1 AN0 VDD VSS sg13g2_nor2_1
xlow2 LOW2 AN1 A0 VDD VSS sg13g2_nor2_1
xlow3 LOW3 AN1 AN0 VDD VSS sg13g2_nor2_1
xhigh0 HIGH0 A3 A2 VDD VSS sg13g2_nor2_1
xhigh1 HIGH1 A3 AN2 VDD VSS sg13g2_nor2_1
xhigh2 HIGH2 AN3 A2 VDD VSS sg13g2_nor2_1
xhigh3 HIGH3 AN3 AN2 VDD VSS sg13g2_nor2_1

* word-line drivers
* WLEN goes on input A, next to the output, because it arrives last. inv_2 drives 32 access gates
* and about 80 um of wire (about 35 fF) in under 0.2 ns at ss_cold.
xwlnand0 WLN0 WLEN LOW0 HIGH0 VDD VSS sg13g2_nand3_1
xwlinv0 WL0 WLN0 VDD VSS sg13g2_inv_2
xwlnand1 WLN1 WLEN LOW1 HIGH0 VDD VSS sg13g2_nand3_1
xwlinv1 WL1 WLN1 VDD VSS sg13g2_inv_2
xwlnand2 WLN2 WLEN LOW2 HIGH0 VDD VSS sg13g2_nand3_1
xwlinv2 WL2 WLN2 VDD VSS sg13g2_inv_2
xwlnand3 WLN3 WLEN LOW3 HIGH0 VDD VSS sg13g2_nand3_1
xwlinv3 WL3 WLN3 VDD VSS sg13g2_inv_2
xwlnand4 WLN4 WLEN LOW0 HIGH1 VDD VSS sg13g2_nand3_1
xwlinv4 WL4 WLN4 VDD VSS sg13g2_inv_2
xwlnand5 WLN5 WLEN LOW1 HIGH1 VDD VSS sg13g2_nand3_1
xwlinv5 WL5 WLN5 VDD VSS sg13g2_inv_2
xwlnand6 WLN6 WLEN LOW2 HIGH1 VDD VSS sg13g2_nand3_1
xwlinv6 WL6 WLN6 VDD VSS sg13g2_inv_2
xwlnand7 WLN7 WLEN LOW3 HIGH1 VDD VSS sg13g2_nand3_1
xwlinv7 WL7 WLN7 VDD VSS sg13g2_inv_2
xwlnand8 WLN8 WLEN LOW0 HIGH2 VDD VSS sg13g2_nand3_1
xwlinv8 WL8 WLN8 VDD VSS sg13g2_inv_2
xwlnand9 WLN9 WLEN LOW1 HIGH2 VDD VSS sg13g2_nand3_1
xwlinv9 WL9 WLN9 VDD VSS sg13g2_inv_2
xwlnand10 WLN10 WLEN LOW2 HIGH2 VDD VSS sg13g2_nand3_1
xwlinv10 WL10 WLN10 VDD VSS sg13g2_inv_2
xwlnand11 WLN11 WLEN LOW3 HIGH2 VDD VSS sg13g2_nand3_1
xwlinv11 WL11 WLN11 VDD VSS sg13g2_inv_2
xwlnand12 WLN12 WLEN LOW0 HIGH3 VDD VSS sg13g2_nand3_1
xwlinv12 WL12 WLN12 VDD VSS sg13g2_inv_2
xwlnand13 WLN13 WLEN LOW1 HIGH3 VDD VSS sg13g2_nand3_1
xwlinv13 WL13 WLN13 VDD VSS sg13g2_inv_2
xwlnand14 WLN14 WLEN LOW2 HIGH3 VDD VSS sg13g2_nand3_1
xwlinv14 WL14 WLN14 VDD VSS sg13g2_inv_2
xwlnand15 WLN15 WLEN LOW3 HIGH3 VDD VSS sg13g2_nand3_1
xwlinv15 WL15 WLN15 VDD VSS sg13g2_inv_2

* match latches
* MISS is captured directly and MATCH is formed after the latches, so a run of misses toggles nothing
* past the latch inputs. The ending cycle's SEARCH is held in its own latch, which gives MATCH = 0
* after reset and after any cycle that was not a search. Two hazards would pulse MATCH high when both
* latch outputs change in one capture. The MISS latches are therefore opened only in a search (the
* timing block gates CAPTUREM and CAPTUREMB with SEARCH), so they hold still when SEARCHQ falls, and
* the rise of SEARCHQ reaches the gates one delay cell late.
xsearchq SEARCH CAPTURE CAPTUREB RST_N SEARCHQ VDD VSS capture_latch
xsearchdelay SEARCHQD SEARCHQ VDD VSS sg13g2_dlygate4sd1_1 ; shortest kit delay cell, longer than the gated capture path
xsearchgate SEARCHQG SEARCHQ SEARCHQD VDD VSS sg13g2_and2_1 ; rises late and falls at once, 16 gate inputs along the match latches

* match latch column
* The SEARCHQ latch sits beside the timing block, so SEARCHQG runs 100 um to the match latches at the
* right end of the rows. CAPTUREM, CAPTUREMB and SEARCHQG then run 38 um along them.
cwiresearchrun SEARCHQG VSS 17f
cwirecapture CAPTUREM VSS 6.5f
cwirecaptureb CAPTUREMB VSS 6.5f
cwiresearch SEARCHQG VSS 6.5f

* each latch drives one gate and each minimum gate one port
xmiss0 MISS0 CAPTUREM CAPTUREMB RST_N MISSQ0 VDD VSS capture_latch
xmatch0 MATCH0 MISSQ0 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss1 MISS1 CAPTUREM CAPTUREMB RST_N MISSQ1 VDD VSS capture_latch
xmatch1 MATCH1 MISSQ1 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss2 MISS2 CAPTUREM CAPTUREMB RST_N MISSQ2 VDD VSS capture_latch
xmatch2 MATCH2 MISSQ2 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss3 MISS3 CAPTUREM CAPTUREMB RST_N MISSQ3 VDD VSS capture_latch
xmatch3 MATCH3 MISSQ3 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss4 MISS4 CAPTUREM CAPTUREMB RST_N MISSQ4 VDD VSS capture_latch
xmatch4 MATCH4 MISSQ4 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss5 MISS5 CAPTUREM CAPTUREMB RST_N MISSQ5 VDD VSS capture_latch
xmatch5 MATCH5 MISSQ5 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss6 MISS6 CAPTUREM CAPTUREMB RST_N MISSQ6 VDD VSS capture_latch
xmatch6 MATCH6 MISSQ6 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss7 MISS7 CAPTUREM CAPTUREMB RST_N MISSQ7 VDD VSS capture_latch
xmatch7 MATCH7 MISSQ7 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss8 MISS8 CAPTUREM CAPTUREMB RST_N MISSQ8 VDD VSS capture_latch
xmatch8 MATCH8 MISSQ8 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss9 MISS9 CAPTUREM CAPTUREMB RST_N MISSQ9 VDD VSS capture_latch
xmatch9 MATCH9 MISSQ9 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss10 MISS10 CAPTUREM CAPTUREMB RST_N MISSQ10 VDD VSS capture_latch
xmatch10 MATCH10 MISSQ10 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss11 MISS11 CAPTUREM CAPTUREMB RST_N MISSQ11 VDD VSS capture_latch
xmatch11 MATCH11 MISSQ11 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss12 MISS12 CAPTUREM CAPTUREMB RST_N MISSQ12 VDD VSS capture_latch
xmatch12 MATCH12 MISSQ12 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss13 MISS13 CAPTUREM CAPTUREMB RST_N MISSQ13 VDD VSS capture_latch
xmatch13 MATCH13 MISSQ13 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss14 MISS14 CAPTUREM CAPTUREMB RST_N MISSQ14 VDD VSS capture_latch
xmatch14 MATCH14 MISSQ14 SEARCHQG VDD VSS sg13g2_nor2b_1
xmiss15 MISS15 CAPTUREM CAPTUREMB RST_N MISSQ15 VDD VSS capture_latch
xmatch15 MATCH15 MISSQ15 SEARCHQG VDD VSS sg13g2_nor2b_1

.ends
