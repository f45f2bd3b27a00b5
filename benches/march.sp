tsuru-buffer march testbench, whole top
.include $ROOT/array/tsuru_whole.spice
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
Vce ce_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 1035.000n {vdd} 1035.100n 0)
Vwe we_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 315.000n {vdd} 315.100n 0 325.000n 0 325.100n {vdd} 335.000n {vdd} 335.100n 0 345.000n 0 345.100n {vdd} 355.000n {vdd} 355.100n 0 365.000n 0 365.100n {vdd} 375.000n {vdd} 375.100n 0 385.000n 0 385.100n {vdd} 395.000n {vdd} 395.100n 0 405.000n 0 405.100n {vdd} 415.000n {vdd} 415.100n 0 425.000n 0 425.100n {vdd} 435.000n {vdd} 435.100n 0 445.000n 0 445.100n {vdd} 455.000n {vdd} 455.100n 0 465.000n 0 465.100n {vdd} 475.000n {vdd} 475.100n 0 485.000n 0 485.100n {vdd} 495.000n {vdd} 495.100n 0 505.000n 0 505.100n {vdd} 515.000n {vdd} 515.100n 0 525.000n 0 525.100n {vdd} 535.000n {vdd} 535.100n 0 545.000n 0 545.100n {vdd} 555.000n {vdd} 555.100n 0 565.000n 0 565.100n {vdd} 575.000n {vdd} 575.100n 0 585.000n 0 585.100n {vdd} 595.000n {vdd} 595.100n 0 605.000n 0 605.100n {vdd} 615.000n {vdd} 615.100n 0 625.000n 0 625.100n {vdd} 635.000n {vdd} 635.100n 0 645.000n 0 645.100n {vdd} 655.000n {vdd} 655.100n 0 665.000n 0 665.100n {vdd} 675.000n {vdd} 675.100n 0 685.000n 0 685.100n {vdd} 695.000n {vdd} 695.100n 0 705.000n 0 705.100n {vdd} 715.000n {vdd} 715.100n 0 725.000n 0 725.100n {vdd} 735.000n {vdd} 735.100n 0 745.000n 0 745.100n {vdd} 755.000n {vdd} 755.100n 0 765.000n 0 765.100n {vdd} 775.000n {vdd} 775.100n 0 785.000n 0 785.100n {vdd} 795.000n {vdd} 795.100n 0 805.000n 0 805.100n {vdd} 815.000n {vdd} 815.100n 0 825.000n 0 825.100n {vdd} 835.000n {vdd} 835.100n 0 845.000n 0 845.100n {vdd} 855.000n {vdd} 855.100n 0 865.000n 0 865.100n {vdd} 875.000n {vdd} 875.100n 0 885.000n 0 885.100n {vdd} 895.000n {vdd} 895.100n 0 905.000n 0 905.100n {vdd} 915.000n {vdd} 915.100n 0 925.000n 0 925.100n {vdd} 935.000n {vdd} 935.100n 0 945.000n 0 945.100n {vdd} 955.000n {vdd} 955.100n 0)
Va0 a0_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 275.000n {vdd} 275.100n 0 285.000n 0 285.100n {vdd} 295.000n {vdd} 295.100n 0 305.000n 0 305.100n {vdd} 395.000n {vdd} 395.100n 0 415.000n 0 415.100n {vdd} 435.000n {vdd} 435.100n 0 455.000n 0 455.100n {vdd} 555.000n {vdd} 555.100n 0 575.000n 0 575.100n {vdd} 595.000n {vdd} 595.100n 0 615.000n 0 615.100n {vdd} 655.000n {vdd} 655.100n 0 675.000n 0 675.100n {vdd} 695.000n {vdd} 695.100n 0 715.000n 0 715.100n {vdd} 815.000n {vdd} 815.100n 0 835.000n 0 835.100n {vdd} 855.000n {vdd} 855.100n 0 875.000n 0 875.100n {vdd} 995.000n {vdd} 995.100n 0 1005.000n 0 1005.100n {vdd} 1015.000n {vdd} 1015.100n 0 1025.000n 0 1025.100n {vdd} 1035.000n {vdd} 1035.100n 0)
Va1 a1_s 0 PWL(0 0 235.000n 0 235.100n {vdd} 275.000n {vdd} 275.100n 0 295.000n 0 295.100n {vdd} 395.000n {vdd} 395.100n 0 435.000n 0 435.100n {vdd} 555.000n {vdd} 555.100n 0 595.000n 0 595.100n {vdd} 675.000n {vdd} 675.100n 0 715.000n 0 715.100n {vdd} 835.000n {vdd} 835.100n 0 875.000n 0 875.100n {vdd} 995.000n {vdd} 995.100n 0 1015.000n 0 1015.100n {vdd} 1035.000n {vdd} 1035.100n 0)
Va2 a2_s 0 PWL(0 0 245.000n 0 245.100n {vdd} 255.000n {vdd} 255.100n 0 275.000n 0 275.100n {vdd} 315.000n {vdd} 315.100n 0 335.000n 0 335.100n {vdd} 355.000n {vdd} 355.100n 0 395.000n 0 395.100n {vdd} 475.000n {vdd} 475.100n 0 495.000n 0 495.100n {vdd} 515.000n {vdd} 515.100n 0 555.000n 0 555.100n {vdd} 715.000n {vdd} 715.100n 0 755.000n 0 755.100n {vdd} 775.000n {vdd} 775.100n 0 795.000n 0 795.100n {vdd} 875.000n {vdd} 875.100n 0 915.000n 0 915.100n {vdd} 935.000n {vdd} 935.100n 0 965.000n 0 965.100n {vdd} 975.000n {vdd} 975.100n 0 995.000n 0 995.100n {vdd} 1035.000n {vdd} 1035.100n 0)
Va3 a3_s 0 PWL(0 0 265.000n 0 265.100n {vdd} 315.000n {vdd} 315.100n 0 375.000n 0 375.100n {vdd} 475.000n {vdd} 475.100n 0 535.000n 0 535.100n {vdd} 735.000n {vdd} 735.100n 0 795.000n 0 795.100n {vdd} 895.000n {vdd} 895.100n 0 985.000n 0 985.100n {vdd} 1035.000n {vdd} 1035.100n 0)
Va4 a4_s 0 PWL(0 0 265.000n 0 265.100n {vdd} 315.000n {vdd} 315.100n 0 375.000n 0 375.100n {vdd} 475.000n {vdd} 475.100n 0 535.000n 0 535.100n {vdd} 735.000n {vdd} 735.100n 0 795.000n 0 795.100n {vdd} 895.000n {vdd} 895.100n 0 985.000n 0 985.100n {vdd} 1035.000n {vdd} 1035.100n 0)
Va5 a5_s 0 PWL(0 0 265.000n 0 265.100n {vdd} 315.000n {vdd} 315.100n 0 375.000n 0 375.100n {vdd} 475.000n {vdd} 475.100n 0 535.000n 0 535.100n {vdd} 735.000n {vdd} 735.100n 0 795.000n 0 795.100n {vdd} 895.000n {vdd} 895.100n 0 985.000n 0 985.100n {vdd} 1035.000n {vdd} 1035.100n 0)
Va6 a6_s 0 PWL(0 0 265.000n 0 265.100n {vdd} 315.000n {vdd} 315.100n 0 375.000n 0 375.100n {vdd} 475.000n {vdd} 475.100n 0 535.000n 0 535.100n {vdd} 735.000n {vdd} 735.100n 0 795.000n 0 795.100n {vdd} 895.000n {vdd} 895.100n 0 985.000n 0 985.100n {vdd} 1035.000n {vdd} 1035.100n 0)
Va7 a7_s 0 PWL(0 0 255.000n 0 255.100n {vdd} 315.000n {vdd} 315.100n 0 355.000n 0 355.100n {vdd} 475.000n {vdd} 475.100n 0 515.000n 0 515.100n {vdd} 755.000n {vdd} 755.100n 0 795.000n 0 795.100n {vdd} 915.000n {vdd} 915.100n 0 975.000n 0 975.100n {vdd} 1035.000n {vdd} 1035.100n 0)
Vd0 d0_s 0 PWL(0 0 325.000n 0 325.100n {vdd} 335.000n {vdd} 335.100n 0 345.000n 0 345.100n {vdd} 355.000n {vdd} 355.100n 0 365.000n 0 365.100n {vdd} 375.000n {vdd} 375.100n 0 385.000n 0 385.100n {vdd} 395.000n {vdd} 395.100n 0 405.000n 0 405.100n {vdd} 415.000n {vdd} 415.100n 0 425.000n 0 425.100n {vdd} 435.000n {vdd} 435.100n 0 445.000n 0 445.100n {vdd} 455.000n {vdd} 455.100n 0 465.000n 0 465.100n {vdd} 475.000n {vdd} 475.100n 0 645.000n 0 645.100n {vdd} 655.000n {vdd} 655.100n 0 665.000n 0 665.100n {vdd} 675.000n {vdd} 675.100n 0 685.000n 0 685.100n {vdd} 695.000n {vdd} 695.100n 0 705.000n 0 705.100n {vdd} 715.000n {vdd} 715.100n 0 725.000n 0 725.100n {vdd} 735.000n {vdd} 735.100n 0 745.000n 0 745.100n {vdd} 755.000n {vdd} 755.100n 0 765.000n 0 765.100n {vdd} 775.000n {vdd} 775.100n 0 785.000n 0 785.100n {vdd} 795.000n {vdd} 795.100n 0)
Vd1 d1_s 0 PWL(0 0 325.000n 0 325.100n {vdd} 335.000n {vdd} 335.100n 0 345.000n 0 345.100n {vdd} 355.000n {vdd} 355.100n 0 365.000n 0 365.100n {vdd} 375.000n {vdd} 375.100n 0 385.000n 0 385.100n {vdd} 395.000n {vdd} 395.100n 0 405.000n 0 405.100n {vdd} 415.000n {vdd} 415.100n 0 425.000n 0 425.100n {vdd} 435.000n {vdd} 435.100n 0 445.000n 0 445.100n {vdd} 455.000n {vdd} 455.100n 0 465.000n 0 465.100n {vdd} 475.000n {vdd} 475.100n 0 645.000n 0 645.100n {vdd} 655.000n {vdd} 655.100n 0 665.000n 0 665.100n {vdd} 675.000n {vdd} 675.100n 0 685.000n 0 685.100n {vdd} 695.000n {vdd} 695.100n 0 705.000n 0 705.100n {vdd} 715.000n {vdd} 715.100n 0 725.000n 0 725.100n {vdd} 735.000n {vdd} 735.100n 0 745.000n 0 745.100n {vdd} 755.000n {vdd} 755.100n 0 765.000n 0 765.100n {vdd} 775.000n {vdd} 775.100n 0 785.000n 0 785.100n {vdd} 795.000n {vdd} 795.100n 0)
Vd2 d2_s 0 PWL(0 0 325.000n 0 325.100n {vdd} 335.000n {vdd} 335.100n 0 345.000n 0 345.100n {vdd} 355.000n {vdd} 355.100n 0 365.000n 0 365.100n {vdd} 375.000n {vdd} 375.100n 0 385.000n 0 385.100n {vdd} 395.000n {vdd} 395.100n 0 405.000n 0 405.100n {vdd} 415.000n {vdd} 415.100n 0 425.000n 0 425.100n {vdd} 435.000n {vdd} 435.100n 0 445.000n 0 445.100n {vdd} 455.000n {vdd} 455.100n 0 465.000n 0 465.100n {vdd} 475.000n {vdd} 475.100n 0 645.000n 0 645.100n {vdd} 655.000n {vdd} 655.100n 0 665.000n 0 665.100n {vdd} 675.000n {vdd} 675.100n 0 685.000n 0 685.100n {vdd} 695.000n {vdd} 695.100n 0 705.000n 0 705.100n {vdd} 715.000n {vdd} 715.100n 0 725.000n 0 725.100n {vdd} 735.000n {vdd} 735.100n 0 745.000n 0 745.100n {vdd} 755.000n {vdd} 755.100n 0 765.000n 0 765.100n {vdd} 775.000n {vdd} 775.100n 0 785.000n 0 785.100n {vdd} 795.000n {vdd} 795.100n 0)
Vd3 d3_s 0 PWL(0 0 325.000n 0 325.100n {vdd} 335.000n {vdd} 335.100n 0 345.000n 0 345.100n {vdd} 355.000n {vdd} 355.100n 0 365.000n 0 365.100n {vdd} 375.000n {vdd} 375.100n 0 385.000n 0 385.100n {vdd} 395.000n {vdd} 395.100n 0 405.000n 0 405.100n {vdd} 415.000n {vdd} 415.100n 0 425.000n 0 425.100n {vdd} 435.000n {vdd} 435.100n 0 445.000n 0 445.100n {vdd} 455.000n {vdd} 455.100n 0 465.000n 0 465.100n {vdd} 475.000n {vdd} 475.100n 0 645.000n 0 645.100n {vdd} 655.000n {vdd} 655.100n 0 665.000n 0 665.100n {vdd} 675.000n {vdd} 675.100n 0 685.000n 0 685.100n {vdd} 695.000n {vdd} 695.100n 0 705.000n 0 705.100n {vdd} 715.000n {vdd} 715.100n 0 725.000n 0 725.100n {vdd} 735.000n {vdd} 735.100n 0 745.000n 0 745.100n {vdd} 755.000n {vdd} 755.100n 0 765.000n 0 765.100n {vdd} 775.000n {vdd} 775.100n 0 785.000n 0 785.100n {vdd} 795.000n {vdd} 795.100n 0)
Vd4 d4_s 0 PWL(0 0 325.000n 0 325.100n {vdd} 335.000n {vdd} 335.100n 0 345.000n 0 345.100n {vdd} 355.000n {vdd} 355.100n 0 365.000n 0 365.100n {vdd} 375.000n {vdd} 375.100n 0 385.000n 0 385.100n {vdd} 395.000n {vdd} 395.100n 0 405.000n 0 405.100n {vdd} 415.000n {vdd} 415.100n 0 425.000n 0 425.100n {vdd} 435.000n {vdd} 435.100n 0 445.000n 0 445.100n {vdd} 455.000n {vdd} 455.100n 0 465.000n 0 465.100n {vdd} 475.000n {vdd} 475.100n 0 645.000n 0 645.100n {vdd} 655.000n {vdd} 655.100n 0 665.000n 0 665.100n {vdd} 675.000n {vdd} 675.100n 0 685.000n 0 685.100n {vdd} 695.000n {vdd} 695.100n 0 705.000n 0 705.100n {vdd} 715.000n {vdd} 715.100n 0 725.000n 0 725.100n {vdd} 735.000n {vdd} 735.100n 0 745.000n 0 745.100n {vdd} 755.000n {vdd} 755.100n 0 765.000n 0 765.100n {vdd} 775.000n {vdd} 775.100n 0 785.000n 0 785.100n {vdd} 795.000n {vdd} 795.100n 0)
Vd5 d5_s 0 PWL(0 0 325.000n 0 325.100n {vdd} 335.000n {vdd} 335.100n 0 345.000n 0 345.100n {vdd} 355.000n {vdd} 355.100n 0 365.000n 0 365.100n {vdd} 375.000n {vdd} 375.100n 0 385.000n 0 385.100n {vdd} 395.000n {vdd} 395.100n 0 405.000n 0 405.100n {vdd} 415.000n {vdd} 415.100n 0 425.000n 0 425.100n {vdd} 435.000n {vdd} 435.100n 0 445.000n 0 445.100n {vdd} 455.000n {vdd} 455.100n 0 465.000n 0 465.100n {vdd} 475.000n {vdd} 475.100n 0 645.000n 0 645.100n {vdd} 655.000n {vdd} 655.100n 0 665.000n 0 665.100n {vdd} 675.000n {vdd} 675.100n 0 685.000n 0 685.100n {vdd} 695.000n {vdd} 695.100n 0 705.000n 0 705.100n {vdd} 715.000n {vdd} 715.100n 0 725.000n 0 725.100n {vdd} 735.000n {vdd} 735.100n 0 745.000n 0 745.100n {vdd} 755.000n {vdd} 755.100n 0 765.000n 0 765.100n {vdd} 775.000n {vdd} 775.100n 0 785.000n 0 785.100n {vdd} 795.000n {vdd} 795.100n 0)
Vd6 d6_s 0 PWL(0 0 325.000n 0 325.100n {vdd} 335.000n {vdd} 335.100n 0 345.000n 0 345.100n {vdd} 355.000n {vdd} 355.100n 0 365.000n 0 365.100n {vdd} 375.000n {vdd} 375.100n 0 385.000n 0 385.100n {vdd} 395.000n {vdd} 395.100n 0 405.000n 0 405.100n {vdd} 415.000n {vdd} 415.100n 0 425.000n 0 425.100n {vdd} 435.000n {vdd} 435.100n 0 445.000n 0 445.100n {vdd} 455.000n {vdd} 455.100n 0 465.000n 0 465.100n {vdd} 475.000n {vdd} 475.100n 0 645.000n 0 645.100n {vdd} 655.000n {vdd} 655.100n 0 665.000n 0 665.100n {vdd} 675.000n {vdd} 675.100n 0 685.000n 0 685.100n {vdd} 695.000n {vdd} 695.100n 0 705.000n 0 705.100n {vdd} 715.000n {vdd} 715.100n 0 725.000n 0 725.100n {vdd} 735.000n {vdd} 735.100n 0 745.000n 0 745.100n {vdd} 755.000n {vdd} 755.100n 0 765.000n 0 765.100n {vdd} 775.000n {vdd} 775.100n 0 785.000n 0 785.100n {vdd} 795.000n {vdd} 795.100n 0)
Vd7 d7_s 0 PWL(0 0 325.000n 0 325.100n {vdd} 335.000n {vdd} 335.100n 0 345.000n 0 345.100n {vdd} 355.000n {vdd} 355.100n 0 365.000n 0 365.100n {vdd} 375.000n {vdd} 375.100n 0 385.000n 0 385.100n {vdd} 395.000n {vdd} 395.100n 0 405.000n 0 405.100n {vdd} 415.000n {vdd} 415.100n 0 425.000n 0 425.100n {vdd} 435.000n {vdd} 435.100n 0 445.000n 0 445.100n {vdd} 455.000n {vdd} 455.100n 0 465.000n 0 465.100n {vdd} 475.000n {vdd} 475.100n 0 645.000n 0 645.100n {vdd} 655.000n {vdd} 655.100n 0 665.000n 0 665.100n {vdd} 675.000n {vdd} 675.100n 0 685.000n 0 685.100n {vdd} 695.000n {vdd} 695.100n 0 705.000n 0 705.100n {vdd} 715.000n {vdd} 715.100n 0 725.000n 0 725.100n {vdd} 735.000n {vdd} 735.100n 0 745.000n 0 745.100n {vdd} 755.000n {vdd} 755.100n 0 765.000n 0 765.100n {vdd} 775.000n {vdd} 775.100n 0 785.000n 0 785.100n {vdd} 795.000n {vdd} 795.100n 0)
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
Xdut clk rst_n ce we a0 a1 a2 a3 a4 a5 a6 a7 d0 d1 d2 d3 d4 d5 d6 d7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 ready cal_fail trim0 trim1 trim2 trim3 vdd 0 tsuru_whole

