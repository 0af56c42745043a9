cell operating points
vdd vdd 0 {vdd}
ib ibias 0 25u
xb vdd 0 ibias vbc vgref cal 0 steer_bias
* cell 1 calibrates first then serves with the output at 0.45 V
xc1 vdd 0 ibias vbc vgref cal o1 o2 dp1 vdd cal1 samp1 steer_cell
vdp1 dp1 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
vcal1 cal1 0 pwl(0 {vdd} 62n {vdd} 62.1n 0)
vsamp1 samp1 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vo1 o1 0 0.45
vo2 o2 0 0.0
* cell 2 calibrates from 62 ns
xc2 vdd 0 ibias vbc vgref cal o3 o3 dp2 vdd cal2 samp2 steer_cell
vdp2 dp2 0 pwl(0 0 61n 0 61.1n {vdd})
vcal2 cal2 0 pwl(0 0 60n 0 60.1n {vdd})
vsamp2 samp2 0 pwl(0 0 64n 0 64.1n {vdd})
vo3 o3 0 0.2
.ic v(xc1.g)=1 v(xc2.g)=1
.save all @m.xc1.xmain.msky130_fd_pr__pfet_01v8[vds] @m.xc1.xmain.msky130_fd_pr__pfet_01v8[vdsat] @m.xc1.xtrim.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xc1.xtrim.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xc1.xcasc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xc1.xcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xc1.xsp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xc1.xsp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xc2.xmain.msky130_fd_pr__pfet_01v8[vds] @m.xc2.xmain.msky130_fd_pr__pfet_01v8[vdsat] @m.xc2.xtrim.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xc2.xtrim.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xc2.xcasc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xc2.xcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xb.xsk1.msky130_fd_pr__nfet_01v8[vds] @m.xb.xsk1.msky130_fd_pr__nfet_01v8[vdsat] @m.xb.xsk2.msky130_fd_pr__nfet_01v8[vds] @m.xb.xsk2.msky130_fd_pr__nfet_01v8[vdsat] @m.xc1.xtrim.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xc1.xtrim.msky130_fd_pr__pfet_01v8_lvt[id]
.control
tran 0.1n 150n
meas tran i1 find i(vo1) at=148n
meas tran gcal1 find v(xc1.g) at=49n
meas tran g1 find v(xc1.g) at=148n
meas tran s1 find v(xc1.s) at=148n
meas tran b1 find v(xc1.b) at=148n
meas tran s2 find v(xc2.s) at=148n
meas tran b2 find v(xc2.b) at=148n
meas tran vgref find v(vgref) at=148n
meas tran vbc find v(vbc) at=148n
meas tran vbp find v(ibias) at=148n
meas tran vbn find v(xb.vbn) at=148n
meas tran vbnc find v(xb.vbnc) at=148n
meas tran x5 find v(xb.x5) at=148n
meas tran vserv find v(xb.vserv) at=148n
let m_xc1_xmain = abs(@m.xc1.xmain.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc1.xmain.msky130_fd_pr__pfet_01v8[vdsat])
meas tran x_xc1_xmain find m_xc1_xmain at=148n
let m_xc1_xtrim = abs(@m.xc1.xtrim.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc1.xtrim.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran x_xc1_xtrim find m_xc1_xtrim at=148n
let m_xc1_xcasc = abs(@m.xc1.xcasc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc1.xcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran x_xc1_xcasc find m_xc1_xcasc at=148n
let m_xc1_xsp = abs(@m.xc1.xsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc1.xsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran x_xc1_xsp find m_xc1_xsp at=148n
let m_xc2_xmain = abs(@m.xc2.xmain.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc2.xmain.msky130_fd_pr__pfet_01v8[vdsat])
meas tran x_xc2_xmain find m_xc2_xmain at=148n
let m_xc2_xtrim = abs(@m.xc2.xtrim.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc2.xtrim.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran x_xc2_xtrim find m_xc2_xtrim at=148n
let m_xc2_xcasc = abs(@m.xc2.xcasc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc2.xcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran x_xc2_xcasc find m_xc2_xcasc at=148n
let m_xb_xsk1 = abs(@m.xb.xsk1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb.xsk1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran x_xb_xsk1 find m_xb_xsk1 at=148n
let m_xb_xsk2 = abs(@m.xb.xsk2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb.xsk2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran x_xb_xsk2 find m_xb_xsk2 at=148n
meas tran gmtrim find @m.xc1.xtrim.msky130_fd_pr__pfet_01v8_lvt[gm] at=148n
meas tran itrim find @m.xc1.xtrim.msky130_fd_pr__pfet_01v8_lvt[id] at=148n
.endc
.end
