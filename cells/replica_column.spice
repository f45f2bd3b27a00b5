.subckt replica_column rwl rbl pre_n vdd vss
* four slices in parallel, so the replica current averages four cells' mismatch while each cell
* still sees exactly its own share of the load
Xs0 rwl rbl pre_n vdd vss replica_slice
Xs1 rwl rbl pre_n vdd vss replica_slice
Xs2 rwl rbl pre_n vdd vss replica_slice
Xs3 rwl rbl pre_n vdd vss replica_slice
.ends

.subckt replica_slice rwl rbl pre_n vdd vss
* REPLICA CELL
* the bitcell_lvt devices with qb tied to vdd, so q holds 0 and rbl discharges on every trial
XPGL rbl rwl q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPGR vdd rwl vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPDL q vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPDR vdd q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPUL q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPUR vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* BITLINE
* four array bitlines of met1 and idle lvt pass-gate drains, so that with the data-line
* copy below the node is about three times the array's sensed node; the trip then lands well after
* the fixed part of the sense-enable delay (the idle drains are lumped into one wide device)
Xbw rbl rbl_far vss bl_segment pitches=256
XIDLE rbl_far vss vss vss sky130_fd_pr__nfet_01v8_lvt w=107.1 l=0.15 ad=31.06 as=31.06 pd=288.1 ps=288.1
Xpc rbl vdd pre_n vdd precharge

* DATA LINE COPY
* one open mux leg onto a copy of the data line with its three closed legs, precharge and write driver
Xmx0 rbl vdd rdl vdd vss vss vdd vss mux_leg
Xmx1 vdd vdd rdl vdd vdd vss vdd vss mux_leg
Xmx2 vdd vdd rdl vdd vdd vss vdd vss mux_leg
Xmx3 vdd vdd rdl vdd vdd vss vdd vss mux_leg
Xdw rdl rdl_s vss bl_segment pitches=8
Xdp rdl vdd pre_n vdd dl_precharge
Xwd rdl vdd vss vss vdd vss write_driver
* sense-amplifier input of the array
XSAIN vdd rdl_s vdd vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=0.58 as=0.58 pd=4.29 ps=4.29
.ends
