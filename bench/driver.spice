steer_driver clock-to-output, crossing, setup, hold and energy
.include ../spice/steer_driver.spice
.include ../spice/steer_load.spice

.param advance=600p

* supplies, the driver under test on its own for its energy
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* 400 MHz clock through a kit clock buffer, source edges at 1 ns + k * 2.5 ns
vck ckin 0 pulse(0 {vdd} 0.975n 50p 50p 1.2n 2.5n)
xck ckin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cck clk 0 10f

* D and OFF through kit buffers, 0.4 ns after the source edges
vd din 0 pwl(0 0 1.375n 0 1.425n {vdd} 3.875n {vdd} 3.925n 0 6.375n 0 6.425n {vdd} 8.875n {vdd} 8.925n 0 13.875n 0 13.925n {vdd})
voff offin 0 pwl(0 0 11.375n 0 11.425n {vdd} 13.875n {vdd} 13.925n 0)
xbd din 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbo offin 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

xdut vdrv 0 clk d off dp dn steer_driver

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

* probe driver whose D rises advance before source edge 2 and falls advance before edge 4
vprobe pdin 0 pulse(0 {vdd} {3.475n - advance} 50p 50p 4.95n 20n)
xpck ckin 0 0 vdd vdd pclk sky130_fd_sc_hd__clkbuf_4
cpck pclk 0 10f
xpbd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xprobe vdd 0 pclk pd 0 pdp pdn steer_driver
cpp pdp 0 20f
cpn pdn 0 20f

.control
save v(vdrv) v(clk) v(dp) v(dn) v(b) i(vdrv) v(pclk) v(pd) v(pdp) v(pdn)
tran 5p 18n

* measures go to measures.log so that the log prints the figures alone
let supply = v(vdrv)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
set h = "$&half"
set top = "$&high"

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

* levels after each edge, DN held high through the off exit
meas tran lp2 find v(dp) at=5n >> measures.log
meas tran ln2 find v(dn) at=5n >> measures.log
meas tran lp3 find v(dp) at=7.5n >> measures.log
meas tran ln3 find v(dn) at=7.5n >> measures.log
meas tran lp6 find v(dp) at=15n >> measures.log
meas tran ln6 find v(dn) at=15n >> measures.log
meas tran lp7 find v(dp) at=17.5n >> measures.log
meas tran ln7 min v(dn) from=15.8n to=18n >> measures.log
let logic_errors = (lp2 gt low) + (ln2 lt high) + (lp3 lt high) + (ln3 gt low) + (lp6 lt high) + (ln6 lt high) + (lp7 gt low) + (ln7 lt high)

* energy of the driver over two cycles that both toggle
meas tran charge integ i(vdrv) from=3.3n to=8.3n >> measures.log
let energy_pj = -charge * supply / 2 * 1e12

* probe reference at a long advance, and the source-to-pin offsets of both D edges
meas tran pqr trig v(pclk) val=$h rise=1 td=3.3n targ v(pdp) val=$h fall=1 td=3.3n >> measures.log
meas tran pqf trig v(pclk) val=$h rise=1 td=8.3n targ v(pdn) val=$h fall=1 td=8.3n >> measures.log
meas tran plr trig v(pd) val=$h rise=1 td=2.5n targ v(pclk) val=$h rise=1 td=3.3n >> measures.log
meas tran plf trig v(pd) val=$h fall=1 td=7.5n targ v(pclk) val=$h rise=1 td=8.3n >> measures.log
let limit_rise = 1.1 * pqr
let limit_fall = 1.1 * pqf
let skew_rise = plr - 600p
let skew_fall = plf - 600p
let worst_skew = max(skew_rise, skew_fall)
let best_skew = min(skew_rise, skew_fall)
set qlimr = "$&limit_rise"
set qlimf = "$&limit_fall"
set worst = "$&worst_skew"
set best = "$&best_skew"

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

* setup: bisect the shortest advance whose clock to output stays within 10%
set lo = -100e-12
set hi = 600e-12
repeat 7
  let mid = ($lo + $hi) / 2
  set m = "$&mid"
  alterparam advance = $m
  reset
  tran 5p 12n
  meas tran qr trig v(pclk) val=$h rise=1 td=3.3n targ v(pdp) val=$h fall=1 td=3.3n >> measures.log
  meas tran qf trig v(pclk) val=$h rise=1 td=8.3n targ v(pdn) val=$h fall=1 td=8.3n >> measures.log
  if (qr lt $qlimr) & (qf lt $qlimf)
    set hi = "$m"
  else
    set lo = "$m"
  end
end
set setup = "$hi"

* hold: bisect the shortest delay after the edge that keeps the old level clean
set lo = -600e-12
set hi = $setup
repeat 7
  let mid = ($lo + $hi) / 2
  set m = "$&mid"
  alterparam advance = $m
  reset
  tran 5p 12n
  meas tran qr trig v(pclk) val=$h rise=1 td=3.3n targ v(pdp) val=$h fall=1 td=3.3n >> measures.log
  meas tran qf trig v(pclk) val=$h rise=1 td=8.3n targ v(pdn) val=$h fall=1 td=8.3n >> measures.log
  meas tran wr min v(pdp) from=3.3n to=5.5n >> measures.log
  meas tran wf min v(pdn) from=8.3n to=10.5n >> measures.log
  if (qr gt 1.5n) & (qf gt 1.5n) & (wr gt $top) & (wf gt $top)
    set lo = "$m"
  else
    set hi = "$m"
  end
end
let setup_ps = ($setup + $worst) * 1e12
let hold_ps = -($lo + $best) * 1e12
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"

.endc
.end
