Peatag power bench, all-miss searches at 100 MHz with the key alternating between complements

.include spice/peatag.spice

* The run starts from rest (uic) with the stores holding the array bench's pattern, against which
* both keys miss all four SMLs of every word. The first three cycles settle the macro. The store
* nodes carry the names of the extracted row (xcell0_d), which the sign-off keeps only one level down.
.ic v(xcore.xword0.xcell0_d)=0 v(xcore.xword0.xcell0_db)={vdd} v(xcore.xword0.xcell1_d)={vdd} v(xcore.xword0.xcell1_db)=0 v(xcore.xword0.xcell2_d)={vdd} v(xcore.xword0.xcell2_db)=0 v(xcore.xword0.xcell3_d)=0 v(xcore.xword0.xcell3_db)={vdd}
+ v(xcore.xword0.xcell4_d)=0 v(xcore.xword0.xcell4_db)={vdd} v(xcore.xword0.xcell5_d)=0 v(xcore.xword0.xcell5_db)={vdd} v(xcore.xword0.xcell6_d)=0 v(xcore.xword0.xcell6_db)={vdd} v(xcore.xword0.xcell7_d)={vdd} v(xcore.xword0.xcell7_db)=0
+ v(xcore.xword0.xcell8_d)=0 v(xcore.xword0.xcell8_db)={vdd} v(xcore.xword0.xcell9_d)=0 v(xcore.xword0.xcell9_db)={vdd} v(xcore.xword0.xcell10_d)=0 v(xcore.xword0.xcell10_db)={vdd} v(xcore.xword0.xcell11_d)={vdd} v(xcore.xword0.xcell11_db)=0
+ v(xcore.xword0.xcell12_d)=0 v(xcore.xword0.xcell12_db)={vdd} v(xcore.xword0.xcell13_d)=0 v(xcore.xword0.xcell13_db)={vdd} v(xcore.xword0.xcell14_d)=0 v(xcore.xword0.xcell14_db)={vdd} v(xcore.xword0.xcell15_d)={vdd} v(xcore.xword0.xcell15_db)=0
.ic v(xcore.xword1.xcell0_d)={vdd} v(xcore.xword1.xcell0_db)=0 v(xcore.xword1.xcell1_d)={vdd} v(xcore.xword1.xcell1_db)=0 v(xcore.xword1.xcell2_d)={vdd} v(xcore.xword1.xcell2_db)=0 v(xcore.xword1.xcell3_d)=0 v(xcore.xword1.xcell3_db)={vdd}
+ v(xcore.xword1.xcell4_d)=0 v(xcore.xword1.xcell4_db)={vdd} v(xcore.xword1.xcell5_d)=0 v(xcore.xword1.xcell5_db)={vdd} v(xcore.xword1.xcell6_d)=0 v(xcore.xword1.xcell6_db)={vdd} v(xcore.xword1.xcell7_d)={vdd} v(xcore.xword1.xcell7_db)=0
+ v(xcore.xword1.xcell8_d)=0 v(xcore.xword1.xcell8_db)={vdd} v(xcore.xword1.xcell9_d)=0 v(xcore.xword1.xcell9_db)={vdd} v(xcore.xword1.xcell10_d)=0 v(xcore.xword1.xcell10_db)={vdd} v(xcore.xword1.xcell11_d)={vdd} v(xcore.xword1.xcell11_db)=0
+ v(xcore.xword1.xcell12_d)=0 v(xcore.xword1.xcell12_db)={vdd} v(xcore.xword1.xcell13_d)=0 v(xcore.xword1.xcell13_db)={vdd} v(xcore.xword1.xcell14_d)=0 v(xcore.xword1.xcell14_db)={vdd} v(xcore.xword1.xcell15_d)={vdd} v(xcore.xword1.xcell15_db)=0
.ic v(xcore.xword2.xcell0_d)={vdd} v(xcore.xword2.xcell0_db)=0 v(xcore.xword2.xcell1_d)=0 v(xcore.xword2.xcell1_db)={vdd} v(xcore.xword2.xcell2_d)=0 v(xcore.xword2.xcell2_db)={vdd} v(xcore.xword2.xcell3_d)={vdd} v(xcore.xword2.xcell3_db)=0
+ v(xcore.xword2.xcell4_d)=0 v(xcore.xword2.xcell4_db)={vdd} v(xcore.xword2.xcell5_d)=0 v(xcore.xword2.xcell5_db)={vdd} v(xcore.xword2.xcell6_d)=0 v(xcore.xword2.xcell6_db)={vdd} v(xcore.xword2.xcell7_d)=0 v(xcore.xword2.xcell7_db)={vdd}
+ v(xcore.xword2.xcell8_d)={vdd} v(xcore.xword2.xcell8_db)=0 v(xcore.xword2.xcell9_d)=0 v(xcore.xword2.xcell9_db)={vdd} v(xcore.xword2.xcell10_d)=0 v(xcore.xword2.xcell10_db)={vdd} v(xcore.xword2.xcell11_d)={vdd} v(xcore.xword2.xcell11_db)=0
+ v(xcore.xword2.xcell12_d)=0 v(xcore.xword2.xcell12_db)={vdd} v(xcore.xword2.xcell13_d)=0 v(xcore.xword2.xcell13_db)={vdd} v(xcore.xword2.xcell14_d)=0 v(xcore.xword2.xcell14_db)={vdd} v(xcore.xword2.xcell15_d)=0 v(xcore.xword2.xcell15_db)={vdd}
.ic v(xcore.xword3.xcell0_d)={vdd} v(xcore.xword3.xcell0_db)=0 v(xcore.xword3.xcell1_d)=0 v(xcore.xword3.xcell1_db)={vdd} v(xcore.xword3.xcell2_d)=0 v(xcore.xword3.xcell2_db)={vdd} v(xcore.xword3.xcell3_d)={vdd} v(xcore.xword3.xcell3_db)=0
+ v(xcore.xword3.xcell4_d)=0 v(xcore.xword3.xcell4_db)={vdd} v(xcore.xword3.xcell5_d)={vdd} v(xcore.xword3.xcell5_db)=0 v(xcore.xword3.xcell6_d)=0 v(xcore.xword3.xcell6_db)={vdd} v(xcore.xword3.xcell7_d)=0 v(xcore.xword3.xcell7_db)={vdd}
+ v(xcore.xword3.xcell8_d)={vdd} v(xcore.xword3.xcell8_db)=0 v(xcore.xword3.xcell9_d)=0 v(xcore.xword3.xcell9_db)={vdd} v(xcore.xword3.xcell10_d)=0 v(xcore.xword3.xcell10_db)={vdd} v(xcore.xword3.xcell11_d)={vdd} v(xcore.xword3.xcell11_db)=0
+ v(xcore.xword3.xcell12_d)=0 v(xcore.xword3.xcell12_db)={vdd} v(xcore.xword3.xcell13_d)=0 v(xcore.xword3.xcell13_db)={vdd} v(xcore.xword3.xcell14_d)=0 v(xcore.xword3.xcell14_db)={vdd} v(xcore.xword3.xcell15_d)=0 v(xcore.xword3.xcell15_db)={vdd}
.ic v(xcore.xword4.xcell0_d)=0 v(xcore.xword4.xcell0_db)={vdd} v(xcore.xword4.xcell1_d)={vdd} v(xcore.xword4.xcell1_db)=0 v(xcore.xword4.xcell2_d)=0 v(xcore.xword4.xcell2_db)={vdd} v(xcore.xword4.xcell3_d)=0 v(xcore.xword4.xcell3_db)={vdd}
+ v(xcore.xword4.xcell4_d)={vdd} v(xcore.xword4.xcell4_db)=0 v(xcore.xword4.xcell5_d)={vdd} v(xcore.xword4.xcell5_db)=0 v(xcore.xword4.xcell6_d)=0 v(xcore.xword4.xcell6_db)={vdd} v(xcore.xword4.xcell7_d)={vdd} v(xcore.xword4.xcell7_db)=0
+ v(xcore.xword4.xcell8_d)={vdd} v(xcore.xword4.xcell8_db)=0 v(xcore.xword4.xcell9_d)={vdd} v(xcore.xword4.xcell9_db)=0 v(xcore.xword4.xcell10_d)={vdd} v(xcore.xword4.xcell10_db)=0 v(xcore.xword4.xcell11_d)={vdd} v(xcore.xword4.xcell11_db)=0
+ v(xcore.xword4.xcell12_d)=0 v(xcore.xword4.xcell12_db)={vdd} v(xcore.xword4.xcell13_d)=0 v(xcore.xword4.xcell13_db)={vdd} v(xcore.xword4.xcell14_d)={vdd} v(xcore.xword4.xcell14_db)=0 v(xcore.xword4.xcell15_d)=0 v(xcore.xword4.xcell15_db)={vdd}
.ic v(xcore.xword5.xcell0_d)=0 v(xcore.xword5.xcell0_db)={vdd} v(xcore.xword5.xcell1_d)={vdd} v(xcore.xword5.xcell1_db)=0 v(xcore.xword5.xcell2_d)=0 v(xcore.xword5.xcell2_db)={vdd} v(xcore.xword5.xcell3_d)=0 v(xcore.xword5.xcell3_db)={vdd}
+ v(xcore.xword5.xcell4_d)={vdd} v(xcore.xword5.xcell4_db)=0 v(xcore.xword5.xcell5_d)={vdd} v(xcore.xword5.xcell5_db)=0 v(xcore.xword5.xcell6_d)=0 v(xcore.xword5.xcell6_db)={vdd} v(xcore.xword5.xcell7_d)={vdd} v(xcore.xword5.xcell7_db)=0
+ v(xcore.xword5.xcell8_d)={vdd} v(xcore.xword5.xcell8_db)=0 v(xcore.xword5.xcell9_d)={vdd} v(xcore.xword5.xcell9_db)=0 v(xcore.xword5.xcell10_d)=0 v(xcore.xword5.xcell10_db)={vdd} v(xcore.xword5.xcell11_d)={vdd} v(xcore.xword5.xcell11_db)=0
+ v(xcore.xword5.xcell12_d)=0 v(xcore.xword5.xcell12_db)={vdd} v(xcore.xword5.xcell13_d)=0 v(xcore.xword5.xcell13_db)={vdd} v(xcore.xword5.xcell14_d)={vdd} v(xcore.xword5.xcell14_db)=0 v(xcore.xword5.xcell15_d)=0 v(xcore.xword5.xcell15_db)={vdd}
.ic v(xcore.xword6.xcell0_d)={vdd} v(xcore.xword6.xcell0_db)=0 v(xcore.xword6.xcell1_d)={vdd} v(xcore.xword6.xcell1_db)=0 v(xcore.xword6.xcell2_d)={vdd} v(xcore.xword6.xcell2_db)=0 v(xcore.xword6.xcell3_d)=0 v(xcore.xword6.xcell3_db)={vdd}
+ v(xcore.xword6.xcell4_d)={vdd} v(xcore.xword6.xcell4_db)=0 v(xcore.xword6.xcell5_d)={vdd} v(xcore.xword6.xcell5_db)=0 v(xcore.xword6.xcell6_d)={vdd} v(xcore.xword6.xcell6_db)=0 v(xcore.xword6.xcell7_d)=0 v(xcore.xword6.xcell7_db)={vdd}
+ v(xcore.xword6.xcell8_d)={vdd} v(xcore.xword6.xcell8_db)=0 v(xcore.xword6.xcell9_d)={vdd} v(xcore.xword6.xcell9_db)=0 v(xcore.xword6.xcell10_d)={vdd} v(xcore.xword6.xcell10_db)=0 v(xcore.xword6.xcell11_d)=0 v(xcore.xword6.xcell11_db)={vdd}
+ v(xcore.xword6.xcell12_d)=0 v(xcore.xword6.xcell12_db)={vdd} v(xcore.xword6.xcell13_d)=0 v(xcore.xword6.xcell13_db)={vdd} v(xcore.xword6.xcell14_d)=0 v(xcore.xword6.xcell14_db)={vdd} v(xcore.xword6.xcell15_d)=0 v(xcore.xword6.xcell15_db)={vdd}
.ic v(xcore.xword7.xcell0_d)={vdd} v(xcore.xword7.xcell0_db)=0 v(xcore.xword7.xcell1_d)={vdd} v(xcore.xword7.xcell1_db)=0 v(xcore.xword7.xcell2_d)={vdd} v(xcore.xword7.xcell2_db)=0 v(xcore.xword7.xcell3_d)=0 v(xcore.xword7.xcell3_db)={vdd}
+ v(xcore.xword7.xcell4_d)={vdd} v(xcore.xword7.xcell4_db)=0 v(xcore.xword7.xcell5_d)={vdd} v(xcore.xword7.xcell5_db)=0 v(xcore.xword7.xcell6_d)={vdd} v(xcore.xword7.xcell6_db)=0 v(xcore.xword7.xcell7_d)=0 v(xcore.xword7.xcell7_db)={vdd}
+ v(xcore.xword7.xcell8_d)={vdd} v(xcore.xword7.xcell8_db)=0 v(xcore.xword7.xcell9_d)={vdd} v(xcore.xword7.xcell9_db)=0 v(xcore.xword7.xcell10_d)={vdd} v(xcore.xword7.xcell10_db)=0 v(xcore.xword7.xcell11_d)=0 v(xcore.xword7.xcell11_db)={vdd}
+ v(xcore.xword7.xcell12_d)=0 v(xcore.xword7.xcell12_db)={vdd} v(xcore.xword7.xcell13_d)=0 v(xcore.xword7.xcell13_db)={vdd} v(xcore.xword7.xcell14_d)=0 v(xcore.xword7.xcell14_db)={vdd} v(xcore.xword7.xcell15_d)={vdd} v(xcore.xword7.xcell15_db)=0
.ic v(xcore.xword8.xcell0_d)=0 v(xcore.xword8.xcell0_db)={vdd} v(xcore.xword8.xcell1_d)=0 v(xcore.xword8.xcell1_db)={vdd} v(xcore.xword8.xcell2_d)={vdd} v(xcore.xword8.xcell2_db)=0 v(xcore.xword8.xcell3_d)=0 v(xcore.xword8.xcell3_db)={vdd}
+ v(xcore.xword8.xcell4_d)={vdd} v(xcore.xword8.xcell4_db)=0 v(xcore.xword8.xcell5_d)=0 v(xcore.xword8.xcell5_db)={vdd} v(xcore.xword8.xcell6_d)={vdd} v(xcore.xword8.xcell6_db)=0 v(xcore.xword8.xcell7_d)={vdd} v(xcore.xword8.xcell7_db)=0
+ v(xcore.xword8.xcell8_d)=0 v(xcore.xword8.xcell8_db)={vdd} v(xcore.xword8.xcell9_d)={vdd} v(xcore.xword8.xcell9_db)=0 v(xcore.xword8.xcell10_d)={vdd} v(xcore.xword8.xcell10_db)=0 v(xcore.xword8.xcell11_d)=0 v(xcore.xword8.xcell11_db)={vdd}
+ v(xcore.xword8.xcell12_d)={vdd} v(xcore.xword8.xcell12_db)=0 v(xcore.xword8.xcell13_d)=0 v(xcore.xword8.xcell13_db)={vdd} v(xcore.xword8.xcell14_d)=0 v(xcore.xword8.xcell14_db)={vdd} v(xcore.xword8.xcell15_d)=0 v(xcore.xword8.xcell15_db)={vdd}
.ic v(xcore.xword9.xcell0_d)=0 v(xcore.xword9.xcell0_db)={vdd} v(xcore.xword9.xcell1_d)=0 v(xcore.xword9.xcell1_db)={vdd} v(xcore.xword9.xcell2_d)={vdd} v(xcore.xword9.xcell2_db)=0 v(xcore.xword9.xcell3_d)={vdd} v(xcore.xword9.xcell3_db)=0
+ v(xcore.xword9.xcell4_d)={vdd} v(xcore.xword9.xcell4_db)=0 v(xcore.xword9.xcell5_d)=0 v(xcore.xword9.xcell5_db)={vdd} v(xcore.xword9.xcell6_d)={vdd} v(xcore.xword9.xcell6_db)=0 v(xcore.xword9.xcell7_d)={vdd} v(xcore.xword9.xcell7_db)=0
+ v(xcore.xword9.xcell8_d)=0 v(xcore.xword9.xcell8_db)={vdd} v(xcore.xword9.xcell9_d)={vdd} v(xcore.xword9.xcell9_db)=0 v(xcore.xword9.xcell10_d)={vdd} v(xcore.xword9.xcell10_db)=0 v(xcore.xword9.xcell11_d)=0 v(xcore.xword9.xcell11_db)={vdd}
+ v(xcore.xword9.xcell12_d)={vdd} v(xcore.xword9.xcell12_db)=0 v(xcore.xword9.xcell13_d)=0 v(xcore.xword9.xcell13_db)={vdd} v(xcore.xword9.xcell14_d)=0 v(xcore.xword9.xcell14_db)={vdd} v(xcore.xword9.xcell15_d)=0 v(xcore.xword9.xcell15_db)={vdd}
.ic v(xcore.xword10.xcell0_d)=0 v(xcore.xword10.xcell0_db)={vdd} v(xcore.xword10.xcell1_d)=0 v(xcore.xword10.xcell1_db)={vdd} v(xcore.xword10.xcell2_d)=0 v(xcore.xword10.xcell2_db)={vdd} v(xcore.xword10.xcell3_d)=0 v(xcore.xword10.xcell3_db)={vdd}
+ v(xcore.xword10.xcell4_d)={vdd} v(xcore.xword10.xcell4_db)=0 v(xcore.xword10.xcell5_d)=0 v(xcore.xword10.xcell5_db)={vdd} v(xcore.xword10.xcell6_d)=0 v(xcore.xword10.xcell6_db)={vdd} v(xcore.xword10.xcell7_d)={vdd} v(xcore.xword10.xcell7_db)=0
+ v(xcore.xword10.xcell8_d)={vdd} v(xcore.xword10.xcell8_db)=0 v(xcore.xword10.xcell9_d)=0 v(xcore.xword10.xcell9_db)={vdd} v(xcore.xword10.xcell10_d)={vdd} v(xcore.xword10.xcell10_db)=0 v(xcore.xword10.xcell11_d)={vdd} v(xcore.xword10.xcell11_db)=0
+ v(xcore.xword10.xcell12_d)={vdd} v(xcore.xword10.xcell12_db)=0 v(xcore.xword10.xcell13_d)=0 v(xcore.xword10.xcell13_db)={vdd} v(xcore.xword10.xcell14_d)={vdd} v(xcore.xword10.xcell14_db)=0 v(xcore.xword10.xcell15_d)={vdd} v(xcore.xword10.xcell15_db)=0
.ic v(xcore.xword11.xcell0_d)=0 v(xcore.xword11.xcell0_db)={vdd} v(xcore.xword11.xcell1_d)=0 v(xcore.xword11.xcell1_db)={vdd} v(xcore.xword11.xcell2_d)=0 v(xcore.xword11.xcell2_db)={vdd} v(xcore.xword11.xcell3_d)=0 v(xcore.xword11.xcell3_db)={vdd}
+ v(xcore.xword11.xcell4_d)={vdd} v(xcore.xword11.xcell4_db)=0 v(xcore.xword11.xcell5_d)=0 v(xcore.xword11.xcell5_db)={vdd} v(xcore.xword11.xcell6_d)={vdd} v(xcore.xword11.xcell6_db)=0 v(xcore.xword11.xcell7_d)={vdd} v(xcore.xword11.xcell7_db)=0
+ v(xcore.xword11.xcell8_d)={vdd} v(xcore.xword11.xcell8_db)=0 v(xcore.xword11.xcell9_d)=0 v(xcore.xword11.xcell9_db)={vdd} v(xcore.xword11.xcell10_d)={vdd} v(xcore.xword11.xcell10_db)=0 v(xcore.xword11.xcell11_d)={vdd} v(xcore.xword11.xcell11_db)=0
+ v(xcore.xword11.xcell12_d)={vdd} v(xcore.xword11.xcell12_db)=0 v(xcore.xword11.xcell13_d)=0 v(xcore.xword11.xcell13_db)={vdd} v(xcore.xword11.xcell14_d)={vdd} v(xcore.xword11.xcell14_db)=0 v(xcore.xword11.xcell15_d)={vdd} v(xcore.xword11.xcell15_db)=0
.ic v(xcore.xword12.xcell0_d)={vdd} v(xcore.xword12.xcell0_db)=0 v(xcore.xword12.xcell1_d)=0 v(xcore.xword12.xcell1_db)={vdd} v(xcore.xword12.xcell2_d)=0 v(xcore.xword12.xcell2_db)={vdd} v(xcore.xword12.xcell3_d)={vdd} v(xcore.xword12.xcell3_db)=0
+ v(xcore.xword12.xcell4_d)=0 v(xcore.xword12.xcell4_db)={vdd} v(xcore.xword12.xcell5_d)=0 v(xcore.xword12.xcell5_db)={vdd} v(xcore.xword12.xcell6_d)={vdd} v(xcore.xword12.xcell6_db)=0 v(xcore.xword12.xcell7_d)=0 v(xcore.xword12.xcell7_db)={vdd}
+ v(xcore.xword12.xcell8_d)=0 v(xcore.xword12.xcell8_db)={vdd} v(xcore.xword12.xcell9_d)=0 v(xcore.xword12.xcell9_db)={vdd} v(xcore.xword12.xcell10_d)=0 v(xcore.xword12.xcell10_db)={vdd} v(xcore.xword12.xcell11_d)=0 v(xcore.xword12.xcell11_db)={vdd}
+ v(xcore.xword12.xcell12_d)={vdd} v(xcore.xword12.xcell12_db)=0 v(xcore.xword12.xcell13_d)=0 v(xcore.xword12.xcell13_db)={vdd} v(xcore.xword12.xcell14_d)={vdd} v(xcore.xword12.xcell14_db)=0 v(xcore.xword12.xcell15_d)={vdd} v(xcore.xword12.xcell15_db)=0
.ic v(xcore.xword13.xcell0_d)={vdd} v(xcore.xword13.xcell0_db)=0 v(xcore.xword13.xcell1_d)=0 v(xcore.xword13.xcell1_db)={vdd} v(xcore.xword13.xcell2_d)=0 v(xcore.xword13.xcell2_db)={vdd} v(xcore.xword13.xcell3_d)={vdd} v(xcore.xword13.xcell3_db)=0
+ v(xcore.xword13.xcell4_d)=0 v(xcore.xword13.xcell4_db)={vdd} v(xcore.xword13.xcell5_d)=0 v(xcore.xword13.xcell5_db)={vdd} v(xcore.xword13.xcell6_d)={vdd} v(xcore.xword13.xcell6_db)=0 v(xcore.xword13.xcell7_d)=0 v(xcore.xword13.xcell7_db)={vdd}
+ v(xcore.xword13.xcell8_d)=0 v(xcore.xword13.xcell8_db)={vdd} v(xcore.xword13.xcell9_d)={vdd} v(xcore.xword13.xcell9_db)=0 v(xcore.xword13.xcell10_d)=0 v(xcore.xword13.xcell10_db)={vdd} v(xcore.xword13.xcell11_d)=0 v(xcore.xword13.xcell11_db)={vdd}
+ v(xcore.xword13.xcell12_d)={vdd} v(xcore.xword13.xcell12_db)=0 v(xcore.xword13.xcell13_d)=0 v(xcore.xword13.xcell13_db)={vdd} v(xcore.xword13.xcell14_d)={vdd} v(xcore.xword13.xcell14_db)=0 v(xcore.xword13.xcell15_d)={vdd} v(xcore.xword13.xcell15_db)=0
.ic v(xcore.xword14.xcell0_d)={vdd} v(xcore.xword14.xcell0_db)=0 v(xcore.xword14.xcell1_d)=0 v(xcore.xword14.xcell1_db)={vdd} v(xcore.xword14.xcell2_d)={vdd} v(xcore.xword14.xcell2_db)=0 v(xcore.xword14.xcell3_d)={vdd} v(xcore.xword14.xcell3_db)=0
+ v(xcore.xword14.xcell4_d)=0 v(xcore.xword14.xcell4_db)={vdd} v(xcore.xword14.xcell5_d)={vdd} v(xcore.xword14.xcell5_db)=0 v(xcore.xword14.xcell6_d)={vdd} v(xcore.xword14.xcell6_db)=0 v(xcore.xword14.xcell7_d)={vdd} v(xcore.xword14.xcell7_db)=0
+ v(xcore.xword14.xcell8_d)={vdd} v(xcore.xword14.xcell8_db)=0 v(xcore.xword14.xcell9_d)={vdd} v(xcore.xword14.xcell9_db)=0 v(xcore.xword14.xcell10_d)={vdd} v(xcore.xword14.xcell10_db)=0 v(xcore.xword14.xcell11_d)={vdd} v(xcore.xword14.xcell11_db)=0
+ v(xcore.xword14.xcell12_d)=0 v(xcore.xword14.xcell12_db)={vdd} v(xcore.xword14.xcell13_d)=0 v(xcore.xword14.xcell13_db)={vdd} v(xcore.xword14.xcell14_d)={vdd} v(xcore.xword14.xcell14_db)=0 v(xcore.xword14.xcell15_d)=0 v(xcore.xword14.xcell15_db)={vdd}
.ic v(xcore.xword15.xcell0_d)={vdd} v(xcore.xword15.xcell0_db)=0 v(xcore.xword15.xcell1_d)=0 v(xcore.xword15.xcell1_db)={vdd} v(xcore.xword15.xcell2_d)={vdd} v(xcore.xword15.xcell2_db)=0 v(xcore.xword15.xcell3_d)={vdd} v(xcore.xword15.xcell3_db)=0
+ v(xcore.xword15.xcell4_d)=0 v(xcore.xword15.xcell4_db)={vdd} v(xcore.xword15.xcell5_d)={vdd} v(xcore.xword15.xcell5_db)=0 v(xcore.xword15.xcell6_d)={vdd} v(xcore.xword15.xcell6_db)=0 v(xcore.xword15.xcell7_d)={vdd} v(xcore.xword15.xcell7_db)=0
+ v(xcore.xword15.xcell8_d)={vdd} v(xcore.xword15.xcell8_db)=0 v(xcore.xword15.xcell9_d)={vdd} v(xcore.xword15.xcell9_db)=0 v(xcore.xword15.xcell10_d)={vdd} v(xcore.xword15.xcell10_db)=0 v(xcore.xword15.xcell11_d)={vdd} v(xcore.xword15.xcell11_db)=0
+ v(xcore.xword15.xcell12_d)={vdd} v(xcore.xword15.xcell12_db)=0 v(xcore.xword15.xcell13_d)=0 v(xcore.xword15.xcell13_db)={vdd} v(xcore.xword15.xcell14_d)={vdd} v(xcore.xword15.xcell14_db)=0 v(xcore.xword15.xcell15_d)=0 v(xcore.xword15.xcell15_db)={vdd}

