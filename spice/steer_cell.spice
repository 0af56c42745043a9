* steer_cell

.subckt steer_cell VDD VSS VBP VBC VGREF CAL OUTP OUTN DP DN CALEN SAMP

* sources and cascode
xmain S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=20 as=20 pd=130 ps=130 $ 3/4 of the unit current at gm/ID 12, vdsat near 0.15 V, long for matching
xtrim S G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.7 as=0.7 pd=5.4 ps=5.4 $ 1/4 of the unit current, strong inversion keeps G low enough for the cascode at ff_hot
xcasc B VBC S VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=19 as=19 pd=130 ps=130 $ vdsat near 0.15 V so it stays saturated with B at G in calibration

* steering pair
xsp OUTP DP B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ wide for a low B in service, about 30 fF of gate for the driver
xsn OUTN DN B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ as xsp

* calibration switch, nmos side for the low B of ss_cold
xcalp CAL CALENB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ under 20 mV of drop at 125 uA with the nmos
xcaln CAL CALEN B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ as xcalp

* guarded sampling switch
xs1p G SAMPB MID VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small for injection, a few kohm is enough for the loop
xs1n G SAMP MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xs1p
xs2p MID SAMPB B VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xs1p
xs2n MID SAMP B VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xs1p
xclp MID SAMP VGREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds MID against leakage only
xcln MID SAMPB VGREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xclp

* hold capacitor
xhold G VDD sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF, loop time constant about 5 ns with the trim

* local inverters
xicp CALENB CALEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one switch gate
xicn CALENB CALEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xicp
xisp SAMPB SAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xicp
xisn SAMPB SAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xicp
.ends
