* steer_driver

.subckt steer_driver VDD VSS CLK D OFF DP DN

* clock phase
xcip CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ eight transmission gates and two keepers of load
xcin CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ as xcip

* flop on D, master open while CLK is low, its keeper on only while it is closed
xdm1n D CLKB DM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt and twice minimum, short setup at ss_cold
xdm1p D CLK DM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdm1n
xdm2p DMB DM VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives a slave gate, the keeper and DMT
xdm2n DMB DM VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdm2p
xdm3p KPD DMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clocked keeper, minimum, light on DMB
xdm5p DM CLKB KPD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper off while the master is open
xdm5n DM CLK KND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdm5p
xdm3n KND DMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdm3p
xdm4p DMT DMB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ strong copy of DM for the slave
xdm4n DMT DMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdm4p

* slave open while CLK is high, both polarities pass at once, DT is D and DS is not D
* DT and DS are held by their gate load alone for the half cycle, the outputs stay static
xdt1n DMT CLK DT VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ drives an output gate pair directly
xdt1p DMT CLKB DT VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ as xdt1n
xds1n DMB CLK DS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ as xdt1n
xds1p DMB CLKB DS VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ as xdt1n

* flop on OFF, OS is not OFF
xom1n OFF CLKB OM VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdm1n
xom1p OFF CLK OM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdm1n
xom2p OMB OM VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as xdm2p, OFF's setup as D's
xom2n OMB OM VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xom2p
xom3p KPO OMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdm3p
xom5p OM CLKB KPO VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdm5p
xom5n OM CLK KNO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdm5p
xom3n KNO OMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdm3p
xos1n OMB CLK OS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdt1n
xos1p OMB CLKB OS VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xdt1n
xos2p OQ OS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper feed only
xos2n OQ OS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xos2p
xos3p OS OQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, long so the slave pass wins
xos3n OS OQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xos3p

* outputs, a side rises only once the other has fallen, so the pair crosses low
xpp1 DP DT YP VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.6 ps=5.6 $ rise after the other side is on, wide so that both switches share B briefly at ss_cold
xppc YP DN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.6 ps=5.6 $ cross-coupled, waits for DN low
xpp2 DP OS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ OFF lifts both sides
xpn1 DP DT XP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall into 20 fF of switch gate, small load on DT
xpn2 XP OS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpn1
xnp1 DN DS YN VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.6 ps=5.6 $ as xpp1
xnpc YN DP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.6 ps=5.6 $ as xppc
xnp2 DN OS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ as xpp2
xnn1 DN DS XN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpn1
xnn2 XN OS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpn1
.ends
