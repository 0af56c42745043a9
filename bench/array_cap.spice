array output capacitance
* every steering switch off and every current source off, so that both outputs
* see the drains of 17 off steering switches and their wiring; an on switch
* would add the capacitance at B by an amount that depends on how far its
* channel conducts with no current
vdd vdd 0 {vdd}
vbp vbp 0 {vdd}
vbc vbc 0 {vdd}
vgref vgref 0 {vdd/2}
vcal cal 0 dc {vdd/2} ac 0
vp outp 0 dc 0.2 ac 1
vn outn 0 dc 0.2 ac 0
vdp dph 0 {vdd}
vdn dnh 0 {vdd}
vcalen calenl 0 0
vsamp sampl 0 0
xarr vdd 0 vbp vbc vgref cal outp outn
+ dph dph dph dph dph dph dph dph dph dph dph dph dph dph dph dph dph
+ dnh dnh dnh dnh dnh dnh dnh dnh dnh dnh dnh dnh dnh dnh dnh dnh dnh
+ calenl calenl calenl calenl calenl calenl calenl calenl calenl calenl calenl calenl calenl calenl calenl calenl calenl
+ sampl sampl sampl sampl sampl sampl sampl sampl sampl sampl sampl sampl sampl sampl sampl sampl sampl steer_array
.control
ac lin 1 10meg 10meg
let outp_cap_ff = abs(imag(i(vp))) / (2 * pi * 10e6) * 1e15
echo "outp_cap_ff = $&outp_cap_ff"
alter vp ac = 0
alter vn ac = 1
ac lin 1 10meg 10meg
let outn_cap_ff = abs(imag(i(vn))) / (2 * pi * 10e6) * 1e15
echo "outn_cap_ff = $&outn_cap_ff"
let output_cap_ff = max(outn_cap_ff, ac1.outp_cap_ff)
echo "output_cap_ff = $&output_cap_ff"
alter vn ac = 0
alter vcal ac = 1
ac lin 1 10meg 10meg
let cal_cap_ff = abs(imag(i(vcal))) / (2 * pi * 10e6) * 1e15
echo "cal_cap_ff = $&cal_cap_ff"
.endc
.end
