.subckt control clk ce we a0 a1 a2 a3 a4 a5 a6 a7 ready rep_go sae_raw write_end
+ ra2 ra3 ra4 ra5 ra6 ra7 ckb start wl_en_arr rwl_en pre_n
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 wen sae strobe twl tw_en write_start vdd vss
* CLOCK
Xck clk ckb vdd vss driver wn1=0.84 wp1=2.0 wn2=3.36 wp2=8.0    $ clkbuf_8 sizes

* INPUT REGISTERS
* no reset on address or write enable, so a reset in mid-access never moves the word being accessed;
* the data registers sit with the write drivers and have none either
Xra0 ckb a0 vss vss vdd vdd ra0 sky130_fd_sc_hd__dfxtp_1
Xra1 ckb a1 vss vss vdd vdd ra1 sky130_fd_sc_hd__dfxtp_1
Xra2 ckb a2 vss vss vdd vdd ra2 sky130_fd_sc_hd__dfxtp_1
Xra3 ckb a3 vss vss vdd vdd ra3 sky130_fd_sc_hd__dfxtp_1
Xra4 ckb a4 vss vss vdd vdd ra4 sky130_fd_sc_hd__dfxtp_1
Xra5 ckb a5 vss vss vdd vdd ra5 sky130_fd_sc_hd__dfxtp_1
Xra6 ckb a6 vss vss vdd vdd ra6 sky130_fd_sc_hd__dfxtp_1
Xra7 ckb a7 vss vss vdd vdd ra7 sky130_fd_sc_hd__dfxtp_1
Xrwe ckb we vss vss vdd vdd we_q sky130_fd_sc_hd__dfxtp_1
Xrtr ckb rep_go vss vss vdd vdd trial sky130_fd_sc_hd__dfxtp_1

* ACCESS FLAG
* accesses wait for ready; a calibration trial enters through rep_go
Xgo1 ce ready vss vss vdd vdd user sky130_fd_sc_hd__and2_1
Xgo2 user rep_go vss vss vdd vdd go sky130_fd_sc_hd__or2_1
Xact ckb go done_n vss vss vdd vdd act sky130_fd_sc_hd__dfrtp_1

* PRECHARGE AND WORDLINE ENABLE
* pre_n is held high until the timing wordline, a copy of the array's row path, has fallen at its far end
Xpo act echo vss vss vdd vdd pre_i sky130_fd_sc_hd__or2_1
Xpb pre_i pre_n vdd vss driver wn1=2.6 wp1=4.0 wn2=7.8 wp2=12.0    $ three quarters of buf_16, as its load
Xwe act pre_n vss vss vdd vdd start sky130_fd_sc_hd__and2_2
Xec twl vss vss vdd vdd echo sky130_fd_sc_hd__buf_1
Xtn trial vss vss vdd vdd ntrial sky130_fd_sc_hd__inv_1
Xwa start_d ntrial live vss vss vdd vdd wl_en_arr sky130_fd_sc_hd__and3_2
Xwr start_d trial live vss vss vdd vdd rwl_en sky130_fd_sc_hd__and3_2

* WORDLINE KILL
* In reads and trials the delay line's output closes the wordlines, so the bitlines stop where
* the split is sensed. A write closes them at the delay line's write tap, so write time does not
* follow the code and the half-selected columns stop early too.
Xkl sae_raw write_end wmode vss vss vdd vdd live sky130_fd_sc_hd__mux2i_1

* WORDLINE LAUNCH
* The timing wordline leaves at once and starts the delay line, while the array and replica
* wordlines wait for the chain below. The delay line then times bitline development alone, from
* the far cell's wordline arriving to the kill. The chain's length sets where in the delay line's
* range the calibrated codes fall. The chain's last gate is an and2 with start, so start_d falls
* one gate after start and the timing wordline with it: the wordlines are already closed by the
* kill then. Waiting for the fall to run the whole chain kept the delay line and sense enable high
* past the next edge at ss_cold from code 12 up, and that edge then started no access.
Xl1 start start_b vdd vss driver
Xl2 start_b vdd vss vss vdd vdd start_g sky130_fd_sc_hd__and2_1
Xl3 start_g start_8 vdd vss driver wn1=1.95 wp1=3.0 wn2=5.2 wp2=8.0
Xl4 start_8 vss vss vdd vdd start_l4 sky130_fd_sc_hd__buf_2
Xl5 start_l4 vss vss vdd vdd start_l5 sky130_fd_sc_hd__buf_2
Xl6 start_l5 vss vss vdd vdd start_l6 sky130_fd_sc_hd__dlygate4sd1_1
Xl7 start_l6 vss vss vdd vdd start_l7 sky130_fd_sc_hd__dlygate4sd1_1
Xl8 start_l7 vss vss vdd vdd start_l8 sky130_fd_sc_hd__buf_2
Xl9 start_l8 vss vss vdd vdd start_l9 sky130_fd_sc_hd__buf_2
Xl10 start_l9 start vss vss vdd vdd start_d sky130_fd_sc_hd__and2_1    $ clears start_d as start falls; the smallest and2, as the buf_1 it replaced
Xwt start start_d vss vss vdd vdd tw_en sky130_fd_sc_hd__or2_2

