.subckt control clk ce we a0 a1 a2 a3 a4 a5 a6 a7 ready rep_go sae_raw sae_max
+ ra2 ra3 ra4 ra5 ra6 ra7 ckb start wl_en_arr rwl_en pre_n
+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 wen sae strobe twl tw_en vdd vss
* CLOCK
Xck clk vss vss vdd vdd ckb sky130_fd_sc_hd__clkbuf_8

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
Xpb pre_i vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_16
Xwe act pre_n vss vss vdd vdd start sky130_fd_sc_hd__and2_2
Xec twl vss vss vdd vdd echo sky130_fd_sc_hd__buf_1
Xtn trial vss vss vdd vdd ntrial sky130_fd_sc_hd__inv_1
Xwa start_d ntrial vss vss vdd vdd wl_en_arr sky130_fd_sc_hd__and2_2
Xwr start_d trial vss vss vdd vdd rwl_en sky130_fd_sc_hd__and2_2

* WORDLINE LAUNCH
* The array and replica wordlines start after a copy of the sense-enable buffers and read gate, and
* three more buffers, while the timing wordline that starts the delay line leaves at once. The delay
* line then times bitline development alone, because its fixed part and the sense-enable buffers are
* spent while the wordlines rise. The timing wordline falls with start_d, after the array wordline.
Xl1 start vss vss vdd vdd start_b sky130_fd_sc_hd__buf_4
Xl2 start_b vdd vss vss vdd vdd start_g sky130_fd_sc_hd__and2_1
Xl3 start_g vss vss vdd vdd start_8 sky130_fd_sc_hd__buf_8
Xl4 start_8 vss vss vdd vdd start_l4 sky130_fd_sc_hd__buf_2
Xl5 start_l4 vss vss vdd vdd start_l5 sky130_fd_sc_hd__buf_2
Xl6 start_l5 vss vss vdd vdd start_d sky130_fd_sc_hd__buf_1
Xwt start start_d vss vss vdd vdd tw_en sky130_fd_sc_hd__or2_2

* SENSE ENABLE SPLIT
* the detector branch repeats the read gate and its buffer, so the array branch is never earlier
Xsb sae_raw vss vss vdd vdd sae_b sky130_fd_sc_hd__buf_4
Xrm we_q trial vss vss vdd vdd rmode sky130_fd_sc_hd__nor2_1
Xrg sae_b rmode vss vss vdd vdd sae_g sky130_fd_sc_hd__and2_1
Xrb sae_g vss vss vdd vdd sae sky130_fd_sc_hd__buf_8
Xdg sae_b trial vss vss vdd vdd strobe_g sky130_fd_sc_hd__and2_1
Xdb strobe_g vss vss vdd vdd strobe sky130_fd_sc_hd__buf_8

* ACCESS END
* a write holds its wordline to the longest tap, so write time does not follow the trim code
Xwm we_q ntrial vss vss vdd vdd wmode sky130_fd_sc_hd__and2_1
Xdm sae_b sae_max wmode vss vss vdd vdd done sky130_fd_sc_hd__mux2_1
Xdn done vss vss vdd vdd done_n sky130_fd_sc_hd__inv_1

* WRITE ENABLE
Xwn wmode pre_n vss vss vdd vdd wen_i sky130_fd_sc_hd__and2_1
Xwb wen_i vss vss vdd vdd wen sky130_fd_sc_hd__buf_8

* COLUMN SELECT
Xc0 ra0 vss vss vdd vdd na0 sky130_fd_sc_hd__inv_1
Xc1 ra1 vss vss vdd vdd na1 sky130_fd_sc_hd__inv_1
Xr0 ra0 ra1 vss vss vdd vdd rs0 sky130_fd_sc_hd__or2_1
Xr1 na0 ra1 vss vss vdd vdd rs1 sky130_fd_sc_hd__or2_1
Xr2 ra0 na1 vss vss vdd vdd rs2 sky130_fd_sc_hd__or2_1
Xr3 na0 na1 vss vss vdd vdd rs3 sky130_fd_sc_hd__or2_1
Xrb0 rs0 vss vss vdd vdd rsel_n0 sky130_fd_sc_hd__buf_4
Xrb1 rs1 vss vss vdd vdd rsel_n1 sky130_fd_sc_hd__buf_4
Xrb2 rs2 vss vss vdd vdd rsel_n2 sky130_fd_sc_hd__buf_4
Xrb3 rs3 vss vss vdd vdd rsel_n3 sky130_fd_sc_hd__buf_4
Xw0 na0 na1 wen_i vss vss vdd vdd ws0 sky130_fd_sc_hd__and3_1
Xw1 ra0 na1 wen_i vss vss vdd vdd ws1 sky130_fd_sc_hd__and3_1
Xw2 na0 ra1 wen_i vss vss vdd vdd ws2 sky130_fd_sc_hd__and3_1
Xw3 ra0 ra1 wen_i vss vss vdd vdd ws3 sky130_fd_sc_hd__and3_1
Xwb0 ws0 vss vss vdd vdd wsel0 sky130_fd_sc_hd__buf_4
Xwb1 ws1 vss vss vdd vdd wsel1 sky130_fd_sc_hd__buf_4
Xwb2 ws2 vss vss vdd vdd wsel2 sky130_fd_sc_hd__buf_4
Xwb3 ws3 vss vss vdd vdd wsel3 sky130_fd_sc_hd__buf_4
.ends
