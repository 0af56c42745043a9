* steer_load

.subckt steer_load OUTP OUTN VSS
* 200 ohm a side: 5.73 um wide for 2 mA, about 57 ohm/um plus 73 ohm of heads (tt run)
xrp OUTP VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.25
xrn OUTN VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.25
.ends
