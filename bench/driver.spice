steer_driver in the drive of steer_top: clock-to-output, crossing, setup and hold of D and OFF, energy
.include ../spice/steer_driver.spice
.include ../spice/steer_load.spice

* advance of the probes' D and OFF edges before clock edges 2 (rising) and 4 (falling)
.param adv_rise=1.2n adv_fall=1.2n adv_off_rise=1.2n adv_off_fall=1.2n

* supplies, the driver under test on its own for its energy
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* 400 MHz clock through the clock buffers of steer_top, source edges at 1 ns + k * 2.5 ns
vck ckin 0 pulse(0 {vdd} 0.975n 50p 50p 1.2n 2.5n)
xck0 ckin 0 0 vdd vdd ck0 sky130_fd_sc_hd__clkbuf_4
xck1 ck0 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_8
* spine along 17 drivers, as in steer_top
cwck clk 0 100f

* D and OFF through the buffers of steer_top, half a cycle after the source edges, so that
* they reach the pins mid-cycle of CLKD at every corner
vd din 0 pwl(0 0 2.2n 0 2.3n {vdd} 4.7n {vdd} 4.8n 0 7.2n 0 7.3n {vdd} 9.7n {vdd} 9.8n 0 14.7n 0 14.8n {vdd})
voff offin 0 pwl(0 0 12.2n 0 12.3n {vdd} 14.7n {vdd} 14.8n 0)
xbd din 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbo offin 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
* short wire, each buffer sits at its driver
cwd d 0 5f
cwo off 0 5f

xdut vdrv 0 clk d off dp dn steer_driver

* the other 16 drivers on the clock: two probes and 14 idle ones
xi1 vdd 0 clk 0 0 ip1 in1 steer_driver
xi2 vdd 0 clk 0 0 ip2 in2 steer_driver
xi3 vdd 0 clk 0 0 ip3 in3 steer_driver
xi4 vdd 0 clk 0 0 ip4 in4 steer_driver
xi5 vdd 0 clk 0 0 ip5 in5 steer_driver
xi6 vdd 0 clk 0 0 ip6 in6 steer_driver
xi7 vdd 0 clk 0 0 ip7 in7 steer_driver
xi8 vdd 0 clk 0 0 ip8 in8 steer_driver
xi9 vdd 0 clk 0 0 ip9 in9 steer_driver
xi10 vdd 0 clk 0 0 ip10 in10 steer_driver
xi11 vdd 0 clk 0 0 ip11 in11 steer_driver
xi12 vdd 0 clk 0 0 ip12 in12 steer_driver
xi13 vdd 0 clk 0 0 ip13 in13 steer_driver
xi14 vdd 0 clk 0 0 ip14 in14 steer_driver

* steering pair and calibration switch of one cell, 5 fF of wire on each gate
cwp dp 0 5f
cwn dn 0 5f
ib vdd b 125u
cb b 0 30f
xsp outp dp b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=1.74 as=3.48 pd=12.6 ps=25.2 nf=2
xsn outn dn b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=1.74 as=3.48 pd=12.6 ps=25.2 nf=2
xsc cal calb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vcal cal 0 0.75
xload outp outn 0 steer_load
cop outp 0 1p
con outn 0 1p

* the calibration switch closes a cycle before OFF and opens a cycle after it
vcalb calb 0 pwl(0 {vdd} 9n {vdd} 9.05n 0 17n 0 17.05n {vdd})

* probe driver, D rises adv_rise before source edge 2 and falls adv_fall before edge 4
vprobe pdin 0 pwl(0 0 {3.425n - adv_rise} 0 {3.525n - adv_rise} {vdd} {8.425n - adv_fall} {vdd} {8.525n - adv_fall} 0)
xpbd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
cwpd pd 0 5f
xprobe vdd 0 clk pd 0 pdp pdn steer_driver
cpp pdp 0 20f
cpn pdn 0 20f