* macro supplies, one a block group
varray vdd_array 0 {vdd}
vsl vdd_sl 0 {vdd}
vbl vdd_bl 0 {vdd}
vtiming vdd_timing 0 {vdd}
vio vdd_io 0 {vdd}

* bench supply
vbench vbench 0 {vdd}

* clock, high for the first half of every cycle
vclk source_clk 0 pulse({vdd} 0 4.95n 100p 100p 4.9n 10n)
xdrive_clk clk source_clk vbench 0 sg13g2_buf_2

* controls
* reset through the first cycle, then a search in every cycle
vrst_n source_rst_n 0 pwl(0 0 7.45n 0 7.55n {vdd})
vse source_se 0 {vdd}
vwe source_we 0 0
vaddr source_addr 0 0
xdrive_rst_n rst_n source_rst_n vbench 0 sg13g2_buf_2
xdrive_se se source_se vbench 0 sg13g2_buf_2
xdrive_we we source_we vbench 0 sg13g2_buf_2
xdrive_addr addr source_addr vbench 0 sg13g2_buf_2

* key, turned to its complement 0.5 ns before CLK falls in every search from the second
vdin0 source_din0 0 pwl(0 0
+ 24.45n 0 24.55n {vdd} 34.45n {vdd} 34.55n 0 44.45n 0 44.55n {vdd}
+ 54.45n {vdd} 54.55n 0 64.45n 0 64.55n {vdd} 74.45n {vdd} 74.55n 0)
vdin1 source_din1 0 pwl(0 {vdd}
+ 24.45n {vdd} 24.55n 0 34.45n 0 34.55n {vdd} 44.45n {vdd} 44.55n 0
+ 54.45n 0 54.55n {vdd} 64.45n {vdd} 64.55n 0 74.45n 0 74.55n {vdd})
vdin2 source_din2 0 pwl(0 0
+ 24.45n 0 24.55n {vdd} 34.45n {vdd} 34.55n 0 44.45n 0 44.55n {vdd}
+ 54.45n {vdd} 54.55n 0 64.45n 0 64.55n {vdd} 74.45n {vdd} 74.55n 0)
vdin3 source_din3 0 pwl(0 {vdd}
+ 24.45n {vdd} 24.55n 0 34.45n 0 34.55n {vdd} 44.45n {vdd} 44.55n 0
+ 54.45n 0 54.55n {vdd} 64.45n {vdd} 64.55n 0 74.45n 0 74.55n {vdd})
vdin4 source_din4 0 pwl(0 {vdd}
+ 24.45n {vdd} 24.55n 0 34.45n 0 34.55n {vdd} 44.45n {vdd} 44.55n 0
+ 54.45n 0 54.55n {vdd} 64.45n {vdd} 64.55n 0 74.45n 0 74.55n {vdd})
vdin5 source_din5 0 pwl(0 0
+ 24.45n 0 24.55n {vdd} 34.45n {vdd} 34.55n 0 44.45n 0 44.55n {vdd}
+ 54.45n {vdd} 54.55n 0 64.45n 0 64.55n {vdd} 74.45n {vdd} 74.55n 0)
vdin6 source_din6 0 pwl(0 {vdd}
+ 24.45n {vdd} 24.55n 0 34.45n 0 34.55n {vdd} 44.45n {vdd} 44.55n 0
+ 54.45n 0 54.55n {vdd} 64.45n {vdd} 64.55n 0 74.45n 0 74.55n {vdd})
vdin7 source_din7 0 pwl(0 0
+ 24.45n 0 24.55n {vdd} 34.45n {vdd} 34.55n 0 44.45n 0 44.55n {vdd}
+ 54.45n {vdd} 54.55n 0 64.45n 0 64.55n {vdd} 74.45n {vdd} 74.55n 0)
vdin8 source_din8 0 pwl(0 {vdd}
+ 24.45n {vdd} 24.55n 0 34.45n 0 34.55n {vdd} 44.45n {vdd} 44.55n 0
+ 54.45n 0 54.55n {vdd} 64.45n {vdd} 64.55n 0 74.45n 0 74.55n {vdd})
vdin9 source_din9 0 pwl(0 {vdd}
+ 24.45n {vdd} 24.55n 0 34.45n 0 34.55n {vdd} 44.45n {vdd} 44.55n 0
+ 54.45n 0 54.55n {vdd} 64.45n {vdd} 64.55n 0 74.45n 0 74.55n {vdd})
vdin10 source_din10 0 pwl(0 0
+ 24.45n 0 24.55n {vdd} 34.45n {vdd} 34.55n 0 44.45n 0 44.55n {vdd}
+ 54.45n {vdd} 54.55n 0 64.45n 0 64.55n {vdd} 74.45n {vdd} 74.55n 0)
vdin11 source_din11 0 pwl(0 0
+ 24.45n 0 24.55n {vdd} 34.45n {vdd} 34.55n 0 44.45n 0 44.55n {vdd}
+ 54.45n {vdd} 54.55n 0 64.45n 0 64.55n {vdd} 74.45n {vdd} 74.55n 0)
vdin12 source_din12 0 pwl(0 0
+ 24.45n 0 24.55n {vdd} 34.45n {vdd} 34.55n 0 44.45n 0 44.55n {vdd}
+ 54.45n {vdd} 54.55n 0 64.45n 0 64.55n {vdd} 74.45n {vdd} 74.55n 0)
vdin13 source_din13 0 pwl(0 0
+ 24.45n 0 24.55n {vdd} 34.45n {vdd} 34.55n 0 44.45n 0 44.55n {vdd}
+ 54.45n {vdd} 54.55n 0 64.45n 0 64.55n {vdd} 74.45n {vdd} 74.55n 0)
vdin14 source_din14 0 pwl(0 {vdd}
+ 24.45n {vdd} 24.55n 0 34.45n 0 34.55n {vdd} 44.45n {vdd} 44.55n 0
+ 54.45n 0 54.55n {vdd} 64.45n {vdd} 64.55n 0 74.45n 0 74.55n {vdd})
vdin15 source_din15 0 pwl(0 {vdd}
+ 24.45n {vdd} 24.55n 0 34.45n 0 34.55n {vdd} 44.45n {vdd} 44.55n 0
+ 54.45n 0 54.55n {vdd} 64.45n {vdd} 64.55n 0 74.45n 0 74.55n {vdd})
xdrive_din0 din0 source_din0 vbench 0 sg13g2_buf_2
xdrive_din1 din1 source_din1 vbench 0 sg13g2_buf_2
xdrive_din2 din2 source_din2 vbench 0 sg13g2_buf_2
xdrive_din3 din3 source_din3 vbench 0 sg13g2_buf_2
xdrive_din4 din4 source_din4 vbench 0 sg13g2_buf_2
xdrive_din5 din5 source_din5 vbench 0 sg13g2_buf_2
xdrive_din6 din6 source_din6 vbench 0 sg13g2_buf_2
xdrive_din7 din7 source_din7 vbench 0 sg13g2_buf_2
xdrive_din8 din8 source_din8 vbench 0 sg13g2_buf_2
xdrive_din9 din9 source_din9 vbench 0 sg13g2_buf_2
xdrive_din10 din10 source_din10 vbench 0 sg13g2_buf_2
xdrive_din11 din11 source_din11 vbench 0 sg13g2_buf_2
xdrive_din12 din12 source_din12 vbench 0 sg13g2_buf_2
xdrive_din13 din13 source_din13 vbench 0 sg13g2_buf_2
xdrive_din14 din14 source_din14 vbench 0 sg13g2_buf_2
xdrive_din15 din15 source_din15 vbench 0 sg13g2_buf_2