* OUTPUT LOADS
Xq0 clk dout0 0 0 vdrv vdrv q0 sky130_fd_sc_hd__dfxtp_1
Cq0 dout0 0 10f
Xq1 clk dout1 0 0 vdrv vdrv q1 sky130_fd_sc_hd__dfxtp_1
Cq1 dout1 0 10f
Xq2 clk dout2 0 0 vdrv vdrv q2 sky130_fd_sc_hd__dfxtp_1
Cq2 dout2 0 10f
Xq3 clk dout3 0 0 vdrv vdrv q3 sky130_fd_sc_hd__dfxtp_1
Cq3 dout3 0 10f
Xq4 clk dout4 0 0 vdrv vdrv q4 sky130_fd_sc_hd__dfxtp_1
Cq4 dout4 0 10f
Xq5 clk dout5 0 0 vdrv vdrv q5 sky130_fd_sc_hd__dfxtp_1
Cq5 dout5 0 10f
Xq6 clk dout6 0 0 vdrv vdrv q6 sky130_fd_sc_hd__dfxtp_1
Cq6 dout6 0 10f
Xq7 clk dout7 0 0 vdrv vdrv q7 sky130_fd_sc_hd__dfxtp_1
Cq7 dout7 0 10f

* ANALYSIS
.tran 20p 1052.0n
.meas tran cal_fail_v find v(cal_fail) at=239.0n
.meas tran ready_v find v(ready) at=239.0n
.meas tran trim0_v find v(trim0) at=239.0n
.meas tran trim1_v find v(trim1) at=239.0n
.meas tran trim2_v find v(trim2) at=239.0n
.meas tran trim3_v find v(trim3) at=239.0n
.meas tran t_ready when v(ready)='0.5*vdd' rise=1
.meas tran s0_0 find v(q0) at=335.0n
.meas tran s0_1 find v(q1) at=335.0n
.meas tran s0_2 find v(q2) at=335.0n
.meas tran s0_3 find v(q3) at=335.0n
.meas tran s0_4 find v(q4) at=335.0n
.meas tran s0_5 find v(q5) at=335.0n
.meas tran s0_6 find v(q6) at=335.0n
.meas tran s0_7 find v(q7) at=335.0n
.meas tran s1_0 find v(q0) at=355.0n
.meas tran s1_1 find v(q1) at=355.0n
.meas tran s1_2 find v(q2) at=355.0n
.meas tran s1_3 find v(q3) at=355.0n
.meas tran s1_4 find v(q4) at=355.0n
.meas tran s1_5 find v(q5) at=355.0n
.meas tran s1_6 find v(q6) at=355.0n
.meas tran s1_7 find v(q7) at=355.0n
.meas tran s2_0 find v(q0) at=375.0n
.meas tran s2_1 find v(q1) at=375.0n
.meas tran s2_2 find v(q2) at=375.0n
.meas tran s2_3 find v(q3) at=375.0n
.meas tran s2_4 find v(q4) at=375.0n
.meas tran s2_5 find v(q5) at=375.0n
.meas tran s2_6 find v(q6) at=375.0n
.meas tran s2_7 find v(q7) at=375.0n
.meas tran s3_0 find v(q0) at=395.0n
.meas tran s3_1 find v(q1) at=395.0n
.meas tran s3_2 find v(q2) at=395.0n
.meas tran s3_3 find v(q3) at=395.0n
.meas tran s3_4 find v(q4) at=395.0n
.meas tran s3_5 find v(q5) at=395.0n
.meas tran s3_6 find v(q6) at=395.0n
.meas tran s3_7 find v(q7) at=395.0n
.meas tran s4_0 find v(q0) at=415.0n
.meas tran s4_1 find v(q1) at=415.0n
.meas tran s4_2 find v(q2) at=415.0n
.meas tran s4_3 find v(q3) at=415.0n
.meas tran s4_4 find v(q4) at=415.0n
.meas tran s4_5 find v(q5) at=415.0n
.meas tran s4_6 find v(q6) at=415.0n
.meas tran s4_7 find v(q7) at=415.0n
.meas tran s5_0 find v(q0) at=435.0n
.meas tran s5_1 find v(q1) at=435.0n
.meas tran s5_2 find v(q2) at=435.0n
.meas tran s5_3 find v(q3) at=435.0n
.meas tran s5_4 find v(q4) at=435.0n
.meas tran s5_5 find v(q5) at=435.0n
.meas tran s5_6 find v(q6) at=435.0n
.meas tran s5_7 find v(q7) at=435.0n
.meas tran s6_0 find v(q0) at=455.0n
.meas tran s6_1 find v(q1) at=455.0n
.meas tran s6_2 find v(q2) at=455.0n
.meas tran s6_3 find v(q3) at=455.0n
.meas tran s6_4 find v(q4) at=455.0n
.meas tran s6_5 find v(q5) at=455.0n
.meas tran s6_6 find v(q6) at=455.0n
.meas tran s6_7 find v(q7) at=455.0n
.meas tran s7_0 find v(q0) at=475.0n
.meas tran s7_1 find v(q1) at=475.0n
.meas tran s7_2 find v(q2) at=475.0n
.meas tran s7_3 find v(q3) at=475.0n
.meas tran s7_4 find v(q4) at=475.0n
.meas tran s7_5 find v(q5) at=475.0n
.meas tran s7_6 find v(q6) at=475.0n
.meas tran s7_7 find v(q7) at=475.0n
.meas tran s8_0 find v(q0) at=495.0n
.meas tran s8_1 find v(q1) at=495.0n
.meas tran s8_2 find v(q2) at=495.0n
.meas tran s8_3 find v(q3) at=495.0n
.meas tran s8_4 find v(q4) at=495.0n
.meas tran s8_5 find v(q5) at=495.0n
.meas tran s8_6 find v(q6) at=495.0n
.meas tran s8_7 find v(q7) at=495.0n
.meas tran s9_0 find v(q0) at=515.0n
.meas tran s9_1 find v(q1) at=515.0n
.meas tran s9_2 find v(q2) at=515.0n
.meas tran s9_3 find v(q3) at=515.0n
.meas tran s9_4 find v(q4) at=515.0n
.meas tran s9_5 find v(q5) at=515.0n
.meas tran s9_6 find v(q6) at=515.0n
.meas tran s9_7 find v(q7) at=515.0n
.meas tran s10_0 find v(q0) at=535.0n
.meas tran s10_1 find v(q1) at=535.0n
.meas tran s10_2 find v(q2) at=535.0n
.meas tran s10_3 find v(q3) at=535.0n
.meas tran s10_4 find v(q4) at=535.0n
.meas tran s10_5 find v(q5) at=535.0n
.meas tran s10_6 find v(q6) at=535.0n
.meas tran s10_7 find v(q7) at=535.0n
.meas tran s11_0 find v(q0) at=555.0n
.meas tran s11_1 find v(q1) at=555.0n
.meas tran s11_2 find v(q2) at=555.0n
.meas tran s11_3 find v(q3) at=555.0n
.meas tran s11_4 find v(q4) at=555.0n
.meas tran s11_5 find v(q5) at=555.0n
.meas tran s11_6 find v(q6) at=555.0n
.meas tran s11_7 find v(q7) at=555.0n
.meas tran s12_0 find v(q0) at=575.0n
.meas tran s12_1 find v(q1) at=575.0n
.meas tran s12_2 find v(q2) at=575.0n
.meas tran s12_3 find v(q3) at=575.0n
.meas tran s12_4 find v(q4) at=575.0n
.meas tran s12_5 find v(q5) at=575.0n
.meas tran s12_6 find v(q6) at=575.0n
.meas tran s12_7 find v(q7) at=575.0n
.meas tran s13_0 find v(q0) at=595.0n
.meas tran s13_1 find v(q1) at=595.0n
.meas tran s13_2 find v(q2) at=595.0n
.meas tran s13_3 find v(q3) at=595.0n
.meas tran s13_4 find v(q4) at=595.0n
.meas tran s13_5 find v(q5) at=595.0n
.meas tran s13_6 find v(q6) at=595.0n
.meas tran s13_7 find v(q7) at=595.0n
.meas tran s14_0 find v(q0) at=615.0n
.meas tran s14_1 find v(q1) at=615.0n
.meas tran s14_2 find v(q2) at=615.0n
.meas tran s14_3 find v(q3) at=615.0n
.meas tran s14_4 find v(q4) at=615.0n
.meas tran s14_5 find v(q5) at=615.0n
.meas tran s14_6 find v(q6) at=615.0n
.meas tran s14_7 find v(q7) at=615.0n
.meas tran s15_0 find v(q0) at=635.0n
.meas tran s15_1 find v(q1) at=635.0n
.meas tran s15_2 find v(q2) at=635.0n
.meas tran s15_3 find v(q3) at=635.0n
.meas tran s15_4 find v(q4) at=635.0n
.meas tran s15_5 find v(q5) at=635.0n
.meas tran s15_6 find v(q6) at=635.0n
.meas tran s15_7 find v(q7) at=635.0n
.meas tran s16_0 find v(q0) at=655.0n
.meas tran s16_1 find v(q1) at=655.0n
.meas tran s16_2 find v(q2) at=655.0n
.meas tran s16_3 find v(q3) at=655.0n
.meas tran s16_4 find v(q4) at=655.0n
.meas tran s16_5 find v(q5) at=655.0n
.meas tran s16_6 find v(q6) at=655.0n
.meas tran s16_7 find v(q7) at=655.0n
.meas tran s17_0 find v(q0) at=675.0n
.meas tran s17_1 find v(q1) at=675.0n
.meas tran s17_2 find v(q2) at=675.0n
.meas tran s17_3 find v(q3) at=675.0n
.meas tran s17_4 find v(q4) at=675.0n
.meas tran s17_5 find v(q5) at=675.0n
.meas tran s17_6 find v(q6) at=675.0n
.meas tran s17_7 find v(q7) at=675.0n
.meas tran s18_0 find v(q0) at=695.0n
.meas tran s18_1 find v(q1) at=695.0n
.meas tran s18_2 find v(q2) at=695.0n
.meas tran s18_3 find v(q3) at=695.0n
.meas tran s18_4 find v(q4) at=695.0n
.meas tran s18_5 find v(q5) at=695.0n
.meas tran s18_6 find v(q6) at=695.0n
.meas tran s18_7 find v(q7) at=695.0n
.meas tran s19_0 find v(q0) at=715.0n
.meas tran s19_1 find v(q1) at=715.0n
.meas tran s19_2 find v(q2) at=715.0n
.meas tran s19_3 find v(q3) at=715.0n
.meas tran s19_4 find v(q4) at=715.0n
.meas tran s19_5 find v(q5) at=715.0n
.meas tran s19_6 find v(q6) at=715.0n
.meas tran s19_7 find v(q7) at=715.0n
.meas tran s20_0 find v(q0) at=735.0n
.meas tran s20_1 find v(q1) at=735.0n
.meas tran s20_2 find v(q2) at=735.0n
.meas tran s20_3 find v(q3) at=735.0n
.meas tran s20_4 find v(q4) at=735.0n
.meas tran s20_5 find v(q5) at=735.0n
.meas tran s20_6 find v(q6) at=735.0n
.meas tran s20_7 find v(q7) at=735.0n
.meas tran s21_0 find v(q0) at=755.0n
.meas tran s21_1 find v(q1) at=755.0n
.meas tran s21_2 find v(q2) at=755.0n
.meas tran s21_3 find v(q3) at=755.0n
.meas tran s21_4 find v(q4) at=755.0n
.meas tran s21_5 find v(q5) at=755.0n
.meas tran s21_6 find v(q6) at=755.0n
.meas tran s21_7 find v(q7) at=755.0n
.meas tran s22_0 find v(q0) at=775.0n
.meas tran s22_1 find v(q1) at=775.0n
.meas tran s22_2 find v(q2) at=775.0n
.meas tran s22_3 find v(q3) at=775.0n
.meas tran s22_4 find v(q4) at=775.0n
.meas tran s22_5 find v(q5) at=775.0n
.meas tran s22_6 find v(q6) at=775.0n
.meas tran s22_7 find v(q7) at=775.0n
.meas tran s23_0 find v(q0) at=795.0n
.meas tran s23_1 find v(q1) at=795.0n
.meas tran s23_2 find v(q2) at=795.0n
.meas tran s23_3 find v(q3) at=795.0n
.meas tran s23_4 find v(q4) at=795.0n
.meas tran s23_5 find v(q5) at=795.0n
.meas tran s23_6 find v(q6) at=795.0n
.meas tran s23_7 find v(q7) at=795.0n
.meas tran s24_0 find v(q0) at=815.0n
.meas tran s24_1 find v(q1) at=815.0n
.meas tran s24_2 find v(q2) at=815.0n
.meas tran s24_3 find v(q3) at=815.0n
.meas tran s24_4 find v(q4) at=815.0n
.meas tran s24_5 find v(q5) at=815.0n
.meas tran s24_6 find v(q6) at=815.0n
.meas tran s24_7 find v(q7) at=815.0n
.meas tran s25_0 find v(q0) at=835.0n
.meas tran s25_1 find v(q1) at=835.0n
.meas tran s25_2 find v(q2) at=835.0n
.meas tran s25_3 find v(q3) at=835.0n
.meas tran s25_4 find v(q4) at=835.0n
.meas tran s25_5 find v(q5) at=835.0n
.meas tran s25_6 find v(q6) at=835.0n
.meas tran s25_7 find v(q7) at=835.0n
.meas tran s26_0 find v(q0) at=855.0n
.meas tran s26_1 find v(q1) at=855.0n
.meas tran s26_2 find v(q2) at=855.0n
.meas tran s26_3 find v(q3) at=855.0n
.meas tran s26_4 find v(q4) at=855.0n
.meas tran s26_5 find v(q5) at=855.0n
.meas tran s26_6 find v(q6) at=855.0n
.meas tran s26_7 find v(q7) at=855.0n
.meas tran s27_0 find v(q0) at=875.0n
.meas tran s27_1 find v(q1) at=875.0n
.meas tran s27_2 find v(q2) at=875.0n
.meas tran s27_3 find v(q3) at=875.0n
.meas tran s27_4 find v(q4) at=875.0n
.meas tran s27_5 find v(q5) at=875.0n
.meas tran s27_6 find v(q6) at=875.0n
.meas tran s27_7 find v(q7) at=875.0n
.meas tran s28_0 find v(q0) at=895.0n
.meas tran s28_1 find v(q1) at=895.0n
.meas tran s28_2 find v(q2) at=895.0n
.meas tran s28_3 find v(q3) at=895.0n
.meas tran s28_4 find v(q4) at=895.0n
.meas tran s28_5 find v(q5) at=895.0n
.meas tran s28_6 find v(q6) at=895.0n
.meas tran s28_7 find v(q7) at=895.0n
.meas tran s29_0 find v(q0) at=915.0n
.meas tran s29_1 find v(q1) at=915.0n
.meas tran s29_2 find v(q2) at=915.0n
.meas tran s29_3 find v(q3) at=915.0n
.meas tran s29_4 find v(q4) at=915.0n
.meas tran s29_5 find v(q5) at=915.0n
.meas tran s29_6 find v(q6) at=915.0n
.meas tran s29_7 find v(q7) at=915.0n
.meas tran s30_0 find v(q0) at=935.0n
.meas tran s30_1 find v(q1) at=935.0n
.meas tran s30_2 find v(q2) at=935.0n
.meas tran s30_3 find v(q3) at=935.0n
.meas tran s30_4 find v(q4) at=935.0n
.meas tran s30_5 find v(q5) at=935.0n
.meas tran s30_6 find v(q6) at=935.0n
.meas tran s30_7 find v(q7) at=935.0n
.meas tran s31_0 find v(q0) at=955.0n
.meas tran s31_1 find v(q1) at=955.0n
.meas tran s31_2 find v(q2) at=955.0n
.meas tran s31_3 find v(q3) at=955.0n
.meas tran s31_4 find v(q4) at=955.0n
.meas tran s31_5 find v(q5) at=955.0n
.meas tran s31_6 find v(q6) at=955.0n
.meas tran s31_7 find v(q7) at=955.0n
.meas tran s32_0 find v(q0) at=975.0n
.meas tran s32_1 find v(q1) at=975.0n
.meas tran s32_2 find v(q2) at=975.0n
.meas tran s32_3 find v(q3) at=975.0n
.meas tran s32_4 find v(q4) at=975.0n
.meas tran s32_5 find v(q5) at=975.0n
.meas tran s32_6 find v(q6) at=975.0n
.meas tran s32_7 find v(q7) at=975.0n
.meas tran s33_0 find v(q0) at=985.0n
.meas tran s33_1 find v(q1) at=985.0n
.meas tran s33_2 find v(q2) at=985.0n
.meas tran s33_3 find v(q3) at=985.0n
.meas tran s33_4 find v(q4) at=985.0n
.meas tran s33_5 find v(q5) at=985.0n
.meas tran s33_6 find v(q6) at=985.0n
.meas tran s33_7 find v(q7) at=985.0n
.meas tran s34_0 find v(q0) at=995.0n
.meas tran s34_1 find v(q1) at=995.0n
.meas tran s34_2 find v(q2) at=995.0n
.meas tran s34_3 find v(q3) at=995.0n
.meas tran s34_4 find v(q4) at=995.0n
.meas tran s34_5 find v(q5) at=995.0n
.meas tran s34_6 find v(q6) at=995.0n
.meas tran s34_7 find v(q7) at=995.0n
.meas tran s35_0 find v(q0) at=1005.0n
.meas tran s35_1 find v(q1) at=1005.0n
.meas tran s35_2 find v(q2) at=1005.0n
.meas tran s35_3 find v(q3) at=1005.0n
.meas tran s35_4 find v(q4) at=1005.0n
.meas tran s35_5 find v(q5) at=1005.0n
.meas tran s35_6 find v(q6) at=1005.0n
.meas tran s35_7 find v(q7) at=1005.0n
.meas tran s36_0 find v(q0) at=1015.0n
.meas tran s36_1 find v(q1) at=1015.0n
.meas tran s36_2 find v(q2) at=1015.0n
.meas tran s36_3 find v(q3) at=1015.0n
.meas tran s36_4 find v(q4) at=1015.0n
.meas tran s36_5 find v(q5) at=1015.0n
.meas tran s36_6 find v(q6) at=1015.0n
.meas tran s36_7 find v(q7) at=1015.0n
.meas tran s37_0 find v(q0) at=1025.0n
.meas tran s37_1 find v(q1) at=1025.0n
.meas tran s37_2 find v(q2) at=1025.0n
.meas tran s37_3 find v(q3) at=1025.0n
.meas tran s37_4 find v(q4) at=1025.0n
.meas tran s37_5 find v(q5) at=1025.0n
.meas tran s37_6 find v(q6) at=1025.0n
.meas tran s37_7 find v(q7) at=1025.0n
.meas tran s38_0 find v(q0) at=1035.0n
.meas tran s38_1 find v(q1) at=1035.0n
.meas tran s38_2 find v(q2) at=1035.0n
.meas tran s38_3 find v(q3) at=1035.0n
.meas tran s38_4 find v(q4) at=1035.0n
.meas tran s38_5 find v(q5) at=1035.0n
.meas tran s38_6 find v(q6) at=1035.0n
.meas tran s38_7 find v(q7) at=1035.0n
.meas tran s39_0 find v(q0) at=1045.0n
.meas tran s39_1 find v(q1) at=1045.0n
.meas tran s39_2 find v(q2) at=1045.0n
.meas tran s39_3 find v(q3) at=1045.0n
.meas tran s39_4 find v(q4) at=1045.0n
.meas tran s39_5 find v(q5) at=1045.0n
.meas tran s39_6 find v(q6) at=1045.0n
.meas tran s39_7 find v(q7) at=1045.0n
.control
set num_threads=1
run
wrdata waves.txt v(xdut.start) v(xdut.rwl_en) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.wl0_d) v(xdut.wl1_d) v(xdut.wl32_d) v(xdut.wl62_d) v(xdut.wl63_d)
quit
.endc
.end
