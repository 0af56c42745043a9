* steer_top

.subckt steer_top VDD VSS IBIAS CLK OUTP OUTN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16
+ OFF0 OFF1 OFF2 OFF3 OFF4 OFF5 OFF6 OFF7 OFF8 OFF9 OFF10 OFF11 OFF12 OFF13 OFF14 OFF15 OFF16
+ CALEN0 CALEN1 CALEN2 CALEN3 CALEN4 CALEN5 CALEN6 CALEN7 CALEN8 CALEN9 CALEN10 CALEN11 CALEN12 CALEN13 CALEN14 CALEN15 CALEN16
+ SAMP0 SAMP1 SAMP2 SAMP3 SAMP4 SAMP5 SAMP6 SAMP7 SAMP8 SAMP9 SAMP10 SAMP11 SAMP12 SAMP13 SAMP14 SAMP15 SAMP16
+ PRESET PRECAL

* array, bias and load come first, so that a mismatch sample draws the same devices
* here as in the decks of the array alone
xarr VDD VSS IBIAS VBC VGREF CAL OUTP OUTN
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 DP16
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16
+ CE0 CE1 CE2 CE3 CE4 CE5 CE6 CE7 CE8 CE9 CE10 CE11 CE12 CE13 CE14 CE15 CE16
+ SA0 SA1 SA2 SA3 SA4 SA5 SA6 SA7 SA8 SA9 SA10 SA11 SA12 SA13 SA14 SA15 SA16 steer_array
xbias VDD VSS IBIAS VBC VGREF CAL PR PQ steer_bias
xload OUTP OUTN VSS steer_load

* clock buffers of the drivers. The sequencer takes CLK itself into the root of its own
* tree, so that it reaches its flops about when CLKD reaches the drivers; clocked from CLKD
* through a clkbuf_2 it lagged them by 1.4 ns at ss_n40C_1v60, and its outputs missed the
* drivers' next edge
xck0 CLK VSS VSS VDD VDD CK0 sky130_fd_sc_hd__clkbuf_4
xck1 CK0 VSS VSS VDD VDD CLKD sky130_fd_sc_hd__clkbuf_8