* probe driver on OFF with D high, OFF rises adv_off_rise before source edge 2 and falls
* adv_off_fall before edge 4
voprobe poin 0 pwl(0 0 {3.425n - adv_off_rise} 0 {3.525n - adv_off_rise} {vdd} {8.425n - adv_off_fall} {vdd} {8.525n - adv_off_fall} 0)
xpbo poin 0 0 vdd vdd po sky130_fd_sc_hd__buf_2
cwpo po 0 5f
xoprobe vdd 0 clk vdd po odp odn steer_driver
cop1 odp 0 20f
cop2 odn 0 20f

.control
save v(vdrv) v(clk) v(dp) v(dn) v(b) i(vdrv) v(pd) v(pdp) v(pdn) v(po) v(odp)
tran 5p 18.5n

* measures go to measures.log so that the log prints the figures alone
let supply = v(vdrv)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
set h = "$&half"
set top = "$&high"
set bottom = "$&low"

* clock to output at data edges 2 and 3
meas tran dpf trig v(clk) val=$h rise=1 td=3.3n targ v(dp) val=$h fall=1 td=3.3n >> measures.log
meas tran dnr trig v(clk) val=$h rise=1 td=3.3n targ v(dn) val=$h rise=1 td=3.3n >> measures.log
meas tran dpr trig v(clk) val=$h rise=1 td=5.8n targ v(dp) val=$h rise=1 td=5.8n >> measures.log
meas tran dnf trig v(clk) val=$h rise=1 td=5.8n targ v(dn) val=$h fall=1 td=5.8n >> measures.log
let dp_fall_ps = dpf * 1e12
let dp_rise_ps = dpr * 1e12
let dn_fall_ps = dnf * 1e12
let dn_rise_ps = dnr * 1e12

* crossing, and the common source of the pair above its level
meas tran cross1 find v(dp) when v(dp)=v(dn) td=3.3n >> measures.log
meas tran cross2 find v(dp) when v(dp)=v(dn) td=5.8n >> measures.log
let crossing_v = max(cross1, cross2)
meas tran b1 find v(b) at=3.3n >> measures.log
meas tran b2 find v(b) at=5.8n >> measures.log
meas tran bpeak1 max v(b) from=3.3n to=5.5n >> measures.log
meas tran bpeak2 max v(b) from=5.8n to=8n >> measures.log
let b_rise_mv = max(bpeak1 - b1, bpeak2 - b2) * 1e3

* off entry at edge 6, exit with D high at edge 7
meas tran offin trig v(clk) val=$h rise=1 td=13.3n targ v(dn) val=$h rise=1 td=13.3n >> measures.log
meas tran offout trig v(clk) val=$h rise=1 td=15.8n targ v(dp) val=$h fall=1 td=15.8n >> measures.log
let off_entry_ps = offin * 1e12
let off_exit_ps = offout * 1e12

* levels 2.2 ns after each source edge, before the next edge reaches the pins at any
* corner, DN held high through the off exit
meas tran lp2 find v(dp) at=5.7n >> measures.log
meas tran ln2 find v(dn) at=5.7n >> measures.log
meas tran lp3 find v(dp) at=8.2n >> measures.log
meas tran ln3 find v(dn) at=8.2n >> measures.log
meas tran lp6 find v(dp) at=15.7n >> measures.log
meas tran ln6 find v(dn) at=15.7n >> measures.log
meas tran lp7 find v(dp) at=18.2n >> measures.log
meas tran ln7 min v(dn) from=15.8n to=18.2n >> measures.log
let logic_errors = (lp2 gt low) + (ln2 lt high) + (lp3 lt high) + (ln3 gt low) + (lp6 lt high) + (ln6 lt high) + (lp7 gt low) + (ln7 lt high)

* energy of the driver over two cycles that both toggle
meas tran charge integ i(vdrv) from=3.3n to=8.3n >> measures.log
let energy_pj = -charge * supply / 2 * 1e12

