tsuru-buffer split testbench, far-bit top
.include $ROOT/array/tsuru_far_bit.spice
.include $ROOT/cells/cal_fsm_cosim.spice
.include $ROOT/cells/detector.spice
.include $ROOT/cells/replica_wordline.spice
.include $ROOT/cells/replica_column.spice

* SUPPLIES
* the macro has its own supply so its current excludes the stimulus buffers
Vmacro vdd 0 PWL(0 0 2n {vdd})
Vbench vdrv 0 PWL(0 0 2n {vdd})

* STIMULUS THROUGH KIT BUFFERS
Vclk clk_s 0 PULSE(0 {vdd} 19.95n 0.1n 0.1n 4.9n 10.0n)
Vrst rst_n_s 0 PWL(0 0 15.0n 0 15.1n {vdd})
Vce ce_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 275.000n {vdd} 275.100n 0)
Vwe we_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 245.000n {vdd} 245.100n 0 255.000n 0 255.100n {vdd} 265.000n {vdd} 265.100n 0)
Va0 a0_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 275.000n {vdd} 275.100n 0)
Va1 a1_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 275.000n {vdd} 275.100n 0)
Va2 a2_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 275.000n {vdd} 275.100n 0)
Va3 a3_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 275.000n {vdd} 275.100n 0)
Va4 a4_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 275.000n {vdd} 275.100n 0)
Va5 a5_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 275.000n {vdd} 275.100n 0)
Va6 a6_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 275.000n {vdd} 275.100n 0)
Va7 a7_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 275.000n {vdd} 275.100n 0)
Vd0 d0_s 0 PWL(0 0 255.000n 0 255.100n {vdd} 265.000n {vdd} 265.100n 0)
Vd1 d1_s 0 PWL(0 0 255.000n 0 255.100n {vdd} 265.000n {vdd} 265.100n 0)
Vd2 d2_s 0 PWL(0 0 255.000n 0 255.100n {vdd} 265.000n {vdd} 265.100n 0)
Vd3 d3_s 0 PWL(0 0 255.000n 0 255.100n {vdd} 265.000n {vdd} 265.100n 0)
Vd4 d4_s 0 PWL(0 0 255.000n 0 255.100n {vdd} 265.000n {vdd} 265.100n 0)
Vd5 d5_s 0 PWL(0 0 255.000n 0 255.100n {vdd} 265.000n {vdd} 265.100n 0)
Vd6 d6_s 0 PWL(0 0 255.000n 0 255.100n {vdd} 265.000n {vdd} 265.100n 0)
Vd7 d7_s 0 PWL(0 0 255.000n 0 255.100n {vdd} 265.000n {vdd} 265.100n 0)
Xbclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_8
Xbrst_n rst_n_s 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
Xbce ce_s 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
Xbwe we_s 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
Xba0 a0_s 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
Xba1 a1_s 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
Xba2 a2_s 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
Xba3 a3_s 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
Xba4 a4_s 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
Xba5 a5_s 0 0 vdrv vdrv a5 sky130_fd_sc_hd__buf_2
Xba6 a6_s 0 0 vdrv vdrv a6 sky130_fd_sc_hd__buf_2
Xba7 a7_s 0 0 vdrv vdrv a7 sky130_fd_sc_hd__buf_2
Xbd0 d0_s 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
Xbd1 d1_s 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
Xbd2 d2_s 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
Xbd3 d3_s 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
Xbd4 d4_s 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
Xbd5 d5_s 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
Xbd6 d6_s 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
Xbd7 d7_s 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2

* MACRO
Xdut clk rst_n ce we a0 a1 a2 a3 a4 a5 a6 a7 d0 d1 d2 d3 d4 d5 d6 d7 dout7 ready cal_fail trim0 trim1 trim2 trim3 vdd 0 tsuru_far_bit

* OUTPUT LOADS
Xq7 clk dout7 0 0 vdrv vdrv q7 sky130_fd_sc_hd__dfxtp_1
Cq7 dout7 0 10f

* ANALYSIS
.tran 20p 292.0n
.meas tran cal_fail_v find v(cal_fail) at=239.0n
.meas tran ready_v find v(ready) at=239.0n
.meas tran trim0_v find v(trim0) at=239.0n
.meas tran trim1_v find v(trim1) at=239.0n
.meas tran trim2_v find v(trim2) at=239.0n
.meas tran trim3_v find v(trim3) at=239.0n
.meas tran t_ready when v(ready)='0.5*vdd' rise=1
.meas tran s0_7 find v(q7) at=265.0n
.meas tran s1_7 find v(q7) at=285.0n
.meas tran dp0 find v(xdut.dl7_s) when v(xdut.sae)='0.5*vdd' rise=1 from=249.0n to=260.0n
.meas tran dn0 find v(xdut.dlb7_s) when v(xdut.sae)='0.5*vdd' rise=1 from=249.0n to=260.0n
.meas tran dp1 find v(xdut.dl7_s) when v(xdut.sae)='0.5*vdd' rise=1 from=269.0n to=280.0n
.meas tran dn1 find v(xdut.dlb7_s) when v(xdut.sae)='0.5*vdd' rise=1 from=269.0n to=280.0n
.control
set num_threads=1
run
wrdata waves.txt v(xdut.start) v(xdut.rwl_en) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.wl63_d)
quit
.endc
.end