* sequencer outputs into the drivers and cells. SEL and OFF through buf_2: the slow edge of a
* buf_1 into the driver's input added about 0.3 ns to its setup at ss_cold
xbs0 SEL0 VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_2
xbo0 OFF0 VSS VSS VDD VDD O0 sky130_fd_sc_hd__buf_2
xbs1 SEL1 VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2
xbo1 OFF1 VSS VSS VDD VDD O1 sky130_fd_sc_hd__buf_2
xbs2 SEL2 VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2
xbo2 OFF2 VSS VSS VDD VDD O2 sky130_fd_sc_hd__buf_2
xbs3 SEL3 VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
xbo3 OFF3 VSS VSS VDD VDD O3 sky130_fd_sc_hd__buf_2
xbs4 SEL4 VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_2
xbo4 OFF4 VSS VSS VDD VDD O4 sky130_fd_sc_hd__buf_2
xbs5 SEL5 VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_2
xbo5 OFF5 VSS VSS VDD VDD O5 sky130_fd_sc_hd__buf_2
xbs6 SEL6 VSS VSS VDD VDD D6 sky130_fd_sc_hd__buf_2
xbo6 OFF6 VSS VSS VDD VDD O6 sky130_fd_sc_hd__buf_2
xbs7 SEL7 VSS VSS VDD VDD D7 sky130_fd_sc_hd__buf_2
xbo7 OFF7 VSS VSS VDD VDD O7 sky130_fd_sc_hd__buf_2
xbs8 SEL8 VSS VSS VDD VDD D8 sky130_fd_sc_hd__buf_2
xbo8 OFF8 VSS VSS VDD VDD O8 sky130_fd_sc_hd__buf_2
xbs9 SEL9 VSS VSS VDD VDD D9 sky130_fd_sc_hd__buf_2
xbo9 OFF9 VSS VSS VDD VDD O9 sky130_fd_sc_hd__buf_2
xbs10 SEL10 VSS VSS VDD VDD D10 sky130_fd_sc_hd__buf_2
xbo10 OFF10 VSS VSS VDD VDD O10 sky130_fd_sc_hd__buf_2
xbs11 SEL11 VSS VSS VDD VDD D11 sky130_fd_sc_hd__buf_2
xbo11 OFF11 VSS VSS VDD VDD O11 sky130_fd_sc_hd__buf_2
xbs12 SEL12 VSS VSS VDD VDD D12 sky130_fd_sc_hd__buf_2
xbo12 OFF12 VSS VSS VDD VDD O12 sky130_fd_sc_hd__buf_2
xbs13 SEL13 VSS VSS VDD VDD D13 sky130_fd_sc_hd__buf_2
xbo13 OFF13 VSS VSS VDD VDD O13 sky130_fd_sc_hd__buf_2
xbs14 SEL14 VSS VSS VDD VDD D14 sky130_fd_sc_hd__buf_2
xbo14 OFF14 VSS VSS VDD VDD O14 sky130_fd_sc_hd__buf_2
xbs15 SEL15 VSS VSS VDD VDD D15 sky130_fd_sc_hd__buf_2
xbo15 OFF15 VSS VSS VDD VDD O15 sky130_fd_sc_hd__buf_2
xbs16 SEL16 VSS VSS VDD VDD D16 sky130_fd_sc_hd__buf_2
xbo16 OFF16 VSS VSS VDD VDD O16 sky130_fd_sc_hd__buf_2
xbc0 CALEN0 VSS VSS VDD VDD CE0 sky130_fd_sc_hd__buf_1
xba0 SAMP0 VSS VSS VDD VDD SA0 sky130_fd_sc_hd__buf_1
xbc1 CALEN1 VSS VSS VDD VDD CE1 sky130_fd_sc_hd__buf_1
xba1 SAMP1 VSS VSS VDD VDD SA1 sky130_fd_sc_hd__buf_1
xbc2 CALEN2 VSS VSS VDD VDD CE2 sky130_fd_sc_hd__buf_1
xba2 SAMP2 VSS VSS VDD VDD SA2 sky130_fd_sc_hd__buf_1
xbc3 CALEN3 VSS VSS VDD VDD CE3 sky130_fd_sc_hd__buf_1
xba3 SAMP3 VSS VSS VDD VDD SA3 sky130_fd_sc_hd__buf_1
xbc4 CALEN4 VSS VSS VDD VDD CE4 sky130_fd_sc_hd__buf_1
xba4 SAMP4 VSS VSS VDD VDD SA4 sky130_fd_sc_hd__buf_1
xbc5 CALEN5 VSS VSS VDD VDD CE5 sky130_fd_sc_hd__buf_1
xba5 SAMP5 VSS VSS VDD VDD SA5 sky130_fd_sc_hd__buf_1
xbc6 CALEN6 VSS VSS VDD VDD CE6 sky130_fd_sc_hd__buf_1
xba6 SAMP6 VSS VSS VDD VDD SA6 sky130_fd_sc_hd__buf_1
xbc7 CALEN7 VSS VSS VDD VDD CE7 sky130_fd_sc_hd__buf_1
xba7 SAMP7 VSS VSS VDD VDD SA7 sky130_fd_sc_hd__buf_1
xbc8 CALEN8 VSS VSS VDD VDD CE8 sky130_fd_sc_hd__buf_1
xba8 SAMP8 VSS VSS VDD VDD SA8 sky130_fd_sc_hd__buf_1
xbc9 CALEN9 VSS VSS VDD VDD CE9 sky130_fd_sc_hd__buf_1
xba9 SAMP9 VSS VSS VDD VDD SA9 sky130_fd_sc_hd__buf_1
xbc10 CALEN10 VSS VSS VDD VDD CE10 sky130_fd_sc_hd__buf_1
xba10 SAMP10 VSS VSS VDD VDD SA10 sky130_fd_sc_hd__buf_1
xbc11 CALEN11 VSS VSS VDD VDD CE11 sky130_fd_sc_hd__buf_1
xba11 SAMP11 VSS VSS VDD VDD SA11 sky130_fd_sc_hd__buf_1
xbc12 CALEN12 VSS VSS VDD VDD CE12 sky130_fd_sc_hd__buf_1
xba12 SAMP12 VSS VSS VDD VDD SA12 sky130_fd_sc_hd__buf_1
xbc13 CALEN13 VSS VSS VDD VDD CE13 sky130_fd_sc_hd__buf_1
xba13 SAMP13 VSS VSS VDD VDD SA13 sky130_fd_sc_hd__buf_1
xbc14 CALEN14 VSS VSS VDD VDD CE14 sky130_fd_sc_hd__buf_1
xba14 SAMP14 VSS VSS VDD VDD SA14 sky130_fd_sc_hd__buf_1
xbc15 CALEN15 VSS VSS VDD VDD CE15 sky130_fd_sc_hd__buf_1
xba15 SAMP15 VSS VSS VDD VDD SA15 sky130_fd_sc_hd__buf_1
xbc16 CALEN16 VSS VSS VDD VDD CE16 sky130_fd_sc_hd__buf_1
xba16 SAMP16 VSS VSS VDD VDD SA16 sky130_fd_sc_hd__buf_1
* PRESET drives the 32 um nmos gate of the PRESET switch and the inverter for its pmos gate,
* and CAL must reach VSERV within one cycle
xbp PRESET VSS VSS VDD VDD PR sky130_fd_sc_hd__buf_4
xbq PRECAL VSS VSS VDD VDD PQ sky130_fd_sc_hd__buf_1

* drivers
xd0 VDD VSS CLKD D0 O0 DP0 DN0 steer_driver
xd1 VDD VSS CLKD D1 O1 DP1 DN1 steer_driver
xd2 VDD VSS CLKD D2 O2 DP2 DN2 steer_driver
xd3 VDD VSS CLKD D3 O3 DP3 DN3 steer_driver
xd4 VDD VSS CLKD D4 O4 DP4 DN4 steer_driver
xd5 VDD VSS CLKD D5 O5 DP5 DN5 steer_driver
xd6 VDD VSS CLKD D6 O6 DP6 DN6 steer_driver
xd7 VDD VSS CLKD D7 O7 DP7 DN7 steer_driver
xd8 VDD VSS CLKD D8 O8 DP8 DN8 steer_driver
xd9 VDD VSS CLKD D9 O9 DP9 DN9 steer_driver
xd10 VDD VSS CLKD D10 O10 DP10 DN10 steer_driver
xd11 VDD VSS CLKD D11 O11 DP11 DN11 steer_driver
xd12 VDD VSS CLKD D12 O12 DP12 DN12 steer_driver
xd13 VDD VSS CLKD D13 O13 DP13 DN13 steer_driver
xd14 VDD VSS CLKD D14 O14 DP14 DN14 steer_driver
xd15 VDD VSS CLKD D15 O15 DP15 DN15 steer_driver
xd16 VDD VSS CLKD D16 O16 DP16 DN16 steer_driver

* estimated wire loads
* clock spine along 17 drivers, about 500 um of metal2
cwck CLKD VSS 100f
* array to load and pads, about 200 um of metal3
cwop OUTP VSS 40f
cwon OUTN VSS 40f
.ends
