.include spice/peatag_word.spice
.include spice/peatag_timing.spice
.include spice/peatag_io.spice

.subckt peatag_core CLK RST_N WE SE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ VDD_ARRAY VDD_SL VDD_BL VDD_TIMING VDD_IO VSS

* timing
* The clock buffer is the one at the timing block's input. A second one here would delay LATCH
* falling against the 0.3 ns hold limit.
xtiming CLK SEARCH WRITE PRE PREB EVAL WEN WLEN CAPTURE CAPTUREB CAPTUREM CAPTUREMB LATCH LATCHB
+ VDD_TIMING VSS peatag_timing

* latches, decoder and match capture
xio DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ ADDR0 ADDR1 ADDR2 ADDR3 WE SE RST_N LATCH LATCHB WLEN CAPTURE CAPTUREB CAPTUREM CAPTUREMB
+ MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 MISS8 MISS9 MISS10 MISS11 MISS12 MISS13 MISS14 MISS15
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ SEARCH WRITE
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ VDD_IO VSS peatag_io

* search-line drivers
xsl0 D0 EVAL SL0 SLB0 VDD_SL VSS sl_drv
xsl1 D1 EVAL SL1 SLB1 VDD_SL VSS sl_drv
xsl2 D2 EVAL SL2 SLB2 VDD_SL VSS sl_drv
xsl3 D3 EVAL SL3 SLB3 VDD_SL VSS sl_drv
xsl4 D4 EVAL SL4 SLB4 VDD_SL VSS sl_drv
xsl5 D5 EVAL SL5 SLB5 VDD_SL VSS sl_drv
xsl6 D6 EVAL SL6 SLB6 VDD_SL VSS sl_drv
xsl7 D7 EVAL SL7 SLB7 VDD_SL VSS sl_drv
xsl8 D8 EVAL SL8 SLB8 VDD_SL VSS sl_drv
xsl9 D9 EVAL SL9 SLB9 VDD_SL VSS sl_drv
xsl10 D10 EVAL SL10 SLB10 VDD_SL VSS sl_drv
xsl11 D11 EVAL SL11 SLB11 VDD_SL VSS sl_drv
xsl12 D12 EVAL SL12 SLB12 VDD_SL VSS sl_drv
xsl13 D13 EVAL SL13 SLB13 VDD_SL VSS sl_drv
xsl14 D14 EVAL SL14 SLB14 VDD_SL VSS sl_drv
xsl15 D15 EVAL SL15 SLB15 VDD_SL VSS sl_drv

* bitline drivers
xbl0 D0 WEN BL0 BLB0 VDD_BL VSS bl_drv
xbl1 D1 WEN BL1 BLB1 VDD_BL VSS bl_drv
xbl2 D2 WEN BL2 BLB2 VDD_BL VSS bl_drv
xbl3 D3 WEN BL3 BLB3 VDD_BL VSS bl_drv
xbl4 D4 WEN BL4 BLB4 VDD_BL VSS bl_drv
xbl5 D5 WEN BL5 BLB5 VDD_BL VSS bl_drv
xbl6 D6 WEN BL6 BLB6 VDD_BL VSS bl_drv
xbl7 D7 WEN BL7 BLB7 VDD_BL VSS bl_drv
xbl8 D8 WEN BL8 BLB8 VDD_BL VSS bl_drv
xbl9 D9 WEN BL9 BLB9 VDD_BL VSS bl_drv
xbl10 D10 WEN BL10 BLB10 VDD_BL VSS bl_drv
xbl11 D11 WEN BL11 BLB11 VDD_BL VSS bl_drv
xbl12 D12 WEN BL12 BLB12 VDD_BL VSS bl_drv
xbl13 D13 WEN BL13 BLB13 VDD_BL VSS bl_drv
xbl14 D14 WEN BL14 BLB14 VDD_BL VSS bl_drv
xbl15 D15 WEN BL15 BLB15 VDD_BL VSS bl_drv

* words
xword0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL0 PRE PREB MISS0 VDD_ARRAY VSS peatag_word
xword1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL1 PRE PREB MISS1 VDD_ARRAY VSS peatag_word
xword2 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL2 PRE PREB MISS2 VDD_ARRAY VSS peatag_word
xword3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL3 PRE PREB MISS3 VDD_ARRAY VSS peatag_word
xword4 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL4 PRE PREB MISS4 VDD_ARRAY VSS peatag_word
xword5 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL5 PRE PREB MISS5 VDD_ARRAY VSS peatag_word
xword6 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL6 PRE PREB MISS6 VDD_ARRAY VSS peatag_word
xword7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL7 PRE PREB MISS7 VDD_ARRAY VSS peatag_word
xword8 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL8 PRE PREB MISS8 VDD_ARRAY VSS peatag_word
xword9 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL9 PRE PREB MISS9 VDD_ARRAY VSS peatag_word
xword10 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL10 PRE PREB MISS10 VDD_ARRAY VSS peatag_word
xword11 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL11 PRE PREB MISS11 VDD_ARRAY VSS peatag_word
xword12 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL12 PRE PREB MISS12 VDD_ARRAY VSS peatag_word
xword13 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL13 PRE PREB MISS13 VDD_ARRAY VSS peatag_word
xword14 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL14 PRE PREB MISS14 VDD_ARRAY VSS peatag_word
xword15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL15 PRE PREB MISS15 VDD_ARRAY VSS peatag_word

