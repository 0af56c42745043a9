* steer_bias

.subckt steer_bias VDD VSS IBIAS VBC VGREF CAL PRESET

* reference branch, IBIAS is the mirror gate line VBP
xref1 X1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=5.8 as=5.8 pd=35 ps=35 $ 25 uA at the density of the cell's main source
xref2 IBIAS VBC X1 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.5 as=7 pd=25 ps=50 $ cascode at the density of the cell's cascode
xdecp IBIAS VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF keeps clock coupling off VBP

* cascode gate of the pmos side
xvbc1 VBC VBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.5 ad=1.6 as=1.6 pd=11.6 ps=11.6 $ dense diode sets VDD - S near 0.3 V, 100 uA so 5 pF of cascode gates settle in 8 ns
xvbc2 VBC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=5.8 as=5.8 pd=35 ps=35 $ 100 uA, four times xmn4

* pmos mirror into the nmos reference
xmn1 X2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=5.8 as=5.8 pd=35 ps=35 $ copy of xref1
xmn2 VBN VBC X2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.5 as=7 pd=25 ps=50 $ copy of xref2
xmn3 VBN VBNC X3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1/5 of the sink cascode
xmn4 X3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1/5 of the sink, long for matching
xdecn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds VBN when the sink's drain jumps

* cascode gate of the nmos side
xvnc1 X4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=5.8 as=5.8 pd=35 ps=35 $ copy of xref1
xvnc2 VBNC VBC X4 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.5 as=7 pd=25 ps=50 $ copy of xref2
xvnc3 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow diode lifts VBNC one vdsat above the sink's need

* reference sink on CAL
xsk1 CAL VBNC X5 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=46 ps=46 $ 125 uA, vdsat near 0.15 V so CAL may fall to 0.45 V
xsk2 X5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=7.25 as=7.25 pd=46 ps=46 $ five times xmn4

* replica of a cell under calibration, gives VGREF
xrm RS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=20 as=20 pd=130 ps=130 $ copy of the cell's main source
xrt RS VGREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.7 as=0.7 pd=5.4 ps=5.4 $ copy of the trim
xrc VGREF VBC RS VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=19 as=19 pd=130 ps=130 $ copy of the cascode
xrk1 VGREF VBNC X6 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=46 ps=46 $ copy of xsk1
xrk2 X6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=7.25 as=7.25 pd=46 ps=46 $ copy of xsk2
xdecg VGREF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, the clamps of 17 cells hang on VGREF

* replica of an on steering switch, gives the service level of B
xsv1 X7 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=5.8 as=5.8 pd=35 ps=35 $ 25 uA
xsv2 VSERV VBC X7 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.5 as=7 pd=25 ps=50 $ copy of xref2
xsv3 VSS VSS VSERV VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.7 as=0.7 pd=5.4 ps=5.4 $ 1/5 of a steering switch at 1/5 of its current

* preset switch
xpsp CAL PRESETB VSERV VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ as the cell's calibration switch
xpsn CAL PRESET VSERV VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ as xpsp
xipp PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one switch gate
xipn PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xipp
.ends
