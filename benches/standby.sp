tsuru-buffer standby current, clock stopped, whole top
.include $ROOT/array/tsuru_whole.spice
.include $ROOT/cells/cal_fsm_cosim.spice
.include $ROOT/cells/detector.spice
.include $ROOT/cells/replica_wordline.spice
.include $ROOT/cells/timing_wordline.spice
.include $ROOT/cells/replica_column.spice

* SUPPLIES
Vmacro vdd 0 PWL(0 0 2n {vdd})
Vbench vdrv 0 PWL(0 0 2n {vdd})

* INPUTS
* The clock is stopped low and every input held low. rst_n low keeps the calibration logic in
* reset, where the divider is off as it is after calibration.
Vlow in_low 0 0
Xbclk in_low 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_8
Xbin in_low 0 0 vdrv vdrv held sky130_fd_sc_hd__buf_2

* MACRO
Xdut clk held held held held held held held held held held held held held held held held held held held
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 ready cal_fail trim0 trim1 trim2 trim3 vdd 0 tsuru_whole
Cq0 dout0 0 12f
Cq1 dout1 0 12f
Cq2 dout2 0 12f
Cq3 dout3 0 12f
Cq4 dout4 0 12f
Cq5 dout5 0 12f
Cq6 dout6 0 12f
Cq7 dout7 0 12f

* CELLS OUTSIDE THE TOP
* One cell of each flavour in each state, written through its bitline and then left with its
* wordline low, for the 1,984 cells that the whole top holds only as loads. Only their supply
* current counts, because the top's lumped idle pass gates already leak from both bitlines, one
* pass gate a cell more than the cells themselves.
Vwl_leak wl_leak 0 PWL(0n 0 1.0n {vdd} 3.0n {vdd} 3.1n 0)
Vsup_svt0 sup_svt0 0 PWL(0n 0 1.0n {vdd})
Vbl_svt0 bl_svt0 0 PWL(0n 0 1.0n {vdd} 2.0n {vdd} 2.1n 0 3.5n 0 3.6n {vdd})
Vblb_svt0 blb_svt0 0 PWL(0n 0 1.0n {vdd})
Xleak_svt0 bl_svt0 blb_svt0 wl_leak sup_svt0 0 bitcell_svt
Vsup_svt1 sup_svt1 0 PWL(0n 0 1.0n {vdd})
Vblb_svt1 blb_svt1 0 PWL(0n 0 1.0n {vdd} 2.0n {vdd} 2.1n 0 3.5n 0 3.6n {vdd})
Vbl_svt1 bl_svt1 0 PWL(0n 0 1.0n {vdd})
Xleak_svt1 bl_svt1 blb_svt1 wl_leak sup_svt1 0 bitcell_svt
Vsup_lvtpg0 sup_lvtpg0 0 PWL(0n 0 1.0n {vdd})
Vbl_lvtpg0 bl_lvtpg0 0 PWL(0n 0 1.0n {vdd} 2.0n {vdd} 2.1n 0 3.5n 0 3.6n {vdd})
Vblb_lvtpg0 blb_lvtpg0 0 PWL(0n 0 1.0n {vdd})
Xleak_lvtpg0 bl_lvtpg0 blb_lvtpg0 wl_leak sup_lvtpg0 0 bitcell_lvtpg
Vsup_lvtpg1 sup_lvtpg1 0 PWL(0n 0 1.0n {vdd})
Vblb_lvtpg1 blb_lvtpg1 0 PWL(0n 0 1.0n {vdd} 2.0n {vdd} 2.1n 0 3.5n 0 3.6n {vdd})
Vbl_lvtpg1 bl_lvtpg1 0 PWL(0n 0 1.0n {vdd})
Xleak_lvtpg1 bl_lvtpg1 blb_lvtpg1 wl_leak sup_lvtpg1 0 bitcell_lvtpg
Vsup_lvt0 sup_lvt0 0 PWL(0n 0 1.0n {vdd})
Vbl_lvt0 bl_lvt0 0 PWL(0n 0 1.0n {vdd} 2.0n {vdd} 2.1n 0 3.5n 0 3.6n {vdd})
Vblb_lvt0 blb_lvt0 0 PWL(0n 0 1.0n {vdd})
Xleak_lvt0 bl_lvt0 blb_lvt0 wl_leak sup_lvt0 0 bitcell_lvt
Vsup_lvt1 sup_lvt1 0 PWL(0n 0 1.0n {vdd})
Vblb_lvt1 blb_lvt1 0 PWL(0n 0 1.0n {vdd} 2.0n {vdd} 2.1n 0 3.5n 0 3.6n {vdd})
Vbl_lvt1 bl_lvt1 0 PWL(0n 0 1.0n {vdd})
Xleak_lvt1 bl_lvt1 blb_lvt1 wl_leak sup_lvt1 0 bitcell_lvt

* the map's 384 svt, 1216 lvtpg and 448 lvt cells less the 10, 39 and 15 that the top simulates
.csparam rest_svt=374
.csparam rest_lvtpg=1177
.csparam rest_lvt=433

* WORDLINE DRIVERS OUTSIDE THE TOP
* The top drives rows 0, 1, 32, 62 and 63 only. The other 59 drivers see their predecoder outputs
* low in standby, as this one does.
Vsup_driver sup_driver 0 PWL(0n 0 1.0n {vdd})
Xleak_driver held held wl_driver sup_driver 0 wordline_driver
.csparam rest_drivers=59

.control
set num_threads=1
option abstol=1e-15
tran 20p 30n
let top = -i(vmacro)
meas tran top_a avg top from=20n to=30n
let cell_svt = -(i(vsup_svt0) + i(vsup_svt1)) / 2
let cell_lvtpg = -(i(vsup_lvtpg0) + i(vsup_lvtpg1)) / 2
let cell_lvt = -(i(vsup_lvt0) + i(vsup_lvt1)) / 2
let driver = -i(vsup_driver)
meas tran svt_a avg cell_svt from=20n to=30n
meas tran lvtpg_a avg cell_lvtpg from=20n to=30n
meas tran lvt_a avg cell_lvt from=20n to=30n
meas tran driver_a avg driver from=20n to=30n
let top_ua = 1e6 * top_a
let cells_ua = 1e6 * (rest_svt * svt_a + rest_lvtpg * lvtpg_a + rest_lvt * lvt_a)
let drivers_ua = 1e6 * rest_drivers * driver_a
let total_ua = top_ua + cells_ua + drivers_ua
echo "top_ua = $&top_ua"
echo "cells_ua = $&cells_ua"
echo "drivers_ua = $&drivers_ua"
echo "total_ua = $&total_ua"
.endc
.end