* column wires
* 40 um over the rows and 20 um down to the drivers, Metal2 at 0.17 fF/um
csl0 SL0 VSS 10.2f
csl1 SL1 VSS 10.2f
csl2 SL2 VSS 10.2f
csl3 SL3 VSS 10.2f
csl4 SL4 VSS 10.2f
csl5 SL5 VSS 10.2f
csl6 SL6 VSS 10.2f
csl7 SL7 VSS 10.2f
csl8 SL8 VSS 10.2f
csl9 SL9 VSS 10.2f
csl10 SL10 VSS 10.2f
csl11 SL11 VSS 10.2f
csl12 SL12 VSS 10.2f
csl13 SL13 VSS 10.2f
csl14 SL14 VSS 10.2f
csl15 SL15 VSS 10.2f
cslb0 SLB0 VSS 10.2f
cslb1 SLB1 VSS 10.2f
cslb2 SLB2 VSS 10.2f
cslb3 SLB3 VSS 10.2f
cslb4 SLB4 VSS 10.2f
cslb5 SLB5 VSS 10.2f
cslb6 SLB6 VSS 10.2f
cslb7 SLB7 VSS 10.2f
cslb8 SLB8 VSS 10.2f
cslb9 SLB9 VSS 10.2f
cslb10 SLB10 VSS 10.2f
cslb11 SLB11 VSS 10.2f
cslb12 SLB12 VSS 10.2f
cslb13 SLB13 VSS 10.2f
cslb14 SLB14 VSS 10.2f
cslb15 SLB15 VSS 10.2f
cbl0 BL0 VSS 10.2f
cbl1 BL1 VSS 10.2f
cbl2 BL2 VSS 10.2f
cbl3 BL3 VSS 10.2f
cbl4 BL4 VSS 10.2f
cbl5 BL5 VSS 10.2f
cbl6 BL6 VSS 10.2f
cbl7 BL7 VSS 10.2f
cbl8 BL8 VSS 10.2f
cbl9 BL9 VSS 10.2f
cbl10 BL10 VSS 10.2f
cbl11 BL11 VSS 10.2f
cbl12 BL12 VSS 10.2f
cbl13 BL13 VSS 10.2f
cbl14 BL14 VSS 10.2f
cbl15 BL15 VSS 10.2f
cblb0 BLB0 VSS 10.2f
cblb1 BLB1 VSS 10.2f
cblb2 BLB2 VSS 10.2f
cblb3 BLB3 VSS 10.2f
cblb4 BLB4 VSS 10.2f
cblb5 BLB5 VSS 10.2f
cblb6 BLB6 VSS 10.2f
cblb7 BLB7 VSS 10.2f
cblb8 BLB8 VSS 10.2f
cblb9 BLB9 VSS 10.2f
cblb10 BLB10 VSS 10.2f
cblb11 BLB11 VSS 10.2f
cblb12 BLB12 VSS 10.2f
cblb13 BLB13 VSS 10.2f
cblb14 BLB14 VSS 10.2f
cblb15 BLB15 VSS 10.2f

* control wires
* PRE reaches the rows in four vertical runs through the segment gaps, whose pieces are in the word.
* The runs are joined only by a feed of about 100 um below the array.
cpre PRE VSS 17f
* PREB reaches only the precharge devices at the row ends, 130 um along the bottom and up the right edge
cpreb PREB VSS 22.1f
* 100 um along the driver strip below the columns
ceval EVAL VSS 17f
cwen WEN VSS 17f
* 60 um from the timing block to the decoder
cwlen WLEN VSS 10.2f
cwrite WRITE VSS 10.2f
* 100 um from the control latches to the timing block and the SEARCHQ latch beside it
csearch SEARCH VSS 17f
* 10 um from the timing block to the SEARCHQ latch
ccapture CAPTURE VSS 1.7f
ccaptureb CAPTUREB VSS 1.7f
* 100 um along the bottom to the match latches at the right end of the rows, which hold their own column
ccapturem CAPTUREM VSS 17f
ccapturemb CAPTUREMB VSS 17f
* LATCH runs 100 um to the control and address latches and 72 um more along the data latches
* below the columns, LATCHB only the 100 um to and along the data latches
clatch LATCH VSS 29.2f
clatchb LATCHB VSS 17f

* latched data
* 10 um from each data latch to the two drivers of its column
cd0 D0 VSS 1.7f
cd1 D1 VSS 1.7f
cd2 D2 VSS 1.7f
cd3 D3 VSS 1.7f
cd4 D4 VSS 1.7f
cd5 D5 VSS 1.7f
cd6 D6 VSS 1.7f
cd7 D7 VSS 1.7f
cd8 D8 VSS 1.7f
cd9 D9 VSS 1.7f
cd10 D10 VSS 1.7f
cd11 D11 VSS 1.7f
cd12 D12 VSS 1.7f
cd13 D13 VSS 1.7f
cd14 D14 VSS 1.7f
cd15 D15 VSS 1.7f
.ends

.subckt peatag CLK RST_N WE SE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ VDD VSS
xcore CLK RST_N WE SE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ VDD VDD VDD VDD VDD VSS peatag_core
.ends
