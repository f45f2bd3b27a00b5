.param replica_copies=6.12

.subckt replica_column rwl rbl pre_n vdd vss
* Four lvt cells discharge one node that copies the array's sensed node about six times, so each
* cell sees 1.5 times the node that an array cell discharges. Every part of that node is copied with
* the same devices at the same bias, so the ratio holds over process, wire and temperature corners.
* 6.12 copies rather than 6: the replica falls 1.5 times slower than the array node, so less of its
* load lags behind the mux legs, and its effective ratio runs 0 to 3.5 % above the parts' ratio.
* The 2 % extra centres it between the limits (replica_ratio at the five corners).

* REPLICA CELLS
* four cells average their read-current mismatch
Xc0 rwl rbl_far vdd vss replica_cell
Xc1 rwl rbl_far vdd vss replica_cell
Xc2 rwl rbl_far vdd vss replica_cell
Xc3 rwl rbl_far vdd vss replica_cell

* SENSED NODE
Xwire rbl rbl_far vss replica_bitline_wire
Xidle rbl_far vss replica_idle_drains
Xpre rbl pre_n vdd replica_precharge
Xmux rbl rdl vdd vss replica_mux_legs
Xdl rdl rdl_s pre_n vdd vss replica_data_line
Xsi rdl_s vdd vss replica_sense_input
.ends
.subckt replica_cell rwl rbl vdd vss
* the bitcell_lvt devices with qb tied to vdd, so q holds 0 and rbl discharges on every trial
XPGL rbl rwl q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPGR vdd rwl vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPDL q vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPDR vdd q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPUL q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPUR vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends

.subckt replica_bitline_wire near far vss
* 64-pitch met1 bitlines side by side, the cells at the far end as row 63 is
Xw near far vss bl_segment pitches=64 lines={replica_copies}
.ends

.subckt replica_idle_drains far vss
* lvt pass-gate drains with the wordline low, 64 a bitline less the four replica cells
* The cell's own device repeated with m, because one wide device falls in another bin and leaks
* about 15 times more at ff_hot. mult scales the kit's mismatch to as many independent cells.
.param idle={64*replica_copies - 4}
XIDLE far vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 m={idle} mult={idle}
.ends

.subckt replica_precharge bl pre_n vdd
* the bitline side of the precharge blocks, equalisers to a line held at vdd
XPB bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={0.7*replica_copies} l=0.15 ad={0.203*replica_copies} as={0.203*replica_copies} pd={1.98*replica_copies} ps={1.98*replica_copies}
XPE bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*replica_copies} l=0.15 ad={0.1218*replica_copies} as={0.1218*replica_copies} pd={1.42*replica_copies} ps={1.42*replica_copies}
.ends

.subckt replica_mux_legs bl dl vdd vss
* the open legs (read PMOS on, write NMOS off), then the data-line side of three closed legs a copy
XRL bl vss dl vdd sky130_fd_pr__pfet_01v8 w={1.0*replica_copies} l=0.15 ad={0.29*replica_copies} as={0.29*replica_copies} pd={2.58*replica_copies} ps={2.58*replica_copies}
XWL bl vss dl vss sky130_fd_pr__nfet_01v8 w={1.0*replica_copies} l=0.15 ad={0.29*replica_copies} as={0.29*replica_copies} pd={2.58*replica_copies} ps={2.58*replica_copies}
XCRL dl vdd vdd vdd sky130_fd_pr__pfet_01v8 w={3.0*replica_copies} l=0.15 ad={0.87*replica_copies} as={0.87*replica_copies} pd={7.74*replica_copies} ps={7.74*replica_copies}
XCWL dl vss vdd vss sky130_fd_pr__nfet_01v8 w={3.0*replica_copies} l=0.15 ad={0.87*replica_copies} as={0.87*replica_copies} pd={7.74*replica_copies} ps={7.74*replica_copies}
.ends

