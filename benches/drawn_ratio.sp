Replica to array sensed-node capacitance, extracted slice and replica load
.include $ROOT/cells/bl_segment.spice
.include $ROOT/cells/replica_column.spice

* SUPPLY
Vsup vdd 0 PWL(0 0 1n {vdd})
Vgnd vss 0 0

* PRECHARGE
* precharge ends at 3 ns and the node currents start at 4 ns
Vpre pre_n 0 PWL(0 0 3n 0 3.05n {vdd})

* ARRAY SENSED NODE
* column 31 with every wordline low, its read leg open and the three closed legs of bit 7
Xslice vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pre_n vss vss vss vss vss outp outn bl blb dl dlb vdd vss sense_slice
Xleg28 vdd vdd dl dlb vdd vss vdd vss mux_leg
Xleg29 vdd vdd dl dlb vdd vss vdd vss mux_leg
Xleg30 vdd vdd dl dlb vdd vss vdd vss mux_leg

* REPLICA SENSED NODE
* the drawn cell array and periphery, the schematic bitline precharge, the closed legs as the
* array's are, and the detector's input as a drawn sense amplifier
Xload vss rbl vdd vss replica_load
Xpre rbl pre_n vdd replica_precharge
Xper rbl rdl pre_n vdd vss replica_periphery
Xclosed rdl vdd vss replica_closed_legs
Xdet vdd rbl vss detp detn vdd vss sense_amp

* REFERENCE NODE
* a known 100 fF checks the method
Cref ref vss 100f
XPref ref pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NODE CURRENTS
* 20 uA for each cell, one on the array node and four on the replica node
Iarr bl vss PWL(0 0 4n 0 4.02n 20u)
Irep rbl vss PWL(0 0 4n 0 4.02n 80u)
Iref ref vss PWL(0 0 4n 0 4.02n 20u)

.tran 2p 10n
.control
set num_threads=1
save bl rbl ref
run
meas tran v_arr find v(bl) at=3.99n
meas tran v_rep find v(rbl) at=3.99n
meas tran v_ref find v(ref) at=3.99n
let a1 = v_arr - 0.02
let a2 = v_arr - 0.12
let r1 = v_rep - 0.02
let r2 = v_rep - 0.12
let f1 = v_ref - 0.02
let f2 = v_ref - 0.12
meas tran t_arr trig v(bl) val=$&a1 fall=1 targ v(bl) val=$&a2 fall=1
meas tran t_rep trig v(rbl) val=$&r1 fall=1 targ v(rbl) val=$&r2 fall=1
meas tran t_ref trig v(ref) val=$&f1 fall=1 targ v(ref) val=$&f2 fall=1
let array_cap_ff = 1e15*20e-6*t_arr/0.1
* four cells share the replica node
let replica_cap_ff = 1e15*80e-6*t_rep/0.1/4
let ref_cap_ff = 1e15*20e-6*t_ref/0.1
let cap_ratio = replica_cap_ff/array_cap_ff
echo "array_cap_ff = $&array_cap_ff"
echo "replica_cap_ff = $&replica_cap_ff"
echo "ref_cap_ff = $&ref_cap_ff"
echo "cap_ratio = $&cap_ratio"
.endc
.end
