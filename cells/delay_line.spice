.subckt delay_line start write code0 code1 code2 code3 sae sae_max vdd vss
* CODE INVERTERS
Xi0 code0 vss vss vdd vdd cn0 sky130_fd_sc_hd__inv_1
Xi1 code1 vss vss vdd vdd cn1 sky130_fd_sc_hd__inv_1
Xi2 code2 vss vss vdd vdd cn2 sky130_fd_sc_hd__inv_1
Xi3 code3 vss vss vdd vdd cn3 sky130_fd_sc_hd__inv_1

* TRIMMED STAGE
* the node precharges while start is low and is discharged by a starved stack when start rises;
* the code switches binary-weighted gate capacitance onto it, so the delay rises by one step a code
XPR x start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNS x start n1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97    $ wide so the stack below sets the current
Xst n1 vdd vss starved_stack
Xc0 x code0 cn0 vdd vss delay_load_1
Xc1 x code1 cn1 vdd vss delay_load_2
Xc2 x code2 cn2 vdd vss delay_load_4
Xc3 x code3 cn3 vdd vss delay_load_8
XIN sae x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ light on the node, drives one buf_4
XIP sae x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LONGEST TAP
* a second stage with a fixed load of 12 units for the write pulse, which never depends on the code;
* it discharges in writes only
XPRM xm start vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ restores the heavy node within 0.3 ns
XNSM xm start nm0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
XNWM nm0 write nm1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.2436 pd=1.97 ps=1.97
Xstm nm1 vdd vss starved_stack
XCM vss xm vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XINM sae_max xm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPM sae_max xm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt starved_stack top vdd vss
* twice the far cell's read stack (lvt pass gate over lvt pull-down, gates at vdd), so each step
* follows the cell current over process, supply and temperature
XSG top vdd mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XSD mid vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
.ends

.subckt delay_load_1 x on on_n vdd vss
* transmission gate, so the capacitor precharges to the full supply
XTN x on c vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XTP x on_n c vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XC vss c vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08    $ about 3 fF, one step of 17 ps at tt
.ends

.subckt delay_load_2 x on on_n vdd vss
* switches scale with their capacitor, so each load settles as fast as the unit
XTN x on c vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XTP x on_n c vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XC vss c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

.subckt delay_load_4 x on on_n vdd vss
XTN x on c vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XTP x on_n c vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XC vss c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

.subckt delay_load_8 x on on_n vdd vss
XTN x on c vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XTP x on_n c vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XC vss c vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
