* sram9t_16x16 hold static noise margin, bit cell butterfly
Xcell 0 0 VDD VDD VDD VDD VDD 0 bitcell

* SUPPLY
VDD VDD 0 {vdd}

* STORAGE NODE FORCING
* Both storage nodes get a source through a resistor that the control block
* switches between 1 mOhm and 1 POhm, so one instance, with one mismatch draw,
* gives both halves of the butterfly. The open resistor passes under 2 fA.
VQ force_q 0 0
RQ force_q xcell.q 1e15
VQB force_qb 0 0
RQB force_qb xcell.qb 1e15

.csparam supply={vdd}
.control
set wr_singlescale
set wr_vecnames
* waves::read expects the scale first and named time, so the sweep is renamed.

* QB AGAINST Q
alter RQ 1m
dc VQ 0 $&supply 1m
let time = "v-sweep"
setscale time
wrdata snm_q.dat v(xcell.q) v(xcell.qb)

* Q AGAINST QB
alter RQ 1e15
alter RQB 1m
dc VQB 0 $&supply 1m
let time = "v-sweep"
setscale time
wrdata snm_qb.dat v(xcell.q) v(xcell.qb)
.endc
.end