* probe reference at a long advance, and the offset of each D edge from its source to the pin
meas tran pqr trig v(clk) val=$h rise=1 td=3.3n targ v(pdp) val=$h fall=1 td=3.3n >> measures.log
meas tran pqf trig v(clk) val=$h rise=1 td=8.3n targ v(pdn) val=$h fall=1 td=8.3n >> measures.log
meas tran plr trig v(pd) val=$h rise=1 td=1n targ v(clk) val=$h rise=1 td=3.3n >> measures.log
meas tran plf trig v(pd) val=$h fall=1 td=6n targ v(clk) val=$h rise=1 td=8.3n >> measures.log
meas tran poqr trig v(clk) val=$h rise=1 td=3.3n targ v(odp) val=$h rise=1 td=3.3n >> measures.log
meas tran poqf trig v(clk) val=$h rise=1 td=8.3n targ v(odp) val=$h fall=1 td=8.3n >> measures.log
meas tran polr trig v(po) val=$h rise=1 td=1n targ v(clk) val=$h rise=1 td=3.3n >> measures.log
meas tran polf trig v(po) val=$h fall=1 td=6n targ v(clk) val=$h rise=1 td=8.3n >> measures.log
let limit_rise = 1.1 * pqr
let limit_fall = 1.1 * pqf
let limit_off_rise = 1.1 * poqr
let limit_off_fall = 1.1 * poqf
let skew_rise = plr - 1.2n
let skew_fall = plf - 1.2n
let skew_off_rise = polr - 1.2n
let skew_off_fall = polf - 1.2n
set qlimr = "$&limit_rise"
set qlimf = "$&limit_fall"
set qlimor = "$&limit_off_rise"
set qlimof = "$&limit_off_fall"
set skr = "$&skew_rise"
set skf = "$&skew_fall"
set skor = "$&skew_off_rise"
set skof = "$&skew_off_fall"

echo "dp_fall_ps = $&dp_fall_ps"
echo "dp_rise_ps = $&dp_rise_ps"
echo "dn_fall_ps = $&dn_fall_ps"
echo "dn_rise_ps = $&dn_rise_ps"
echo "crossing_v = $&crossing_v"
echo "b_rise_mv = $&b_rise_mv"
echo "off_entry_ps = $&off_entry_ps"
echo "off_exit_ps = $&off_exit_ps"
echo "energy_pj = $&energy_pj"
echo "logic_errors = $&logic_errors"

* setup of each edge: bisect the shortest advance whose clock to output stays within 10%;
* an edge taken late lands on the next edge, by 13.5 ns at every corner
* bounds of each edge's source advance for -0.1 to 1.1 ns at the pin
let bnd = -100e-12 - skew_rise
set rlo = "$&bnd"
let bnd = 1.1e-9 - skew_rise
set rhi = "$&bnd"
let bnd = -100e-12 - skew_fall
set flo = "$&bnd"
let bnd = 1.1e-9 - skew_fall
set fhi = "$&bnd"
let bnd = -100e-12 - skew_off_rise
set orlo = "$&bnd"
let bnd = 1.1e-9 - skew_off_rise
set orhi = "$&bnd"
let bnd = -100e-12 - skew_off_fall
set oflo = "$&bnd"
let bnd = 1.1e-9 - skew_off_fall
set ofhi = "$&bnd"
repeat 7
  let rmid = ($rlo + $rhi) / 2
  let fmid = ($flo + $fhi) / 2
  let ormid = ($orlo + $orhi) / 2
  let ofmid = ($oflo + $ofhi) / 2
  set rm = "$&rmid"
  set fm = "$&fmid"
  set orm = "$&ormid"
  set ofm = "$&ofmid"
  alterparam adv_rise = $rm
  alterparam adv_fall = $fm
  alterparam adv_off_rise = $orm
  alterparam adv_off_fall = $ofm
  reset
  tran 20p 13.5n
  meas tran qr trig v(clk) val=$h rise=1 td=3.3n targ v(pdp) val=$h fall=1 td=3.3n >> measures.log
  meas tran qf trig v(clk) val=$h rise=1 td=8.3n targ v(pdn) val=$h fall=1 td=8.3n >> measures.log
  meas tran oqr trig v(clk) val=$h rise=1 td=3.3n targ v(odp) val=$h rise=1 td=3.3n >> measures.log
  meas tran oqf trig v(clk) val=$h rise=1 td=8.3n targ v(odp) val=$h fall=1 td=8.3n >> measures.log
  if qr lt $qlimr
    set rhi = "$rm"
  else
    set rlo = "$rm"
  end
  if qf lt $qlimf
    set fhi = "$fm"
  else
    set flo = "$fm"
  end
  if oqr lt $qlimor
    set orhi = "$orm"
  else
    set orlo = "$orm"
  end
  if oqf lt $qlimof
    set ofhi = "$ofm"
  else
    set oflo = "$ofm"
  end
