.subckt farms_integrator IN INTEG RST OUT VDD VSS

* INTEG INVERTER
XIIP INTEGB INTEG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XIIN INTEGB INTEG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* STEERING PAIR
* The input current always has a path, so the cascode stays in saturation when the window
* closes. The half-size dummy takes back the channel charge the integrating switch releases.
XSWI IN INTEG OUT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 ; integrate
XSWD IN INTEGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 ; dump
XSWX OUT INTEGB OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 ; dummy

* RESET
XRST OUT RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* CAPACITOR
XCINT OUT VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; about 0.5 pF, 0.4 V for 200 fC
.ends farms_integrator
