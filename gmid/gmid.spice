gm/ID characterisation of the 1.8 V devices

* corner models, .temp
.include corner.spice

* gate sweep and drain levels
vgs gn 0 0
egp gp 0 gn 0 -1
vdn400 dn400 0 0.4
vdp400 dp400 0 -0.4
vdp200 dp200 0 -0.2

* pfet_01v8
xp_l0p5_d400 dp400 gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xp_l1_d400 dp400 gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xp_l2_d400 dp400 gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xp_l4_d400 dp400 gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xp_l0p5_d200 dp200 gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xp_l1_d200 dp200 gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xp_l2_d200 dp200 gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xp_l4_d200 dp200 gp 0 0 sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* pfet_01v8_lvt
xplvt_l0p35_d400 dp400 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xplvt_l0p5_d400 dp400 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xplvt_l1_d400 dp400 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xplvt_l2_d400 dp400 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xplvt_l0p35_d200 dp200 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xplvt_l0p5_d200 dp200 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xplvt_l1_d200 dp200 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xplvt_l2_d200 dp200 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* nfet_01v8
xn_l0p5_d400 dn400 gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xn_l1_d400 dn400 gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xn_l2_d400 dn400 gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* nfet_01v8_lvt
xnlvt_l0p15_d400 dn400 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xnlvt_l0p5_d400 dn400 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xnlvt_l1_d400 dn400 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* operating parameters
.save @m.xp_l0p5_d400.msky130_fd_pr__pfet_01v8[id] @m.xp_l0p5_d400.msky130_fd_pr__pfet_01v8[gm] @m.xp_l0p5_d400.msky130_fd_pr__pfet_01v8[gds] @m.xp_l0p5_d400.msky130_fd_pr__pfet_01v8[vdsat] @m.xp_l0p5_d400.msky130_fd_pr__pfet_01v8[vth] @m.xp_l0p5_d400.msky130_fd_pr__pfet_01v8[cgg]
.save @m.xp_l1_d400.msky130_fd_pr__pfet_01v8[id] @m.xp_l1_d400.msky130_fd_pr__pfet_01v8[gm] @m.xp_l1_d400.msky130_fd_pr__pfet_01v8[gds] @m.xp_l1_d400.msky130_fd_pr__pfet_01v8[vdsat] @m.xp_l1_d400.msky130_fd_pr__pfet_01v8[vth] @m.xp_l1_d400.msky130_fd_pr__pfet_01v8[cgg]
.save @m.xp_l2_d400.msky130_fd_pr__pfet_01v8[id] @m.xp_l2_d400.msky130_fd_pr__pfet_01v8[gm] @m.xp_l2_d400.msky130_fd_pr__pfet_01v8[gds] @m.xp_l2_d400.msky130_fd_pr__pfet_01v8[vdsat] @m.xp_l2_d400.msky130_fd_pr__pfet_01v8[vth] @m.xp_l2_d400.msky130_fd_pr__pfet_01v8[cgg]
.save @m.xp_l4_d400.msky130_fd_pr__pfet_01v8[id] @m.xp_l4_d400.msky130_fd_pr__pfet_01v8[gm] @m.xp_l4_d400.msky130_fd_pr__pfet_01v8[gds] @m.xp_l4_d400.msky130_fd_pr__pfet_01v8[vdsat] @m.xp_l4_d400.msky130_fd_pr__pfet_01v8[vth] @m.xp_l4_d400.msky130_fd_pr__pfet_01v8[cgg]
.save @m.xp_l0p5_d200.msky130_fd_pr__pfet_01v8[id] @m.xp_l0p5_d200.msky130_fd_pr__pfet_01v8[gm] @m.xp_l0p5_d200.msky130_fd_pr__pfet_01v8[gds] @m.xp_l0p5_d200.msky130_fd_pr__pfet_01v8[vdsat] @m.xp_l0p5_d200.msky130_fd_pr__pfet_01v8[vth] @m.xp_l0p5_d200.msky130_fd_pr__pfet_01v8[cgg]
.save @m.xp_l1_d200.msky130_fd_pr__pfet_01v8[id] @m.xp_l1_d200.msky130_fd_pr__pfet_01v8[gm] @m.xp_l1_d200.msky130_fd_pr__pfet_01v8[gds] @m.xp_l1_d200.msky130_fd_pr__pfet_01v8[vdsat] @m.xp_l1_d200.msky130_fd_pr__pfet_01v8[vth] @m.xp_l1_d200.msky130_fd_pr__pfet_01v8[cgg]
.save @m.xp_l2_d200.msky130_fd_pr__pfet_01v8[id] @m.xp_l2_d200.msky130_fd_pr__pfet_01v8[gm] @m.xp_l2_d200.msky130_fd_pr__pfet_01v8[gds] @m.xp_l2_d200.msky130_fd_pr__pfet_01v8[vdsat] @m.xp_l2_d200.msky130_fd_pr__pfet_01v8[vth] @m.xp_l2_d200.msky130_fd_pr__pfet_01v8[cgg]
.save @m.xp_l4_d200.msky130_fd_pr__pfet_01v8[id] @m.xp_l4_d200.msky130_fd_pr__pfet_01v8[gm] @m.xp_l4_d200.msky130_fd_pr__pfet_01v8[gds] @m.xp_l4_d200.msky130_fd_pr__pfet_01v8[vdsat] @m.xp_l4_d200.msky130_fd_pr__pfet_01v8[vth] @m.xp_l4_d200.msky130_fd_pr__pfet_01v8[cgg]
.save @m.xplvt_l0p35_d400.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplvt_l0p35_d400.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplvt_l0p35_d400.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplvt_l0p35_d400.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xplvt_l0p35_d400.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplvt_l0p35_d400.msky130_fd_pr__pfet_01v8_lvt[cgg]
.save @m.xplvt_l0p5_d400.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplvt_l0p5_d400.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplvt_l0p5_d400.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplvt_l0p5_d400.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xplvt_l0p5_d400.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplvt_l0p5_d400.msky130_fd_pr__pfet_01v8_lvt[cgg]
.save @m.xplvt_l1_d400.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplvt_l1_d400.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplvt_l1_d400.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplvt_l1_d400.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xplvt_l1_d400.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplvt_l1_d400.msky130_fd_pr__pfet_01v8_lvt[cgg]
.save @m.xplvt_l2_d400.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplvt_l2_d400.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplvt_l2_d400.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplvt_l2_d400.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xplvt_l2_d400.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplvt_l2_d400.msky130_fd_pr__pfet_01v8_lvt[cgg]
.save @m.xplvt_l0p35_d200.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplvt_l0p35_d200.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplvt_l0p35_d200.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplvt_l0p35_d200.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xplvt_l0p35_d200.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplvt_l0p35_d200.msky130_fd_pr__pfet_01v8_lvt[cgg]
.save @m.xplvt_l0p5_d200.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplvt_l0p5_d200.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplvt_l0p5_d200.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplvt_l0p5_d200.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xplvt_l0p5_d200.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplvt_l0p5_d200.msky130_fd_pr__pfet_01v8_lvt[cgg]
.save @m.xplvt_l1_d200.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplvt_l1_d200.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplvt_l1_d200.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplvt_l1_d200.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xplvt_l1_d200.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplvt_l1_d200.msky130_fd_pr__pfet_01v8_lvt[cgg]
.save @m.xplvt_l2_d200.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplvt_l2_d200.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplvt_l2_d200.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplvt_l2_d200.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xplvt_l2_d200.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplvt_l2_d200.msky130_fd_pr__pfet_01v8_lvt[cgg]
.save @m.xn_l0p5_d400.msky130_fd_pr__nfet_01v8[id] @m.xn_l0p5_d400.msky130_fd_pr__nfet_01v8[gm] @m.xn_l0p5_d400.msky130_fd_pr__nfet_01v8[gds] @m.xn_l0p5_d400.msky130_fd_pr__nfet_01v8[vdsat] @m.xn_l0p5_d400.msky130_fd_pr__nfet_01v8[vth] @m.xn_l0p5_d400.msky130_fd_pr__nfet_01v8[cgg]
.save @m.xn_l1_d400.msky130_fd_pr__nfet_01v8[id] @m.xn_l1_d400.msky130_fd_pr__nfet_01v8[gm] @m.xn_l1_d400.msky130_fd_pr__nfet_01v8[gds] @m.xn_l1_d400.msky130_fd_pr__nfet_01v8[vdsat] @m.xn_l1_d400.msky130_fd_pr__nfet_01v8[vth] @m.xn_l1_d400.msky130_fd_pr__nfet_01v8[cgg]
.save @m.xn_l2_d400.msky130_fd_pr__nfet_01v8[id] @m.xn_l2_d400.msky130_fd_pr__nfet_01v8[gm] @m.xn_l2_d400.msky130_fd_pr__nfet_01v8[gds] @m.xn_l2_d400.msky130_fd_pr__nfet_01v8[vdsat] @m.xn_l2_d400.msky130_fd_pr__nfet_01v8[vth] @m.xn_l2_d400.msky130_fd_pr__nfet_01v8[cgg]
.save @m.xnlvt_l0p15_d400.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnlvt_l0p15_d400.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnlvt_l0p15_d400.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnlvt_l0p15_d400.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xnlvt_l0p15_d400.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xnlvt_l0p15_d400.msky130_fd_pr__nfet_01v8_lvt[cgg]
.save @m.xnlvt_l0p5_d400.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnlvt_l0p5_d400.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnlvt_l0p5_d400.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnlvt_l0p5_d400.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xnlvt_l0p5_d400.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xnlvt_l0p5_d400.msky130_fd_pr__nfet_01v8_lvt[cgg]
.save @m.xnlvt_l1_d400.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnlvt_l1_d400.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnlvt_l1_d400.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xnlvt_l1_d400.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xnlvt_l1_d400.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xnlvt_l1_d400.msky130_fd_pr__nfet_01v8_lvt[cgg]

.dc vgs 0.2 1.6 0.025

.control
set filetype=ascii
run
write gmid.raw
.endc

.end