* WRITE START
* The write tap starts at the later of the timing wordline's arrival and one gate after the
* chain's end. Started by the timing wordline alone it lost the chain's delay, and with slow gates
* and light wires the far cell's write wordline peaked at 0.9 V (far_write bench at ss, 1.62 V,
* -40 C, low res and cap). The extra gate adds most where the row path's gates eat most of the
* pulse: 80 ps above half supply at the far cell there, 15 ps at tt. The buffer repeats the
* chain's last gate from its input, so start_d, which times reads, carries no more load.
Xwd start_l9 vss vss vdd vdd start_w sky130_fd_sc_hd__buf_1    $ the smallest buffer, about the chain's and2_1
Xws start_w wmode vss vss vdd vdd write_start sky130_fd_sc_hd__and2_1    $ the smallest and2, the one gate of delay

* SENSE ENABLE SPLIT
* Sense enable waits four delay gates after the wordline kill, so it comes as the far end of the
* wordline falls and the kill, not sense enable, ends bitline development. With three gates the
* detector strobe came 50 to 150 ps before the replica wordline fell, by a different amount at
* each corner, and cut the trial window unevenly. The detector branch repeats the read gate and its
* buffer, so the array branch is never earlier.
Xsd1 sae_raw vss vss vdd vdd sae_d1 sky130_fd_sc_hd__dlygate4sd1_1
Xsd2 sae_d1 vss vss vdd vdd sae_d2 sky130_fd_sc_hd__dlygate4sd1_1
Xsd3 sae_d2 vss vss vdd vdd sae_d4 sky130_fd_sc_hd__clkdlybuf4s25_1
Xsd4 sae_d4 vss vss vdd vdd sae_d3 sky130_fd_sc_hd__dlygate4sd1_1
Xsb sae_d3 sae_b vdd vss driver
Xrm we_q trial vss vss vdd vdd rmode sky130_fd_sc_hd__nor2_1
Xrg sae_b rmode vss vss vdd vdd sae_g sky130_fd_sc_hd__and2_1
Xrb sae_g sae vdd vss driver wn1=1.95 wp1=3.0 wn2=5.2 wp2=8.0
Xdg sae_b trial vss vss vdd vdd strobe_g sky130_fd_sc_hd__and2_1
Xdb strobe_g strobe vdd vss driver wn1=1.95 wp1=3.0 wn2=5.2 wp2=8.0

* ACCESS END
* a write ends at the write tap, so write time does not follow the trim code
Xwm we_q ntrial vss vss vdd vdd wmode sky130_fd_sc_hd__and2_1
Xdm sae_b write_end wmode vss vss vdd vdd done sky130_fd_sc_hd__mux2_1
Xdn done vss vss vdd vdd done_n sky130_fd_sc_hd__inv_1

* WRITE ENABLE
* act ends the drive when the access ends, before precharge, so the drivers never fight it
Xwn wmode act pre_n vss vss vdd vdd wen_i sky130_fd_sc_hd__and3_1
Xwb wen_i wen vdd vss driver wn1=1.95 wp1=3.0 wn2=5.2 wp2=8.0

* COLUMN SELECT
Xc0 ra0 vss vss vdd vdd na0 sky130_fd_sc_hd__inv_1
Xc1 ra1 vss vss vdd vdd na1 sky130_fd_sc_hd__inv_1
Xr0 ra0 ra1 vss vss vdd vdd rs0 sky130_fd_sc_hd__or2_1
Xr1 na0 ra1 vss vss vdd vdd rs1 sky130_fd_sc_hd__or2_1
Xr2 ra0 na1 vss vss vdd vdd rs2 sky130_fd_sc_hd__or2_1
Xr3 na0 na1 vss vss vdd vdd rs3 sky130_fd_sc_hd__or2_1
Xrb0 rs0 rsel_n0 vdd vss driver
Xrb1 rs1 rsel_n1 vdd vss driver
Xrb2 rs2 rsel_n2 vdd vss driver
Xrb3 rs3 rsel_n3 vdd vss driver
Xw0 na0 na1 wen_i vss vss vdd vdd ws0 sky130_fd_sc_hd__and3_1
Xw1 ra0 na1 wen_i vss vss vdd vdd ws1 sky130_fd_sc_hd__and3_1
Xw2 na0 ra1 wen_i vss vss vdd vdd ws2 sky130_fd_sc_hd__and3_1
Xw3 ra0 ra1 wen_i vss vss vdd vdd ws3 sky130_fd_sc_hd__and3_1
Xwb0 ws0 wsel0 vdd vss driver
Xwb1 ws1 wsel1 vdd vss driver
Xwb2 ws2 wsel2 vdd vss driver
Xwb3 ws3 wsel3 vdd vss driver
.ends

.subckt driver a y vdd vss wn1=0.65 wp1=1.0 wn2=2.6 wp2=4.0
* A kit buffer's two stages with each stage's fingers merged into one device a polarity, which
* keeps its drive and input load at a fraction of the simulation time. The defaults are buf_4's.
XN1 x a vss vss sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={0.29*wn1} as={0.29*wn1} pd={2*wn1+0.58} ps={2*wn1+0.58}
XP1 x a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp1} l=0.15 ad={0.29*wp1} as={0.29*wp1} pd={2*wp1+0.58} ps={2*wp1+0.58}
XN2 y x vss vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*wn2+0.58} ps={2*wn2+0.58}
XP2 y x vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp2} l=0.15 ad={0.29*wp2} as={0.29*wp2} pd={2*wp2+0.58} ps={2*wp2+0.58}
.ends
