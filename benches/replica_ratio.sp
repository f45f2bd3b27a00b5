Replica path: sensed-node capacitances and wordline arrival
.include $ROOT/cells/replica_wordline.spice
.include $ROOT/cells/replica_column.spice
.include $ROOT/cells/detector.spice

* SUPPLY
Vsup vdd 0 PWL(0 0 1n {vdd})
Vgnd vss 0 0

* PRECHARGE AND LAUNCH
* precharge ends at 3 ns, the node currents start at 4 ns and both wordlines launch at 8 ns
Vpre pre_src 0 PWL(0 0 3n 0 3.05n {vdd})
Xpb pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_4
Vgo go_src 0 PWL(0 0 8n 0 8.05n {vdd})
Xgb go_src vss vss vdd vdd go sky130_fd_sc_hd__buf_2

* ARRAY SENSED NODE
* column 31 with its far cell at row 63, the open leg of bit 7 and its data line
Xblw bl bl_far vss bl_segment pitches=64
Xblbw blb blb_far vss bl_segment pitches=64
XIBL bl_far vss vss vss sky130_fd_pr__nfet_01v8_lvt w=26.46 l=0.15 ad=7.673 as=7.673 pd=89.46 ps=89.46
XIBLB blb_far vss vss vss sky130_fd_pr__nfet_01v8_lvt w=26.46 l=0.15 ad=7.673 as=7.673 pd=89.46 ps=89.46
Xcell bl_far blb_far vss vdd vss bitcell_lvt
Xpc bl blb pre_n vdd precharge
Xmx0 bl blb dl dlb vss vss vdd vss mux_leg
Xmx1 vdd vdd dl dlb vdd vss vdd vss mux_leg
Xmx2 vdd vdd dl dlb vdd vss vdd vss mux_leg
Xmx3 vdd vdd dl dlb vdd vss vdd vss mux_leg
Xdlw dl dl_s vss bl_segment pitches=8
Xdlbw dlb dlb_s vss bl_segment pitches=8
Xdp dl dlb pre_n vdd dl_precharge
Xwd dl dlb vss vss vdd vss write_driver
Xsa dl_s dlb_s vss outp outn vdd vss sense_amp

* REPLICA SENSED NODE
Xrc vss rbl pre_n vdd vss replica_column
Xdet rbl vss vss vss fire vdd vss detector

* REFERENCE NODE
* a known 100 fF checks the method
Cref ref vss 100f
XPref ref pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NODE CURRENTS
* 20 uA drawn from each node at its cell position
Iarr bl_far vss PWL(0 0 4n 0 4.02n 20u)
Irep rbl vss PWL(0 0 4n 0 4.02n 20u)
Iref ref vss PWL(0 0 4n 0 4.02n 20u)

