.subckt replica_wordline rwl_en rwl vdd vss
* PREDECODER STAGE
* three gated lines rise together into the selected NAND3, as in the array's low predecoder
Xg0 t0 vdd rwl_en vdd vss predecoder_and2
Xg1 t1 vdd rwl_en vdd vss predecoder_and2
Xg2 t2 vdd rwl_en vdd vss predecoder_and2

* en inputs of the three complement lines
XLEN vss rwl_en vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=3 ad=0.7308 as=0.7308 pd=6.78 ps=6.78
XLEP vdd rwl_en vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=3 ad=0.7308 as=0.7308 pd=6.78 ps=6.78

* three more NAND3 inputs on each gated line
XLT0N vss t0 vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 nf=3 ad=1.096 as=1.096 pd=9.3 ps=9.3
XLT0P vdd t0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=3 ad=0.7308 as=0.7308 pd=6.78 ps=6.78
XLT1N vss t1 vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 nf=3 ad=1.096 as=1.096 pd=9.3 ps=9.3
XLT1P vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=3 ad=0.7308 as=0.7308 pd=6.78 ps=6.78
XLT2N vss t2 vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 nf=3 ad=1.096 as=1.096 pd=9.3 ps=9.3
XLT2P vdd t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=3 ad=0.7308 as=0.7308 pd=6.78 ps=6.78

Xo p t2 t1 t0 vdd vss predecoder_and3

* PREDECODER LINE
* 64 row pitches of met1 to eight row NAND2 inputs, one of them the driver below
Xpw p pf vss bl_segment pitches=64
XLPN vss pf vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=18.06 ps=18.06
XLPP vdd pf vdd vdd sky130_fd_pr__pfet_01v8 w=5.88 l=0.15 nf=7 ad=1.705 as=1.705 pd=15.82 ps=15.82

* ROW DRIVER
Xdrv pf vdd wl0 vdd vss wordline_driver

* WORDLINE
* 32 li1 pitches, each with the two lvt pass gates of one cell
Xs1 wl0 wl1 vss wl_segment
XG1 vss wl1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs2 wl1 wl2 vss wl_segment
XG2 vss wl2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs3 wl2 wl3 vss wl_segment
XG3 vss wl3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs4 wl3 wl4 vss wl_segment
XG4 vss wl4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs5 wl4 wl5 vss wl_segment
XG5 vss wl5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs6 wl5 wl6 vss wl_segment
XG6 vss wl6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs7 wl6 wl7 vss wl_segment
XG7 vss wl7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs8 wl7 wl8 vss wl_segment
XG8 vss wl8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs9 wl8 wl9 vss wl_segment
XG9 vss wl9 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs10 wl9 wl10 vss wl_segment
XG10 vss wl10 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs11 wl10 wl11 vss wl_segment
XG11 vss wl11 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs12 wl11 wl12 vss wl_segment
XG12 vss wl12 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs13 wl12 wl13 vss wl_segment
XG13 vss wl13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs14 wl13 wl14 vss wl_segment
XG14 vss wl14 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs15 wl14 wl15 vss wl_segment
XG15 vss wl15 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs16 wl15 wl16 vss wl_segment
XG16 vss wl16 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs17 wl16 wl17 vss wl_segment
XG17 vss wl17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs18 wl17 wl18 vss wl_segment
XG18 vss wl18 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs19 wl18 wl19 vss wl_segment
XG19 vss wl19 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs20 wl19 wl20 vss wl_segment
XG20 vss wl20 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs21 wl20 wl21 vss wl_segment
XG21 vss wl21 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs22 wl21 wl22 vss wl_segment
XG22 vss wl22 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs23 wl22 wl23 vss wl_segment
XG23 vss wl23 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs24 wl23 wl24 vss wl_segment
XG24 vss wl24 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs25 wl24 wl25 vss wl_segment
XG25 vss wl25 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs26 wl25 wl26 vss wl_segment
XG26 vss wl26 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs27 wl26 wl27 vss wl_segment
XG27 vss wl27 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs28 wl27 wl28 vss wl_segment
XG28 vss wl28 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs29 wl28 wl29 vss wl_segment
XG29 vss wl29 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs30 wl29 wl30 vss wl_segment
XG30 vss wl30 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs31 wl30 wl31 vss wl_segment
XG31 vss wl31 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
Xs32 wl31 wl32 vss wl_segment
XG32 vss wl32 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84

* one more pitch to the replica cell
Xs33 wl32 rwl vss wl_segment
.ends
