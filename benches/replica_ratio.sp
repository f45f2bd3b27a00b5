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
XIBL bl_far vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 m=63 mult=63
XIBLB blb_far vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 m=63 mult=63
Xcell bl_far blb_far vss vdd vss bitcell_lvt
Xpc bl blb pre_n vdd precharge
Xmx0 bl blb dl dlb vss vss vdd vss mux_leg
Xmx1 vdd vdd dl dlb vdd vss vdd vss mux_leg
Xmx2 vdd vdd dl dlb vdd vss vdd vss mux_leg
Xmx3 vdd vdd dl dlb vdd vss vdd vss mux_leg
Xdlw dl dl_s vss bl_segment pitches=19
Xdlbw dlb dlb_s vss bl_segment pitches=19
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

* PARTS OF THE SENSED NODE
* each part alone on its own node, the array's with 5 uA and the replica's with 30 uA, six times as
* much for six copies; nodes without a precharge device of their own get a small one, six times
* wider on the replica side
Xaw pw_a pw_af vss bl_segment pitches=64
XawH pw_a pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrw pw_r pw_rf vss replica_bitline_wire
XrwH pw_r pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=8.52 ps=8.52

XAI pi_a vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 m=63 mult=63
Xai pi_a vdd vss vdd vss bitcell_lvt
XaiH pi_a pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xri pi_r vss replica_idle_drains
Xri0 vss pi_r vdd vss replica_cell
Xri1 vss pi_r vdd vss replica_cell
Xri2 vss pi_r vdd vss replica_cell
Xri3 vss pi_r vdd vss replica_cell
XriH pi_r pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=8.52 ps=8.52

Xap pp_a vdd pre_n vdd precharge
Xrp pp_r pre_n vdd replica_precharge

Xam0 pm_a vdd pm_a vdd vss vss vdd vss mux_leg
Xam1 vdd vdd pm_a vdd vdd vss vdd vss mux_leg
Xam2 vdd vdd pm_a vdd vdd vss vdd vss mux_leg
Xam3 vdd vdd pm_a vdd vdd vss vdd vss mux_leg
XamH pm_a pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrm pm_r pm_r vdd vss replica_mux_legs
XrmH pm_r pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=8.52 ps=8.52

Xad pd_a pd_as vss bl_segment pitches=19
Xadp pd_a vdd pre_n vdd dl_precharge
Xadw pd_a vdd vss vss vdd vss write_driver
Xrd pd_r pd_rs pre_n vdd vss replica_data_line

Xas ps_a vdd vss pso_a psb_a vdd vss sense_amp
XasH ps_a pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrs ps_r vdd vss replica_sense_input
Xrsd vdd ps_r vss pso_r psb_r vdd vss sense_amp
XrsH ps_r pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=8.52 ps=8.52

Ipw_a pw_a vss PWL(0 0 4n 0 4.02n 5u)
Ipw_r pw_r vss PWL(0 0 4n 0 4.02n 30u)
Ipi_a pi_a vss PWL(0 0 4n 0 4.02n 5u)
Ipi_r pi_r vss PWL(0 0 4n 0 4.02n 30u)
Ipp_a pp_a vss PWL(0 0 4n 0 4.02n 5u)
Ipp_r pp_r vss PWL(0 0 4n 0 4.02n 30u)
Ipm_a pm_a vss PWL(0 0 4n 0 4.02n 5u)
Ipm_r pm_r vss PWL(0 0 4n 0 4.02n 30u)
Ipd_a pd_a vss PWL(0 0 4n 0 4.02n 5u)
Ipd_r pd_r vss PWL(0 0 4n 0 4.02n 30u)
Ips_a ps_a vss PWL(0 0 4n 0 4.02n 5u)
Ips_r ps_r vss PWL(0 0 4n 0 4.02n 30u)

* NODE CURRENTS
* 20 uA for each cell: one on the array node and four on the replica node, so both nodes fall at
* about the rates of a read and the lag of loads behind the wire and the mux leg counts alike
Iarr bl_far vss PWL(0 0 4n 0 4.02n 20u)
Irep rbl vss PWL(0 0 4n 0 4.02n 80u)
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
save bl_far rbl ref go wl31 rwl vdd pw_a pw_r pi_a pi_r pp_a pp_r pm_a pm_r pd_a pd_r ps_a ps_r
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
let replica_cap_ff = 1e15*80e-6*t_rep/0.1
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