* ARRAY ROW PATH
* low predecoder with every address bit high, so p7 is the selected line
Xwa go vdd vss vss vdd vdd wl_en sky130_fd_sc_hd__and2_2
Xpre vdd vdd vdd wl_en p0 p1 p2 p3 p4 p5 p6 p7 vdd vss predecoder
Xpw p7 p7f vss bl_segment pitches=64
XLPN vss p7f vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=18.06 ps=18.06
XLPP vdd p7f vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 nf=7 ad=1.705 as=1.705 pd=15.82 ps=15.82
Xdrv p7f vdd w0 vdd vss wordline_driver
Xw1 w0 w1 vss wl_segment
XG1 vss w1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw2 w1 w2 vss wl_segment
XG2 vss w2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw3 w2 w3 vss wl_segment
XG3 vss w3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw4 w3 w4 vss wl_segment
XG4 vss w4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw5 w4 w5 vss wl_segment
XG5 vss w5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw6 w5 w6 vss wl_segment
XG6 vss w6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw7 w6 w7 vss wl_segment
XG7 vss w7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw8 w7 w8 vss wl_segment
XG8 vss w8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw9 w8 w9 vss wl_segment
XG9 vss w9 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw10 w9 w10 vss wl_segment
XG10 vss w10 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw11 w10 w11 vss wl_segment
XG11 vss w11 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw12 w11 w12 vss wl_segment
XG12 vss w12 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw13 w12 w13 vss wl_segment
XG13 vss w13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw14 w13 w14 vss wl_segment
XG14 vss w14 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw15 w14 w15 vss wl_segment
XG15 vss w15 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw16 w15 w16 vss wl_segment
XG16 vss w16 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw17 w16 w17 vss wl_segment
XG17 vss w17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw18 w17 w18 vss wl_segment
XG18 vss w18 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw19 w18 w19 vss wl_segment
XG19 vss w19 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw20 w19 w20 vss wl_segment
XG20 vss w20 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw21 w20 w21 vss wl_segment
XG21 vss w21 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw22 w21 w22 vss wl_segment
XG22 vss w22 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw23 w22 w23 vss wl_segment
XG23 vss w23 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw24 w23 w24 vss wl_segment
XG24 vss w24 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw25 w24 w25 vss wl_segment
XG25 vss w25 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw26 w25 w26 vss wl_segment
XG26 vss w26 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw27 w26 w27 vss wl_segment
XG27 vss w27 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw28 w27 w28 vss wl_segment
XG28 vss w28 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw29 w28 w29 vss wl_segment
XG29 vss w29 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw30 w29 w30 vss wl_segment
XG30 vss w30 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw31 w30 w31 vss wl_segment
XG31 vss w31 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xw32 w31 wl31 vss wl_segment
Xc31 vdd vdd wl31 vdd vss bitcell_lvt

* REPLICA ROW PATH
Xwr go vdd vss vss vdd vdd rwl_en sky130_fd_sc_hd__and2_2
Xrwl rwl_en rwl vdd vss replica_wordline
Xrc2 rwl rbl2 pre_n vdd vss replica_column
Xdet2 rbl2 vss vss vss fire2 vdd vss detector

.tran 2p 10n
.control
set num_threads=1
save bl_far rbl ref go wl31 rwl vdd
run
let supply = vdd[length(vdd)-1]
meas tran v_arr find v(bl_far) at=3.99n
meas tran v_rep find v(rbl) at=3.99n
meas tran v_ref find v(ref) at=3.99n
let a1 = v_arr - 0.02
let a2 = v_arr - 0.12
let r1 = v_rep - 0.02
let r2 = v_rep - 0.12
let f1 = v_ref - 0.02
let f2 = v_ref - 0.12
meas tran t_arr trig v(bl_far) val=$&a1 fall=1 targ v(bl_far) val=$&a2 fall=1
meas tran t_rep trig v(rbl) val=$&r1 fall=1 targ v(rbl) val=$&r2 fall=1
meas tran t_ref trig v(ref) val=$&f1 fall=1 targ v(ref) val=$&f2 fall=1
let half = 0.5*supply
meas tran t_wl31 trig v(go) val=$&half rise=1 targ v(wl31) val=$&half rise=1
meas tran t_rwl trig v(go) val=$&half rise=1 targ v(rwl) val=$&half rise=1
let array_cap_ff = 1e15*20e-6*t_arr/0.1
let replica_cap_ff = 1e15*20e-6*t_rep/0.1
let ref_cap_ff = 1e15*20e-6*t_ref/0.1
* the replica node carries four cells, each with its own share of the load
let replica_cap_ff = replica_cap_ff/4
let cap_ratio = replica_cap_ff/array_cap_ff
let wl31_arrival_ps = 1e12*t_wl31
let rwl_arrival_ps = 1e12*t_rwl
let rwl_lag_ps = rwl_arrival_ps - wl31_arrival_ps
echo "array_cap_ff = $&array_cap_ff"
echo "replica_cap_ff = $&replica_cap_ff"
echo "ref_cap_ff = $&ref_cap_ff"
echo "cap_ratio = $&cap_ratio"
echo "wl31_arrival_ps = $&wl31_arrival_ps"
echo "rwl_arrival_ps = $&rwl_arrival_ps"
echo "rwl_lag_ps = $&rwl_lag_ps"
.endc
.end
