* word row of the master-slave match line

.subckt peatag_word
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ WL PRE PREB MISS VDD VSS

* cells, segment s holds bits 4s to 4s+3
xcell0 BL0 BLB0 WL SL0 SLB0 MML SML0 VDD VSS cam_cell
xcell1 BL1 BLB1 WL SL1 SLB1 MML SML0 VDD VSS cam_cell
xcell2 BL2 BLB2 WL SL2 SLB2 MML SML0 VDD VSS cam_cell
xcell3 BL3 BLB3 WL SL3 SLB3 MML SML0 VDD VSS cam_cell
xcell4 BL4 BLB4 WL SL4 SLB4 MML SML1 VDD VSS cam_cell
xcell5 BL5 BLB5 WL SL5 SLB5 MML SML1 VDD VSS cam_cell
xcell6 BL6 BLB6 WL SL6 SLB6 MML SML1 VDD VSS cam_cell
xcell7 BL7 BLB7 WL SL7 SLB7 MML SML1 VDD VSS cam_cell
xcell8 BL8 BLB8 WL SL8 SLB8 MML SML2 VDD VSS cam_cell
xcell9 BL9 BLB9 WL SL9 SLB9 MML SML2 VDD VSS cam_cell
xcell10 BL10 BLB10 WL SL10 SLB10 MML SML2 VDD VSS cam_cell
xcell11 BL11 BLB11 WL SL11 SLB11 MML SML2 VDD VSS cam_cell
xcell12 BL12 BLB12 WL SL12 SLB12 MML SML3 VDD VSS cam_cell
xcell13 BL13 BLB13 WL SL13 SLB13 MML SML3 VDD VSS cam_cell
xcell14 BL14 BLB14 WL SL14 SLB14 MML SML3 VDD VSS cam_cell
xcell15 BL15 BLB15 WL SL15 SLB15 MML SML3 VDD VSS cam_cell

* periphery
xreset0 SML0 PRE VSS sml_reset
xreset1 SML1 PRE VSS sml_reset
xreset2 SML2 PRE VSS sml_reset
xreset3 SML3 PRE VSS sml_reset
xmml MML PREB VDD VSS mml_pre
xfml SML0 SML1 SML2 SML3 PREB FML MISS VDD VSS fml

* wire loads, Metal2 at 0.17 fF/um
cmml MML VSS 10.9f ; 64 um
csml0 SML0 VSS 2.72f ; 16 um
csml1 SML1 VSS 2.72f ; 16 um
csml2 SML2 VSS 2.72f ; 16 um
csml3 SML3 VSS 2.72f ; 16 um
cwl WL VSS 12.2f ; 72 um
cpre PRE VSS 2.0f ; four 3 um runs through the segment gaps
cpreb PREB VSS 0.68f ; 4 um stub, both precharge devices sit at the row end
cfml FML VSS 10.9f ; 64 um
.ends peatag_word
