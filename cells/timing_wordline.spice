.subckt timing_wordline tw_en twl vdd vss
* Each stage is the replica wordline's with smaller devices and loads: a sixth to a third on the
* gated line, the predecoder line and the wordline, which take most of the charge, and more on the
* NAND outputs, which take little. The NMOS pull-downs on the path run at L = 0.2 to 0.25 um,
* because the kit moves a narrow device's threshold further at the process corners than a wide one
* and a longer channel moves it less. Copies with every channel at 0.15 um arrived 18 to 24 ps early
* at ff_hot (timing_wordline bench, schematic).

* ENABLE LOAD
* the replica's six and2 inputs, kept whole because the enable gate is not scaled; with a quarter
* of this load the copy arrived 35 to 60 ps early
XLEN vss tw_en vss vss sky130_fd_pr__nfet_01v8 w=3.92 l=0.15 ad=1.137 as=1.137 pd=8.42 ps=8.42
XLEP vdd tw_en vdd vdd sky130_fd_pr__pfet_01v8 w=4.34 l=0.15 ad=1.259 as=1.259 pd=9.26 ps=9.26

* GATED LINE
* one and2 stands for the three gated lines, which rise together
XNA t_n vdd m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XNB m1 tw_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPA t_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XPB t_n tw_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLX vdd t_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24    $ pads t_n to the NAND2's drive
XNY t t_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPY t t_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLT vdd t vdd vdd sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94    $ NAND3 inputs of the other lines

* PREDECODER STAGE
* the NAND3's three inputs share the one gated line, and its three pull-ups are one device
XNA3 p_n t s1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.2 ad=0.1827 as=0.0914 pd=1.84 ps=0.92
XNB3 s1 t s2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.2 ad=0.0914 as=0.0914 pd=0.92 ps=0.92
XNC3 s2 t vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.2 ad=0.0914 as=0.1827 pd=0.92 ps=1.84
XP3 p_n t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNY3 p p_n vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.22 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XPY3 p p_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PREDECODER LINE
* the met1 line at a third, and the other row NAND2 inputs at a third less the driver's own
Xpw p pf vss timing_m1
XLPN vss pf vss vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
XLPP vdd pf vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98

* ROW DRIVER
XND x pf s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.22 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XNDB s3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.22 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XPD x pf vdd vdd sky130_fd_pr__pfet_01v8 w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XPDB x vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XLXN vss x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ pads x to the NAND2's drive
XLXP vdd x vdd vdd sky130_fd_pr__pfet_01v8 w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XNY4 wl0 x vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XPY4 wl0 x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WORDLINE
* The delay line and echo buffer at the far end are not scaled, and they load the line as much as
* the far cells' gates would. The far 23 pitches therefore carry no gates, and their resistance is
* cut to hold the delay to the end. With 21, after the delay line's start input grew, the copy
* arrived 2 to 17 ps late (timing_wordline bench, schematic).
Xw1 wl0 wl2 vss timing_pair
Xw2 wl2 wl4 vss timing_pair
Xw3 wl4 wl6 vss timing_pair
Xw4 wl6 wl8 vss timing_pair
Xw5 wl8 wl10 vss timing_pair
Xf11 wl10 wl11 vss timing_far
Xf12 wl11 wl12 vss timing_far
Xf13 wl12 wl13 vss timing_far
Xf14 wl13 wl14 vss timing_far
Xf15 wl14 wl15 vss timing_far
Xf16 wl15 wl16 vss timing_far
Xf17 wl16 wl17 vss timing_far
Xf18 wl17 wl18 vss timing_far
Xf19 wl18 wl19 vss timing_far
Xf20 wl19 wl20 vss timing_far
Xf21 wl20 wl21 vss timing_far
Xf22 wl21 wl22 vss timing_far
Xf23 wl22 wl23 vss timing_far
Xf24 wl23 wl24 vss timing_far
Xf25 wl24 wl25 vss timing_far
Xf26 wl25 wl26 vss timing_far
Xf27 wl26 wl27 vss timing_far
Xf28 wl27 wl28 vss timing_far
Xf29 wl28 wl29 vss timing_far
Xf30 wl29 wl30 vss timing_far
Xf31 wl30 wl31 vss timing_far
Xf32 wl31 wl32 vss timing_far
Xf33 wl32 twl vss timing_far
.ends

.subckt timing_pair a b vss
* Two wl_segment pitches at a quarter (four times the resistance, a quarter of the capacitance),
* with both cells' pass gates in one lvt device half a pitch from the far end, which keeps the
* pair's Elmore delay.
R1 a m sky130_fd_pr__res_generic_l1 w=0.17 l=11
C1 m vss {0.185f*wire_c}
R2 m g sky130_fd_pr__res_generic_l1 w=0.17 l=5.5
XG vss g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
R3 g b sky130_fd_pr__res_generic_l1 w=0.17 l=5.5
C2 b vss {0.185f*wire_c}
.ends

.subckt timing_far a b vss
* one wl_segment pitch at a quarter of its capacitance and 2.06 times its resistance
R1 a b sky130_fd_pr__res_generic_l1 w=0.17 l=5.66
C1 b vss {0.185f*wire_c}
.ends

.subckt timing_m1 a b vss
* the replica's 64 bl_segment pitches at a third
R1 a b sky130_fd_pr__res_generic_m1 w=0.23 l=621.1
C1 b vss {15.57f*wire_c}
.ends
