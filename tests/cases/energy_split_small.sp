* A small macro on one supply for the supply split. Each stand-in transistor is a resistor of
* 1 kOhm times l/w across its channel, and each channel's far end has the same resistance to
* vss, so every part draws a current known from vdd alone.

.subckt sg13_lv_pmos d g s b w=1u l=1u
rchannel d s {1k * l / w}
rgate g b 1g
.ends sg13_lv_pmos

.subckt sg13_lv_nmos d g s b w=1u l=1u
rchannel d s {1k * l / w}
rgate g b 1g
.ends sg13_lv_nmos

.subckt block a b r=1k
rload a b {r}
.ends block

.subckt column_slice bl0 dout vdd vss
X0 vdd precharge_b bl0 vdd sg13_lv_pmos w=1u l=1u
X1 dl precharge_b vdd vdd sg13_lv_pmos w=1u l=2u
X2 vdd xsense_hold_b xsense_d vdd sg13_lv_pmos w=1u l=4u
X3 xsense_d xsense_d_b vdd vdd sg13_lv_pmos w=1u l=8u
X4 xsense_iso_mid xsense_precharge vdd vdd sg13_lv_pmos w=1u l=5u
X5 xsense_trim_b0 trim0 vdd vdd sg13_lv_pmos w=1u l=10u
X6 vdd xwrite_write_enable_b xwrite_hold_supply vdd sg13_lv_pmos w=1u l=3u
X7 dout xoutput_state_b vdd vdd sg13_lv_pmos w=2u l=3u
X8 xsense_src fire vss vss sg13_lv_nmos w=1u l=1u
X9 xsense_na vdd xsense_src vss sg13_lv_nmos w=1u l=1u
rbl0 bl0 vss 1k
rdl dl vss 2k
rd xsense_d vss 4k
riso xsense_iso_mid vss 5k
rtrim xsense_trim_b0 vss 10k
rwrite xwrite_hold_supply vss 3k
rdout dout vss 1.5k
rleak vdd vss 12k
Cw0 bl0 vdd 1f
Cw1 bl0 vss 2f
.ends column_slice

.subckt macro vdd vss
xdriver vdd vss block r=1k
xrow0 vdd vss block r=4k
xrow1 vss vdd block r=4k
xslice0 bl0_0 dout0 vdd vss column_slice
xslice1 bl0_1 dout1 vdd vss column_slice
xwire mid vss block
rmid mid vss 1k
.ends macro