.subckt replica_data_line dl dl_s pre_n vdd vss
* data lines side by side, each 19 bitline pitches of met1, which matches the drawn slice's
* data line (about 14 fF)
Xw dl dl_s vss bl_segment pitches=19 lines={replica_copies}

* data-line precharge side
XDP dl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={1.4*replica_copies} l=0.15 ad={0.406*replica_copies} as={0.406*replica_copies} pd={3.38*replica_copies} ps={3.38*replica_copies}
XDE dl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={0.7*replica_copies} l=0.15 ad={0.203*replica_copies} as={0.203*replica_copies} pd={1.98*replica_copies} ps={1.98*replica_copies}

* write-driver side
* data input high, so the stack's middle node is on the line, and write enable low
XWD dl vdd nl vss sky130_fd_pr__nfet_01v8 w={2.0*replica_copies} l=0.15 ad={0.58*replica_copies} as={0.29*replica_copies} pd={4.58*replica_copies} ps={2.29*replica_copies}
XWE nl vss vss vss sky130_fd_pr__nfet_01v8 w={2.0*replica_copies} l=0.15 ad={0.29*replica_copies} as={0.58*replica_copies} pd={2.29*replica_copies} ps={4.58*replica_copies}
XKD dl vdd vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*replica_copies} l=0.15 ad={0.1218*replica_copies} as={0.1218*replica_copies} pd={1.42*replica_copies} ps={1.42*replica_copies}
XKG vdd dl vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*replica_copies} l=0.15 ad={0.1218*replica_copies} as={0.1218*replica_copies} pd={1.42*replica_copies} ps={1.42*replica_copies}
.ends

.subckt replica_sense_input dl_s vdd vss
* input devices with their reset and tail as in sense_amp, enable low;
* the detector's own input on the replica bitline is one more
.param inputs={replica_copies - 1}
XSI sd dl_s st vss sky130_fd_pr__nfet_01v8 w={4*inputs} l=0.25 ad={0.58*inputs} as={0.58*inputs} pd={4.29*inputs} ps={4.29*inputs}
XSR sd vss vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*inputs} l=0.15 ad={0.0609*inputs} as={0.0609*inputs} pd={0.71*inputs} ps={0.71*inputs}
XST st vss vss vss sky130_fd_pr__nfet_01v8 w={2*inputs} l=0.15 ad={0.58*inputs} as={0.58*inputs} pd={4.58*inputs} ps={4.58*inputs}
.ends

.subckt replica_closed_legs dl vdd vss
* Three closed legs for each of the six copies in the drawn replica_periphery, bitlines at vdd as
* the other columns of a bit hold theirs while the array idles
X0 vdd vdd dl vdd vdd vss vdd vss mux_leg
X1 vdd vdd dl vdd vdd vss vdd vss mux_leg
X2 vdd vdd dl vdd vdd vss vdd vss mux_leg
X3 vdd vdd dl vdd vdd vss vdd vss mux_leg
X4 vdd vdd dl vdd vdd vss vdd vss mux_leg
X5 vdd vdd dl vdd vdd vss vdd vss mux_leg
X6 vdd vdd dl vdd vdd vss vdd vss mux_leg
X7 vdd vdd dl vdd vdd vss vdd vss mux_leg
X8 vdd vdd dl vdd vdd vss vdd vss mux_leg
X9 vdd vdd dl vdd vdd vss vdd vss mux_leg
X10 vdd vdd dl vdd vdd vss vdd vss mux_leg
X11 vdd vdd dl vdd vdd vss vdd vss mux_leg
X12 vdd vdd dl vdd vdd vss vdd vss mux_leg
X13 vdd vdd dl vdd vdd vss vdd vss mux_leg
X14 vdd vdd dl vdd vdd vss vdd vss mux_leg
X15 vdd vdd dl vdd vdd vss vdd vss mux_leg
X16 vdd vdd dl vdd vdd vss vdd vss mux_leg
X17 vdd vdd dl vdd vdd vss vdd vss mux_leg
.ends
