.subckt mux_leg bl blb dl dlb rsel_n wsel vdd vss
* read pair
* PMOS passes the near-vdd levels of a read without a threshold drop
XRL bl rsel_n dl vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRR blb rsel_n dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* write pair
* 1.0 um in series with the driver still overpowers the 0.42 um pull-up of the cell at sf_cold
XWL bl wsel dl vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWR blb wsel dlb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
