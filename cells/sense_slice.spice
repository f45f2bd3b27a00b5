.subckt sense_slice wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 pre_n rsel_n wsel din wen sae outp outn bl blb dl dlb vdd vss
* COLUMN 31
* rows 0 to 47 are drawn with their wordline on vss, so only their bitline load remains
Xc0 bl blb vss vdd vss bitcell_lvt
Xc1 bl blb vss vdd vss bitcell_lvt
Xc2 bl blb vss vdd vss bitcell_lvt
Xc3 bl blb vss vdd vss bitcell_lvt
Xc4 bl blb vss vdd vss bitcell_lvt
Xc5 bl blb vss vdd vss bitcell_lvt
Xc6 bl blb vss vdd vss bitcell_lvt
Xc7 bl blb vss vdd vss bitcell_lvt
Xc8 bl blb vss vdd vss bitcell_lvt
Xc9 bl blb vss vdd vss bitcell_lvt
Xc10 bl blb vss vdd vss bitcell_lvt
Xc11 bl blb vss vdd vss bitcell_lvt
Xc12 bl blb vss vdd vss bitcell_lvt
Xc13 bl blb vss vdd vss bitcell_lvt
Xc14 bl blb vss vdd vss bitcell_lvt
Xc15 bl blb vss vdd vss bitcell_lvt
Xc16 bl blb vss vdd vss bitcell_lvt
Xc17 bl blb vss vdd vss bitcell_lvt
Xc18 bl blb vss vdd vss bitcell_lvt
Xc19 bl blb vss vdd vss bitcell_lvt
Xc20 bl blb vss vdd vss bitcell_lvt
Xc21 bl blb vss vdd vss bitcell_lvt
Xc22 bl blb vss vdd vss bitcell_lvt
Xc23 bl blb vss vdd vss bitcell_lvt
Xc24 bl blb vss vdd vss bitcell_lvt
Xc25 bl blb vss vdd vss bitcell_lvt
Xc26 bl blb vss vdd vss bitcell_lvt
Xc27 bl blb vss vdd vss bitcell_lvt
Xc28 bl blb vss vdd vss bitcell_lvt
Xc29 bl blb vss vdd vss bitcell_lvt
Xc30 bl blb vss vdd vss bitcell_lvt
Xc31 bl blb vss vdd vss bitcell_lvt
Xc32 bl blb vss vdd vss bitcell_lvt
Xc33 bl blb vss vdd vss bitcell_lvt
Xc34 bl blb vss vdd vss bitcell_lvt
Xc35 bl blb vss vdd vss bitcell_lvt
Xc36 bl blb vss vdd vss bitcell_lvt
Xc37 bl blb vss vdd vss bitcell_lvt
Xc38 bl blb vss vdd vss bitcell_lvt
Xc39 bl blb vss vdd vss bitcell_lvt
Xc40 bl blb vss vdd vss bitcell_lvt
Xc41 bl blb vss vdd vss bitcell_lvt
Xc42 bl blb vss vdd vss bitcell_lvt
Xc43 bl blb vss vdd vss bitcell_lvt
Xc44 bl blb vss vdd vss bitcell_lvt
Xc45 bl blb vss vdd vss bitcell_lvt
Xc46 bl blb vss vdd vss bitcell_lvt
Xc47 bl blb vss vdd vss bitcell_lvt
Xc48 bl blb wl48 vdd vss bitcell_lvt
Xc49 bl blb wl49 vdd vss bitcell_lvt
Xc50 bl blb wl50 vdd vss bitcell_lvt
Xc51 bl blb wl51 vdd vss bitcell_lvt
Xc52 bl blb wl52 vdd vss bitcell_lvt
Xc53 bl blb wl53 vdd vss bitcell_lvt
Xc54 bl blb wl54 vdd vss bitcell_lvt
Xc55 bl blb wl55 vdd vss bitcell_lvt
Xc56 bl blb wl56 vdd vss bitcell_lvt
Xc57 bl blb wl57 vdd vss bitcell_lvt
Xc58 bl blb wl58 vdd vss bitcell_lvt
Xc59 bl blb wl59 vdd vss bitcell_lvt
Xc60 bl blb wl60 vdd vss bitcell_lvt
Xc61 bl blb wl61 vdd vss bitcell_lvt
Xc62 bl blb wl62 vdd vss bitcell_lvt
Xc63 bl blb wl63 vdd vss bitcell_lvt

* PERIPHERY
Xpc bl blb pre_n vdd precharge
Xmx bl blb dl dlb rsel_n wsel vdd vss mux_leg
Xdp dl dlb pre_n vdd dl_precharge
Xwd dl dlb din wen vdd vss write_driver
Xsa dl dlb sae outp outn vdd vss sense_amp
.ends
