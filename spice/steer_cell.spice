* steer_cell

.subckt steer_cell VDD VSS VBP VBC VGREF CAL OUTP OUTN DP DN CALEN SAMP

* sources and cascode
xmain S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=2 nf=24 ad=40 as=40 pd=260 ps=260 $ 3/4 of the unit current, vdsat 0.13 to 0.16 V, long for its output resistance and matching
xtrim S G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=4 as=4 pd=28 ps=28 $ 1/4 of the unit current, gm 180 to 240 uS; its Vsg less its vdsat sets the cascode's room in calibration at ff_hot
xcasc B VBC S VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=12 ad=40 as=40 pd=260 ps=260 $ the W/L of w=480 l=2, so vdsat 0.18 V at ff_hot, with half the drain and overlap capacitance on B, which loads the output through the on switch and lengthens its tail

* steering pair
xsp OUTP DP B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ wide for a low B in service, about 30 fF of gate for the driver
xsn OUTN DN B VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ as xsp

* calibration switch, nmos side for the low B of ss_cold
xcalp CAL CALENB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ with the nmos 35 to 75 mV of drop at 125 uA under calibration; the VGCAL replica copies it
xcaln CAL CALEN B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as xcalp

* guarded sampling switch
* wide enough that its resistance with the hold node stays well above the loop's
* crossover; the half-size dummies at G take back most of the channel charge
xs1p G SAMPB MID VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ with xs2 about 2 kohm at every corner, overshoot of the loop under 5 %
xs1n G SAMP MID VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ as xs1p
xs2p MID SAMPB B VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ wider, its charge goes to B and MID
xs2n MID SAMP B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ as xs2p
xd1p G SAMP G VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ half of xs1p
xd1n G SAMPB G VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ half of xs1n
xclp MID SAMP VGREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds MID against leakage only
xcln MID SAMPB VGREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xclp

* hold capacitor
xhold G VDD sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, with 0.26 pF of trim gate the loop time constant is 4 to 6 ns and its overshoot under 5 %

* local inverters
xicp CALENB CALEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one switch gate
xicn CALENB CALEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xicp
xisp SAMPB SAMP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ fast, so the two halves of the sampling switches open together
xisn SAMPB SAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6 $ as xisp
.ends
