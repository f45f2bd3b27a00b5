Sense slice: write and read back the far cell, data-line split and sense amplifier decision

* SUPPLY
Vsup vdd 0 PWL(0 0 2n {vdd})
Vgnd vss 0 0

* CONTROL
* write 0 to row 63, read it, write 1, read it; one access every 4 ns from 4 ns
Vpre pre_n 0 PWL(0 0 4n 0 4.05n {vdd} 6.2n {vdd} 6.25n 0 8n 0 8.05n {vdd} 10.6n {vdd} 10.65n 0
+ 12n 0 12.05n {vdd} 14.2n {vdd} 14.25n 0 16n 0 16.05n {vdd} 18.6n {vdd} 18.65n 0)
Vwsel wsel 0 PWL(0 0 4.1n 0 4.15n {vdd} 6n {vdd} 6.05n 0 12.1n 0 12.15n {vdd} 14n {vdd} 14.05n 0)
Vwen wen 0 PWL(0 0 4.1n 0 4.15n {vdd} 6n {vdd} 6.05n 0 12.1n 0 12.15n {vdd} 14n {vdd} 14.05n 0)
Vdin din 0 PWL(0 0 11n 0 11.05n {vdd})
Vrsel rsel_n 0 PWL(0 0 2n {vdd} 8n {vdd} 8.05n 0 10.4n 0 10.45n {vdd} 16n {vdd} 16.05n 0 18.4n 0 18.45n {vdd})
* the wordline crosses half supply at 4.35, 8.25, 12.35 and 16.25 ns
Vwl wl63 0 PWL(0 0 4.3n 0 4.4n {vdd} 5.8n {vdd} 5.9n 0 8.2n 0 8.3n {vdd} 10n {vdd} 10.1n 0
+ 12.3n 0 12.4n {vdd} 13.8n {vdd} 13.9n 0 16.2n 0 16.3n {vdd} 18n {vdd} 18.1n 0)
* sense enable 0.8 ns after the wordline's half-supply point, the ss_cold budget for bitline development
Vsae sae 0 PWL(0 0 9.025n 0 9.075n {vdd} 10.5n {vdd} 10.55n 0 17.025n 0 17.075n {vdd} 18.5n {vdd} 18.55n 0)

* SLICE
Xslice vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl63
+ pre_n rsel_n wsel din wen sae outp outn bl blb dl dlb vdd vss sense_slice
Coutp outp vss 5f
Coutn outn vss 5f

* the three closed legs of bit 7, their columns idle and precharged
Xleg28 vdd vdd dl dlb vdd vss vdd vss mux_leg
Xleg29 vdd vdd dl dlb vdd vss vdd vss mux_leg
Xleg30 vdd vdd dl dlb vdd vss vdd vss mux_leg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd wl63 sae dl dlb outp outn
tran 5p 20n
wrdata slice_read.txt v(vdd) v(wl63) v(sae) v(dl) v(dlb) v(outp) v(outn)
.endc
.end
