* steer_bias

.subckt steer_bias VDD VSS IBIAS VBC VGREF CAL PRESET PRECAL

* reference branch, IBIAS is the mirror gate line VBP
xref1 X1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=11 as=11 pd=70 ps=70 $ 25 uA at the density of the cell's main source
xref2 IBIAS VBC X1 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=8 as=8 pd=52 ps=52 $ cascode at the density of the cell's cascode
xdecp IBIAS VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF keeps clock coupling off VBP

* cascode gate of the pmos side
xvbc1 VBC VBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.5 l=1 ad=2.8 as=2.8 pd=20.6 ps=20.6 $ dense diode sets VDD - S to the trim vdsat plus 60 to 110 mV, so trim and cascode keep 50 mV at ff_hot
xvbc2 VBC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=5.8 as=5.8 pd=35 ps=35 $ 100 uA, four times xmn4

* pmos mirror into the nmos reference
xmn1 X2 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=11 as=11 pd=70 ps=70 $ copy of xref1
xmn2 VBN VBC X2 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=8 as=8 pd=52 ps=52 $ copy of xref2
xmn3 VBN VBNC X3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1/5 of the sink cascode
xmn4 X3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1/5 of the sink, long for matching
xdecn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds VBN when the sink's drain jumps

* cascode gate of the nmos side
xvnc1 X4 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=11 as=11 pd=70 ps=70 $ copy of xref1
xvnc2 VBNC VBC X4 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=8 as=8 pd=52 ps=52 $ copy of xref2
xvnc3 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.6 ps=3.6 $ narrow diode lifts VBNC one vdsat above the need of the sink, whose compliance then holds at ss_hot

* reference sink on CAL
xsk1 CAL VBNC X5 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=46 ps=46 $ 125 uA, vdsat near 0.15 V so CAL may fall to 0.45 V
xsk2 X5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=7.25 as=7.25 pd=46 ps=46 $ five times xmn4

* replica of a cell under calibration, gives VGREF
xrm RS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=2 nf=24 ad=40 as=40 pd=260 ps=260 $ copy of the cell's main source
xrt RS VGREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=4 as=4 pd=28 ps=28 $ copy of the trim
xrc VGREF VBC RS VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=40 as=40 pd=260 ps=260 $ copy of the cascode
xrk1 VGREF VBNC X6 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=46 ps=46 $ copy of xsk1
xrk2 X6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=7.25 as=7.25 pd=46 ps=46 $ copy of xsk2
xdecg VGREF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, the clamps of 17 cells hang on VGREF

* replica of an on steering switch at two unit currents, gives the service level of B;
* main sources and trims at VGREF feed it, so that it carries the calibrated current of two cells
xsv1 X7 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=480 l=2 nf=48 ad=80 as=80 pd=520 ps=520 $ two cell main sources
xsvt X7 VGREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 ad=8 as=8 pd=56 ps=56 $ two trims; with the mains alone VSERV sat 2 to 6 mV below B in service
xsv2 VSERV VBC X7 VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=24 ad=80 as=80 pd=520 ps=520 $ two cascodes
xsv3 XD VSS VSERV VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7 $ two steering switches
xsvr XD VSS VSS sky130_fd_pr__res_high_po_5p73 l=13.5 $ 0.8 kohm puts the replica's drain at the output's mid-scale level, which moves B by 30 mV over the range
xdecs VSERV VSS sky130_fd_pr__cap_mim_m3_1 w=128 l=128 $ 32 pF
xdecm VSS VSERV VSS VSS sky130_fd_pr__nfet_01v8 w=2000 l=2 nf=200 ad=290 as=290 pd=2200 ps=2200 $ 32 pF of gate in inversion at every corner, under the MIM capacitor; with 8 pF the charge of CAL moved VSERV by -16 to +38 mV at each pre-set

* replica of a cell under calibration at four times the current, with its calibration
* switch, gives the level of CAL under calibration (VGCAL)
xqm QS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=960 l=2 nf=96 ad=160 as=160 pd=1040 ps=1040 $ four cell main sources
xqt QS QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=16 ad=16 as=16 pd=112 ps=112 $ four trims
xqc QB VBC QS VDD sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=48 ad=160 as=160 pd=1040 ps=1040 $ four cascodes
xqsp VGCAL VSS QB VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=34 ps=51 $ four calibration switches, on
xqsn VGCAL VDD QB VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34 ps=51 $ as xqsp
xqk1 VGCAL VBNC X8 VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=29 as=29 pd=184 ps=184 $ four copies of xsk1
xqk2 X8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=29 as=29 pd=184 ps=184 $ four copies of xsk2
xdecq VGCAL VDD sky130_fd_pr__cap_mim_m3_1 w=85 l=85 $ 14.4 pF takes the charge of CAL when it moves from the service to the calibration level

* preset switches
xpsp CAL PRESETB VSERV VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=34 ps=51 $ wide, both halves are weak near 0.9 V at ss_cold, and CAL must reach VSERV within cycle 14
xpsn CAL PRESET VSERV VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34 ps=51 $ as xpsp
xipp PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.2 ps=14.4 $ drives the pmos gate of xpsp, 60 fF
xipn PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ as xipp
xpcp CAL PRECALB VGCAL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=17 ps=34 $ as xpsp
xpcn CAL PRECAL VGCAL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17 ps=34 $ as xpsp
xicp PRECALB PRECAL VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ as xipp
xicn PRECALB PRECAL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6 $ as xipp

* dummies on CAL take back the charge that the preset switch leaves there when it opens,
* which moved CAL by -14 to -27 mV at the make; each turns on just after the half that it
* cancels has turned off, and 0.3 of the switch's width leaves the least handover charge
* over the corners
xpsdn CAL PRESETB CAL VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=2 ad=1.39 as=2.78 pd=10.2 ps=20.4
xpsdp CAL PRESETD CAL VDD sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.35 nf=2 ad=1.39 as=2.78 pd=10.2 ps=20.4
xidp PRESETD PRESETB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
xidn PRESETD PRESETB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6

* start-up. With VBC at VDD every cascode is off, and the state with no current anywhere
* holds, so VBC and IBIAS are pulled down until VBN carries the nmos reference; the
* detector then holds SU near VSS and both pull-downs are off in operation. IBIAS is
* pulled too because a fast supply ramp lifts its mirror gates to VDD, from where the bench
* current alone took 1.2 us to bring it down
xsu1 VBC SU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ opens the cascodes, 13 pA of leakage at ff_hot in operation
xsu4 IBIAS SU VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as xsu1
xsu2 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 1.6 to 4.4 uA
xsu3 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ half of xmn4, holds SU at 13 to 52 mV; trips at 13 to 35 % of the reference in VBN's branch
.ends
