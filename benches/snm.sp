* read butterfly of one bitcell, word line and both bitlines at vdd
vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd vss bitcell

* loop cut
* Each sweep forces one storage node through 1 ohm while the other side's resistor is set to
* 1 Tohm, so the cell's own inverter on that node is overdriven and the loop is open there.
vforce_q force_q 0 0
rforce_q force_q xcell.q 1
vforce_q_b force_q_b 0 0
rforce_q_b force_q_b xcell.q_b 1e12

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set top = "$&supply"
echo "read butterfly, supply $top V, two sweeps of 1 mV steps"

dc vforce_q 0 $top 1m
wrdata butterfly.txt v(xcell.q) v(xcell.q_b)

alter rforce_q 1e12
alter rforce_q_b 1
dc vforce_q_b 0 $top 1m
set appendwrite
wrdata butterfly.txt v(xcell.q) v(xcell.q_b)
.endc
.end