end
set rsetup = "$rhi"
set fsetup = "$fhi"
set orsetup = "$orhi"
set ofsetup = "$ofhi"

* hold of each edge: bisect the shortest delay after the edge that keeps the old level clean
* until the next edge
* from 1 ns after the edge at the pin
let bnd = -1e-9 - $skr
set rlo = "$&bnd"
set rhi = $rsetup
let bnd = -1e-9 - $skf
set flo = "$&bnd"
set fhi = $fsetup
let bnd = -1e-9 - $skor
set orlo = "$&bnd"
set orhi = $orsetup
let bnd = -1e-9 - $skof
set oflo = "$&bnd"
set ofhi = $ofsetup
repeat 7
  let rmid = ($rlo + $rhi) / 2
  let fmid = ($flo + $fhi) / 2
  let ormid = ($orlo + $orhi) / 2
  let ofmid = ($oflo + $ofhi) / 2
  set rm = "$&rmid"
  set fm = "$&fmid"
  set orm = "$&ormid"
  set ofm = "$&ofmid"
  alterparam adv_rise = $rm
  alterparam adv_fall = $fm
  alterparam adv_off_rise = $orm
  alterparam adv_off_fall = $ofm
  reset
  tran 20p 10.6n
  meas tran wr min v(pdp) from=3.3n to=5.5n >> measures.log
  meas tran wf min v(pdn) from=8.3n to=10.5n >> measures.log
  meas tran owr max v(odp) from=3.3n to=5.5n >> measures.log
  meas tran owf min v(odp) from=8.3n to=10.5n >> measures.log
  if wr gt $top
    set rlo = "$rm"
  else
    set rhi = "$rm"
  end
  if wf gt $top
    set flo = "$fm"
  else
    set fhi = "$fm"
  end
  if owr lt $bottom
    set orlo = "$orm"
  else
    set orhi = "$orm"
  end
  if owf gt $top
    set oflo = "$ofm"
  else
    set ofhi = "$ofm"
  end
end
let d_setup_rise_ps = ($rsetup + $skr) * 1e12
let d_setup_fall_ps = ($fsetup + $skf) * 1e12
let off_setup_rise_ps = ($orsetup + $skor) * 1e12
let off_setup_fall_ps = ($ofsetup + $skof) * 1e12
let d_hold_rise_ps = -($rlo + $skr) * 1e12
let d_hold_fall_ps = -($flo + $skf) * 1e12
let off_hold_rise_ps = -($orlo + $skor) * 1e12
let off_hold_fall_ps = -($oflo + $skof) * 1e12
let setup_rise_ps = max(d_setup_rise_ps, off_setup_rise_ps)
let setup_fall_ps = max(d_setup_fall_ps, off_setup_fall_ps)
let hold_ps = max(max(d_hold_rise_ps, d_hold_fall_ps), max(off_hold_rise_ps, off_hold_fall_ps))
echo "d_setup_rise_ps = $&d_setup_rise_ps"
echo "d_setup_fall_ps = $&d_setup_fall_ps"
echo "off_setup_rise_ps = $&off_setup_rise_ps"
echo "off_setup_fall_ps = $&off_setup_fall_ps"
echo "d_hold_rise_ps = $&d_hold_rise_ps"
echo "d_hold_fall_ps = $&d_hold_fall_ps"
echo "off_hold_rise_ps = $&off_hold_rise_ps"
echo "off_hold_fall_ps = $&off_hold_fall_ps"
echo "setup_rise_ps = $&setup_rise_ps"
echo "setup_fall_ps = $&setup_fall_ps"
echo "hold_ps = $&hold_ps"

.endc
.end
