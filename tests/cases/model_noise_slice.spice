* a stand-in column slice with a known noise and known data-line capacitances, for the noise estimate's test
.subckt column_slice bl0 blb0 bl1 blb1 precharge_b select0 select0_b select1 select1_b data
+ write_enable fire latch calibrate trim4 trim3 trim2 trim1 trim0 dout vdd vss

* the pair: 0.2 mS from dl to na and from dlb to nb, and 100 uA a side
gpair_a xsense_na vss dl vdd 0.2m
gpair_b xsense_nb vss dlb vdd 0.2m
itail_a xsense_na vss dc 100u
itail_b xsense_nb vss dc 100u

* the only noise at na and nb: 1 kohm a side
rnoise_a xsense_na vdd 1k
rnoise_b xsense_nb vdd 1k

* bias nodes that the estimate checks
rsrc_up xsense_src vdd 1k
rsrc_down xsense_src vss 1k
rhold xsense_hold_b fire 1k
risolate xsense_isolate_b vss 1k

* data lines: 20 and 30 fF to ground, 5 fF between them
cdl dl vss 20f
cdlb dlb vss 30f
ccouple dl dlb 5f

* the bitlines' DC path
rbl0 bl0 vss 1g
rblb0 blb0 vss 1g
.ends column_slice

.subckt bitcell bl blb wl vdd vss
rcell bl blb 1g
.ends bitcell