* EACH PART
meas tran v_pw_a find v(pw_a) at=3.99n
let pw_a1 = v_pw_a - 0.02
let pw_a2 = v_pw_a - 0.12
meas tran t_pw_a trig v(pw_a) val=$&pw_a1 fall=1 targ v(pw_a) val=$&pw_a2 fall=1
meas tran v_pw_r find v(pw_r) at=3.99n
let pw_r1 = v_pw_r - 0.02
let pw_r2 = v_pw_r - 0.12
meas tran t_pw_r trig v(pw_r) val=$&pw_r1 fall=1 targ v(pw_r) val=$&pw_r2 fall=1
let bitline_wire_array_ff = 1e15*5e-6*t_pw_a/0.1
let bitline_wire_replica_ff = 1e15*30e-6*t_pw_r/0.1/4
let bitline_wire_ratio = bitline_wire_replica_ff/bitline_wire_array_ff
echo "bitline_wire_array_ff = $&bitline_wire_array_ff"
echo "bitline_wire_replica_ff = $&bitline_wire_replica_ff"
echo "bitline_wire_ratio = $&bitline_wire_ratio"
meas tran v_pi_a find v(pi_a) at=3.99n
let pi_a1 = v_pi_a - 0.02
let pi_a2 = v_pi_a - 0.12
meas tran t_pi_a trig v(pi_a) val=$&pi_a1 fall=1 targ v(pi_a) val=$&pi_a2 fall=1
meas tran v_pi_r find v(pi_r) at=3.99n
let pi_r1 = v_pi_r - 0.02
let pi_r2 = v_pi_r - 0.12
meas tran t_pi_r trig v(pi_r) val=$&pi_r1 fall=1 targ v(pi_r) val=$&pi_r2 fall=1
let idle_drains_array_ff = 1e15*5e-6*t_pi_a/0.1
let idle_drains_replica_ff = 1e15*30e-6*t_pi_r/0.1/4
let idle_drains_ratio = idle_drains_replica_ff/idle_drains_array_ff
echo "idle_drains_array_ff = $&idle_drains_array_ff"
echo "idle_drains_replica_ff = $&idle_drains_replica_ff"
echo "idle_drains_ratio = $&idle_drains_ratio"
meas tran v_pp_a find v(pp_a) at=3.99n
let pp_a1 = v_pp_a - 0.02
let pp_a2 = v_pp_a - 0.12
meas tran t_pp_a trig v(pp_a) val=$&pp_a1 fall=1 targ v(pp_a) val=$&pp_a2 fall=1
meas tran v_pp_r find v(pp_r) at=3.99n
let pp_r1 = v_pp_r - 0.02
let pp_r2 = v_pp_r - 0.12
meas tran t_pp_r trig v(pp_r) val=$&pp_r1 fall=1 targ v(pp_r) val=$&pp_r2 fall=1
let precharge_array_ff = 1e15*5e-6*t_pp_a/0.1
let precharge_replica_ff = 1e15*30e-6*t_pp_r/0.1/4
let precharge_ratio = precharge_replica_ff/precharge_array_ff
echo "precharge_array_ff = $&precharge_array_ff"
echo "precharge_replica_ff = $&precharge_replica_ff"
echo "precharge_ratio = $&precharge_ratio"
meas tran v_pm_a find v(pm_a) at=3.99n
let pm_a1 = v_pm_a - 0.02
let pm_a2 = v_pm_a - 0.12
meas tran t_pm_a trig v(pm_a) val=$&pm_a1 fall=1 targ v(pm_a) val=$&pm_a2 fall=1
meas tran v_pm_r find v(pm_r) at=3.99n
let pm_r1 = v_pm_r - 0.02
let pm_r2 = v_pm_r - 0.12
meas tran t_pm_r trig v(pm_r) val=$&pm_r1 fall=1 targ v(pm_r) val=$&pm_r2 fall=1
let mux_legs_array_ff = 1e15*5e-6*t_pm_a/0.1
let mux_legs_replica_ff = 1e15*30e-6*t_pm_r/0.1/4
let mux_legs_ratio = mux_legs_replica_ff/mux_legs_array_ff
echo "mux_legs_array_ff = $&mux_legs_array_ff"
echo "mux_legs_replica_ff = $&mux_legs_replica_ff"
echo "mux_legs_ratio = $&mux_legs_ratio"
meas tran v_pd_a find v(pd_a) at=3.99n
let pd_a1 = v_pd_a - 0.02
let pd_a2 = v_pd_a - 0.12
meas tran t_pd_a trig v(pd_a) val=$&pd_a1 fall=1 targ v(pd_a) val=$&pd_a2 fall=1
meas tran v_pd_r find v(pd_r) at=3.99n
let pd_r1 = v_pd_r - 0.02
let pd_r2 = v_pd_r - 0.12
meas tran t_pd_r trig v(pd_r) val=$&pd_r1 fall=1 targ v(pd_r) val=$&pd_r2 fall=1
let data_line_array_ff = 1e15*5e-6*t_pd_a/0.1
let data_line_replica_ff = 1e15*30e-6*t_pd_r/0.1/4
let data_line_ratio = data_line_replica_ff/data_line_array_ff
echo "data_line_array_ff = $&data_line_array_ff"
echo "data_line_replica_ff = $&data_line_replica_ff"
echo "data_line_ratio = $&data_line_ratio"
meas tran v_ps_a find v(ps_a) at=3.99n
let ps_a1 = v_ps_a - 0.02
let ps_a2 = v_ps_a - 0.12
meas tran t_ps_a trig v(ps_a) val=$&ps_a1 fall=1 targ v(ps_a) val=$&ps_a2 fall=1
meas tran v_ps_r find v(ps_r) at=3.99n
let ps_r1 = v_ps_r - 0.02
let ps_r2 = v_ps_r - 0.12
meas tran t_ps_r trig v(ps_r) val=$&ps_r1 fall=1 targ v(ps_r) val=$&ps_r2 fall=1
let sense_input_array_ff = 1e15*5e-6*t_ps_a/0.1
let sense_input_replica_ff = 1e15*30e-6*t_ps_r/0.1/4
let sense_input_ratio = sense_input_replica_ff/sense_input_array_ff
echo "sense_input_array_ff = $&sense_input_array_ff"
echo "sense_input_replica_ff = $&sense_input_replica_ff"
echo "sense_input_ratio = $&sense_input_ratio"
.endc
.end
