* steer_array

.subckt steer_array VDD VSS VBP VBC VGREF CAL OUTP OUTN
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 DP16
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16
+ CALEN0 CALEN1 CALEN2 CALEN3 CALEN4 CALEN5 CALEN6 CALEN7 CALEN8 CALEN9 CALEN10 CALEN11 CALEN12 CALEN13 CALEN14 CALEN15 CALEN16
+ SAMP0 SAMP1 SAMP2 SAMP3 SAMP4 SAMP5 SAMP6 SAMP7 SAMP8 SAMP9 SAMP10 SAMP11 SAMP12 SAMP13 SAMP14 SAMP15 SAMP16

* cells, 16 and the spare
xc0 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP0 DN0 CALEN0 SAMP0 steer_cell
xc1 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP1 DN1 CALEN1 SAMP1 steer_cell
xc2 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP2 DN2 CALEN2 SAMP2 steer_cell
xc3 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP3 DN3 CALEN3 SAMP3 steer_cell
xc4 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP4 DN4 CALEN4 SAMP4 steer_cell
xc5 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP5 DN5 CALEN5 SAMP5 steer_cell
xc6 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP6 DN6 CALEN6 SAMP6 steer_cell
xc7 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP7 DN7 CALEN7 SAMP7 steer_cell
xc8 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP8 DN8 CALEN8 SAMP8 steer_cell
xc9 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP9 DN9 CALEN9 SAMP9 steer_cell
xc10 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP10 DN10 CALEN10 SAMP10 steer_cell
xc11 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP11 DN11 CALEN11 SAMP11 steer_cell
xc12 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP12 DN12 CALEN12 SAMP12 steer_cell
xc13 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP13 DN13 CALEN13 SAMP13 steer_cell
xc14 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP14 DN14 CALEN14 SAMP14 steer_cell
xc15 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP15 DN15 CALEN15 SAMP15 steer_cell
xc16 VDD VSS VBP VBC VGREF CAL OUTP OUTN DP16 DN16 CALEN16 SAMP16 steer_cell

.ends