xcore clk rst_n we se addr addr addr addr
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ vdd_array vdd_sl vdd_bl vdd_timing vdd_io 0 peatag_core

* match loads
xload0 match_load0 match0 vbench 0 sg13g2_inv_1
xload1 match_load1 match1 vbench 0 sg13g2_inv_1
xload2 match_load2 match2 vbench 0 sg13g2_inv_1
xload3 match_load3 match3 vbench 0 sg13g2_inv_1
xload4 match_load4 match4 vbench 0 sg13g2_inv_1
xload5 match_load5 match5 vbench 0 sg13g2_inv_1
xload6 match_load6 match6 vbench 0 sg13g2_inv_1
xload7 match_load7 match7 vbench 0 sg13g2_inv_1
xload8 match_load8 match8 vbench 0 sg13g2_inv_1
xload9 match_load9 match9 vbench 0 sg13g2_inv_1
xload10 match_load10 match10 vbench 0 sg13g2_inv_1
xload11 match_load11 match11 vbench 0 sg13g2_inv_1
xload12 match_load12 match12 vbench 0 sg13g2_inv_1
xload13 match_load13 match13 vbench 0 sg13g2_inv_1
xload14 match_load14 match14 vbench 0 sg13g2_inv_1
xload15 match_load15 match15 vbench 0 sg13g2_inv_1

.control
save v(clk) v(vdd_array) v(vdd_sl) v(vdd_bl) v(vdd_timing) v(vdd_io) i(varray) i(vsl) i(vbl) i(vtiming) i(vio)
tran 20p 81n 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata power.dat v(clk) v(vdd_array) v(vdd_sl) v(vdd_bl) v(vdd_timing) v(vdd_io) i(varray) i(vsl) i(vbl) i(vtiming) i(vio)
.endc

.end
