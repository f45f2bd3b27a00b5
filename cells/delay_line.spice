.subckt delay_line start write code0 code1 code2 code3 sae write_end vdd vss
* CODE INVERTERS
Xi0 code0 vss vss vdd vdd cn0 sky130_fd_sc_hd__inv_1
Xi1 code1 vss vss vdd vdd cn1 sky130_fd_sc_hd__inv_1
Xi2 code2 vss vss vdd vdd cn2 sky130_fd_sc_hd__inv_1
Xi3 code3 vss vss vdd vdd cn3 sky130_fd_sc_hd__inv_1

* TRIMMED STAGE
* the node precharges while start is low and is discharged by a starved stack when start rises;
* the code switches binary-weighted gate capacitance onto it, so the delay rises by one step a code
XPR x start vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ restores the loaded node before the next access at ss_cold
XNS x start n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97    $ lvt and wide, so it is on early in the timing wordline's slow edge
Xst n1 vdd vss starved_stack
Xc0 x code0 cn0 vdd vss delay_load_1
Xc1 x code1 cn1 vdd vss delay_load_2
Xc2 x code2 cn2 vdd vss delay_load_4
Xc3 x code3 cn3 vdd vss delay_load_8
XIN sae x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ light on the node, drives one buf_4
XIP sae x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WRITE TAP
* A second stage with a fixed load ends the write pulse, which never depends on the code. It
* discharges in writes only, once both start and write are high.
XPRM xm start vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ restores the heavy node within 0.3 ns
XNSM xm start nm0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
XNWM nm0 write nm1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.2436 pd=1.97 ps=1.97
Xstm nm1 vdd vss starved_stack
XCM vss xm vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58    $ sets the write wordline's length
XINM write_end xm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPM write_end xm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt starved_stack top vdd vss
* twice the far cell's read stack (lvt pass gate over lvt pull-down, gates at vdd), so each step
* follows the cell current over process, supply and temperature
XSG top vdd mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XSD mid vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
.ends

.subckt delay_load_1 x on on_n vdd vss
* transmission gate, so the capacitor precharges to the full supply
XTN x on c vss sky130_fd_pr__nfet_01v8 w=1.01 l=0.15 ad=0.2929 as=0.2929 pd=2.6 ps=2.6
XTP x on_n c vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.15 ad=0.2929 as=0.2929 pd=2.6 ps=2.6
XC vss c vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98    $ about 5 fF, one step of 21 to 26 ps at tt
.ends

.subckt delay_load_2 x on on_n vdd vss
* switches scale with their capacitor, so each load settles as fast as the unit
XTN x on c vss sky130_fd_pr__nfet_01v8 w=2.015 l=0.15 ad=0.5844 as=0.5844 pd=4.61 ps=4.61
XTP x on_n c vdd sky130_fd_pr__pfet_01v8 w=2.015 l=0.15 ad=0.5844 as=0.5844 pd=4.61 ps=4.61
XC vss c vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends

.subckt delay_load_4 x on on_n vdd vss
XTN x on c vss sky130_fd_pr__nfet_01v8 w=4.03 l=0.15 ad=1.1687 as=1.1687 pd=8.64 ps=8.64
XTP x on_n c vdd sky130_fd_pr__pfet_01v8 w=4.03 l=0.15 ad=1.1687 as=1.1687 pd=8.64 ps=8.64
XC vss c vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
.ends

.subckt delay_load_8 x on on_n vdd vss
XTN x on c vss sky130_fd_pr__nfet_01v8 w=8.065 l=0.15 ad=2.3388 as=2.3388 pd=16.71 ps=16.71
XTP x on_n c vdd sky130_fd_pr__pfet_01v8 w=8.065 l=0.15 ad=2.3388 as=2.3388 pd=16.71 ps=16.71
XC vss c vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.5 ad=2.784 as=2.784 pd=19.78 ps=19.78
.ends
