.subckt delay_line start code0 code1 code2 code3 sae sae_max vdd vss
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
* a second stage with a fixed load of 48 units for the write pulse, which never depends on the code
XPRM xm start vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ restores the heavy node within 0.3 ns
XNSM xm start nm1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
Xstm nm1 vdd vss starved_stack
XCM vss xm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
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
XTN x on c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP x on_n c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC vss c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ about 2 fF, one step of 12 ps at tt
.ends

.subckt delay_load_2 x on on_n vdd vss
* switches scale with their capacitor, so each load settles as fast as the unit
XTN x on c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP x on_n c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC vss c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt delay_load_4 x on on_n vdd vss
XTN x on c vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XTP x on_n c vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC vss c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt delay_load_8 x on on_n vdd vss
XTN x on c vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XTP x on_n c vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC vss c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
